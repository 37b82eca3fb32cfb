#!/usr/bin/env bash
# ============================================================================
# stage.sh  Runs one build stage and logs its time
# ============================================================================
name=$1
shift
mkdir -p build
start=$(date +%s)
"$@"
status=$?
printf '%-28s %6d s  exit %d\n' "$name" $(( $(date +%s) - start )) "$status" >> build/ci_times.txt
exit $status
