#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}
export TMPDIR=/tmp
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# flow
if ! timeout 1800 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  echo "flow: the OpenROAD flow failed or timed out, see $work/flow.log" >&2
  exit 1
fi

stage=sky130hd/test_sequencer/base
results=$work/results/$stage

# one corner a session, on the Liberty that the flow repaired with
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    "print-$variable" | sed -n "s/^$variable: //p")
  if [ -z "$liberty" ]; then
    echo "flow: no $variable in flow/config.mk" >&2
    exit 1
  fi
  if ! TIMING_LIBERTY=$liberty TIMING_ODB=$results/6_final.odb \
      TIMING_SPEF=$results/6_final.spef TIMING_SDC=$root/flow/constraint.sdc \
      timeout 600 openroad -no_init -no_splash -exit flow/timing.tcl \
      > "$work/timing_$corner.rpt" 2>&1; then
    echo "flow: timing at the $corner corner failed or timed out, see $work/timing_$corner.rpt" >&2
    exit 1
  fi
done

python3 flow/figures.py \
  --drc-report "$work/reports/$stage/5_route_drc.rpt" \
  --route-log "$work/logs/$stage/5_2_route.log" \
  "$work/timing_slow.rpt" "$work/timing_fast.rpt"
