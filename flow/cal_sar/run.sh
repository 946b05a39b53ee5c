#!/usr/bin/env bash
# cal_sar through the stock OpenROAD flow, its KLayout DRC, and timing at each corner
# usage: flow/cal_sar/run.sh RUN_FOLDER
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
run=${1:?usage: $0 RUN_FOLDER}
mkdir -p "$run"
run=$(cd "$run" && pwd)
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$run/results/ihp-sg13g2/cal_sar/base

# WORK_HOME keeps every file the flow writes inside the run folder
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$run" NUM_CORES=2)

step() {
  local log=$run/$1.log
  shift
  if ! "$@" > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "$0: failed, see $log" >&2
    exit 1
  fi
}

# synthesis to 6_final.gds, then the platform's KLayout deck on 6_final.gds
step flow "${flow[@]}" finish
step drc "${flow[@]}" drc

# No LVS: the flow's make lvs fails as installed on this machine.

# one corner loaded at a time
for corner in slow fast; do
  case $corner in
    slow) library=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) library=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  step "timing_$corner" env FINAL_ODB="$results/6_final.odb" FINAL_SPEF="$results/6_final.spef" \
    SDC_FILE="$here/constraint.sdc" CORNER=$corner CORNER_LIBERTY="$liberty/$library" \
    openroad -no_init -no_splash -exit -threads 2 "$here/timing.tcl"
done
