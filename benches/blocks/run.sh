#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh   block testbench runner
#------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
benches=$root/benches/blocks
out=${BLOCKS_OUT:-$root/build/blocks}
models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
jobs=${BLOCKS_JOBS:-3}

#------------------------------------------------------------------------------
# Corners, cells and figures
#------------------------------------------------------------------------------
# process, temperature in C, supply in V
corner_values() {
    case $1 in
        tt)           echo "tt   27 1.8"  ;;
        ss_cold)      echo "ss  -40 1.62" ;;
        ss_hot)       echo "ss   85 1.62" ;;
        ff_cold)      echo "ff  -40 1.98" ;;
        ff_hot)       echo "ff   85 1.98" ;;
        ss_cold_0v9)  echo "ss  -40 0.9"  ;;
        ss_cold_1v98) echo "ss  -40 1.98" ;;
        ff_hot_1v62)  echo "ff   85 1.62" ;;
        *)            return 1 ;;
    esac
}

block_cells() {
    case $1 in
        array)    echo "array" ;;
        bias)     echo "bias" ;;
        detector) echo "bias detector delay" ;;
        delay)    echo "bias detector delay driver array" ;;
        driver)   echo "driver array" ;;
        standby)  echo "bias detector delay driver array" ;;
        *)        return 1 ;;
    esac
}

block_figures() {
    case $1 in
        array)    echo "array_current_at_vdd_a array_current_at_0v9_a array_rdiff_ohm" ;;
        bias)     echo "iref_na ipbias_na startup_us supply_na" ;;
        detector) echo "clk_slew_v_per_us trig_high_ns edge_threshold_v" ;;
        delay)    echo "set_delay_ns hold_us hold_0v8_us level_onset_v level_fall_v" ;;
        driver)   echo "onb_to_gate_ns" ;;
        standby)  echo "standby_bias_na standby_detector_na standby_delay_na standby_driver_na standby_array_na standby_total_na" ;;
        *)        return 1 ;;
    esac
}

block_corners() {
    case $1 in
        array)    echo "tt ss_hot ss_cold_0v9" ;;
        bias)     echo "tt ss_cold ss_hot ff_cold ff_hot ss_cold_0v9" ;;
        detector) echo "tt ss_cold ss_hot ff_cold ff_hot ss_cold_0v9" ;;
        delay)    echo "tt ss_cold ss_hot ff_cold ff_hot ss_cold_0v9" ;;
        driver)   echo "tt ss_cold ss_hot ss_cold_0v9" ;;
        standby)  echo "tt ff_hot" ;;
    esac
}

blocks="array bias detector delay driver standby"

#------------------------------------------------------------------------------
# One block at one corner
#------------------------------------------------------------------------------
run_one() {
    local block=$1 corner=$2 values process temperature supply
    block_cells "$block" > /dev/null || { echo "unknown block $block" >&2; return 2; }
    values=$(corner_values "$corner") || { echo "unknown corner $corner" >&2; return 2; }
    read -r process temperature supply <<< "$values"

    local dir=$out/$block.$corner
    rm -rf "$dir"
    mkdir -p "$dir"

    cat > "$dir/header.spice" <<HEADER
* $block at $corner
.lib "$models" $process
.temp $temperature
.param vdd=$supply
HEADER
    # Sign-off's compatibility mode, read by ngspice from the working folder.
    # The model check is skipped as in sign-off, because the ss bin of pfet_01v8
    # at W = 1, L = 8 (the detector's reset pull-up) has a negative Pclm.
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$dir/.spiceinit"
    cp "$benches/$block.sp" "$dir/"
    for cell in $(block_cells "$block"); do
        cp "$root/spice/$cell.spice" "$dir/"
    done

    local status=0
    (cd "$dir" && OMP_NUM_THREADS=1 ngspice -b "$block.sp") > "$dir/ngspice.log" 2>&1 \
        || status=$?

    # ngspice returns 0 after a failed meas, so the log is searched as well
    if [ "$status" -ne 0 ]; then
        echo "$block.$corner: ngspice exited with $status, see $dir/ngspice.log" >&2
    fi
    if grep -nE 'Error|error:|failed|not available|abort|[Tt]imestep too small|singular' \
            "$dir/ngspice.log" > "$dir/errors.log"; then
        echo "$block.$corner: errors in $dir/ngspice.log" >&2
        sed 's/^/  /' "$dir/errors.log" >&2
        status=1
    fi

    : > "$dir/figures.txt"
    local name line
    for name in $(block_figures "$block"); do
        line=$(grep -E "^$name = " "$dir/ngspice.log" | tail -n 1 || true)
        if [ -z "$line" ]; then
            echo "$block.$corner: figure $name missing" >&2
            status=1
        else
            echo "$line" | tee -a "$dir/figures.txt"
        fi
    done
    return "$status"
}

#------------------------------------------------------------------------------
# Every block at its corners
#------------------------------------------------------------------------------
run_all() {
    local block corner name value status=0
    for block in $blocks; do
        for corner in $(block_corners "$block"); do
            echo "$block $corner"
        done
    done | xargs -P "$jobs" -n 2 sh -c '"$0" "$1" "$2" > /dev/null' "$benches/run.sh" \
        || status=1

    for block in $blocks; do
        echo
        printf '%-24s' "$block"
        for corner in $(block_corners "$block"); do
            printf '%14s' "$corner"
        done
        echo
        for name in $(block_figures "$block"); do
            printf '%-24s' "$name"
            for corner in $(block_corners "$block"); do
                value=$(awk -v name="$name" '$1 == name { printf "%.4g", $3 }' \
                    "$out/$block.$corner/figures.txt" 2>/dev/null || true)
                printf '%14s' "${value:--}"
            done
            echo
        done
    done
    return "$status"
}

#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
case ${1:-} in
    all) run_all ;;
    "")  echo "usage: $0 BLOCK CORNER | all" >&2; exit 2 ;;
    *)   [ $# -eq 2 ] || { echo "usage: $0 BLOCK CORNER | all" >&2; exit 2; }
         run_one "$1" "$2" ;;
esac
