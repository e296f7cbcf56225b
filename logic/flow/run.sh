#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/scratch/logic/flow}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx_dir=$PDK_ROOT/sky130A/libs.tech/openlane
mkdir -p "$out"
out=$(cd "$out" && pwd)
start=$(date +%s)

# FLOW
# A stale work folder would let make skip steps, so every run starts afresh.
rm -rf "$out/work"
make_args=(-C "$FLOW_HOME" DESIGN_CONFIG="$root/logic/flow/config.mk" FLOW_HOME="$FLOW_HOME" WORK_HOME="$out/work")
make "${make_args[@]}" finish > "$out/flow.log" 2>&1 || { tail -n 30 "$out/flow.log" >&2; exit 1; }
make "${make_args[@]}" drc > "$out/drc.log" 2>&1 || { tail -n 30 "$out/drc.log" >&2; exit 1; }

results=$out/work/results/sky130hd/testmode/base
reports=$out/work/reports/sky130hd/testmode/base
logs=$out/work/logs/sky130hd/testmode/base

# TIMING, ONE CORNER A SESSION
for corner in slow fast; do
  case $corner in
    slow) lib=sky130_fd_sc_hd__ss_100C_1v60.lib; rc=max ;;
    fast) lib=sky130_fd_sc_hd__ff_n40C_1v95.lib; rc=min ;;
  esac
  TIMING_CORNER=$corner TIMING_LIB=$lib_dir/$lib TIMING_RCX=$rcx_dir/rules.openrcx.sky130A.$rc.calibre \
  TIMING_ODB=$results/6_final.odb TIMING_SDC=$root/logic/flow/constraint.sdc TIMING_SPEF=$out/$corner.spef \
    openroad -no_init -exit "$root/logic/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1 \
    || { tail -n 30 "$out/sta_$corner.log" >&2; exit 1; }
done

echo "flow and timing took $(( $(date +%s) - start )) s" >&2
cd "$root"
PYTHONPATH=python python3 -m ctdsm.logic figures --slow "$out/sta_slow.log" --fast "$out/sta_fast.log" \
  --route-metrics "$logs/5_2_route.json" --drc-count "$reports/6_drc_count.rpt"
