# ============================================================================
# spice.sh  Run folders for the study decks, one ngspice each
# ============================================================================

export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export OMP_NUM_THREADS=1
kit=$PDK_ROOT/$PDK

# corner_lines CORNER prints the model section, temperature and supply
corner_lines() {
    case $1 in
        typ_1p20V_25C)   printf '.lib %s mos_tt\n.temp 25\n.param vsupply = 1.2\n' "$kit/libs.tech/ngspice/models/cornerMOSlv.lib" ;;
        slow_1p08V_125C) printf '.lib %s mos_ss\n.temp 125\n.param vsupply = 1.08\n' "$kit/libs.tech/ngspice/models/cornerMOSlv.lib" ;;
        fast_1p32V_m40C) printf '.lib %s mos_ff\n.temp -40\n.param vsupply = 1.32\n' "$kit/libs.tech/ngspice/models/cornerMOSlv.lib" ;;
        slow_1p08V_25C)  printf '.lib %s mos_ss\n.temp 25\n.param vsupply = 1.08\n' "$kit/libs.tech/ngspice/models/cornerMOSlv.lib" ;;
        slow_1p08V_m40C) printf '.lib %s mos_ss\n.temp -40\n.param vsupply = 1.08\n' "$kit/libs.tech/ngspice/models/cornerMOSlv.lib" ;;
        *) echo "unknown corner $1" >&2; return 1 ;;
    esac
}

# spice_folder FOLDER CORNER makes an empty run folder with its .spiceinit and
# corner.inc. ngspice finds the kit's PSP models only through these OSDI lines.
spice_folder() {
    rm -rf "$1"
    mkdir -p "$1"
    {
        echo "set num_threads=1"
        for library in psp103 psp103_nqs r3_cmc mosvar; do
            echo "osdi '$kit/libs.tech/ngspice/osdi/$library.osdi'"
        done
    } > "$1/.spiceinit"
    corner_lines "$2" > "$1/corner.inc"
}

# run_deck FOLDER runs FOLDER/deck.cir. A non-zero exit, an ngspice error or a
# failed measure fails it, and FOLDER/status says which.
run_deck() {
    local folder=$1
    if ! (cd "$folder" && ngspice -b deck.cir > ngspice.log 2>&1); then
        echo "FAILED $folder: ngspice exit" > "$folder/status"
    elif grep -qiE 'failed|error|timestep too small' "$folder/ngspice.log"; then
        echo "FAILED $folder: $(grep -iE 'failed|error|timestep too small' "$folder/ngspice.log" | head -1)" > "$folder/status"
    else
        echo ok > "$folder/status"
        return 0
    fi
    return 1
}
