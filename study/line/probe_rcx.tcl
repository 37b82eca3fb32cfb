# ============================================================================
# probe_rcx.tcl  OpenRCX on the probe DEF with the nominal rules
# ============================================================================

set kit $::env(PDK_ROOT)/ihp-sg13g2
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_def $::env(CASE).def
extract_parasitics -ext_model_file $kit/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules \
    -coupling_threshold 0 -max_res 1e9
write_spef $::env(CASE).spef
