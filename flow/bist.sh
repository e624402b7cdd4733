#!/usr/bin/env bash
# March C- engine through the stock OpenROAD flow on sky130hd, then timing, routing and idle power
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-${TMPDIR:-/tmp}/bist_flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# TMPDIR=/tmp for Yosys's abc
export TMPDIR=/tmp
export BIST_ROOT=$root
export BIST_SDC=$root/flow/bist.sdc

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
work=$out/orfs
results=$work/results/sky130hd/march_bist/base
reports=$work/reports/sky130hd/march_bist/base
logs=$work/logs/sky130hd/march_bist/base
start=$(date +%s)

# flow
rm -rf "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 ABC_CLOCK_PERIOD_IN_PS=20000 finish > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log"
    echo "bist flow: the ORFS run failed, see $out/flow.log" >&2
    exit 1
fi
cp "$reports/5_route_drc.rpt" "$out/route_drc.rpt"
cp "$logs/5_2_route.log" "$out/route.log"

# timing at each corner alone, power at typical
sta_run() {
    local name=$1 lib=$2 mode=$3
    BIST_LIB=$lib_dir/$lib BIST_ODB=$results/6_final.odb BIST_SPEF=$results/6_final.spef \
        BIST_MODE=$mode openroad -no_init -no_splash -threads 2 -exit "$root/flow/bist_sta.tcl" \
        > "$out/$name.rpt" 2>&1 || {
            tail -n 20 "$out/$name.rpt"
            echo "bist flow: OpenSTA failed at $name, see $out/$name.rpt" >&2
            exit 1
        }
}
sta_run slow sky130_fd_sc_hd__ss_n40C_1v44.lib timing
sta_run fast sky130_fd_sc_hd__ff_n40C_1v95.lib timing
sta_run idle sky130_fd_sc_hd__tt_025C_1v80.lib power

python3 "$root/flow/bist_report.py" "$out"
echo "bist flow: $(( $(date +%s) - start )) s on 2 cores"
