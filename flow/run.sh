#!/usr/bin/env bash
# ==============================================================================
# run.sh -- SAR logic through the stock OpenROAD flow
# ==============================================================================
# usage: bash flow/run.sh [WORK_DIR]
# Command bench of the flow rows. Works in WORK_DIR, else $SIGNOFF_DIR, else
# build/flow, and prints route_violations, setup_slack_ns and hold_slack_ns
# (flow/figures.py). Any step or report that fails exits non-zero with no figure.
set -euo pipefail
start=$(date +%s)
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PYTHON=/usr/bin/python3
CORES=2
platform=$FLOW_HOME/platforms/ihp-sg13g2

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

# ---- tools ----
for tool in make openroad yosys klayout; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in FLOW_HOME=$FLOW_HOME"
[ -f /opt/signoff/sdc.tcl ]  || fail "/opt/signoff/sdc.tcl, which flow/constraint.sdc sources, is missing"

# ---- fresh work folder ----
# ORFS's make would keep results that a changed config.mk or SDC no longer gives.
orfs=$work/orfs
rm -rf "$orfs" "$work"/sta_*.rpt "$work"/sta_*.log "$work"/*.spef "$work"/drc.lyrdb "$work"/drc.log
mkdir -p "$orfs"
marker=$work/.flow_started
touch "$marker"

# ---- ORFS: synthesis to GDS ----
# 'make lvs' fails as installed and is not run. Yosys's abc can hang with a
# long TMPDIR.
export TMPDIR=/tmp WETGAP_FLOW=$here FLOW_HOME
if ! (cd "$orfs" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" \
        WORK_HOME="$orfs" NUM_CORES=$CORES finish) > "$work/flow.log" 2>&1; then
  tail -n 25 "$work/flow.log" >&2
  fail "the ORFS flow failed (see $work/flow.log)"
fi
logs=$orfs/logs/ihp-sg13g2/wetgap_ctrl/base
reports=$orfs/reports/ihp-sg13g2/wetgap_ctrl/base
results=$orfs/results/ihp-sg13g2/wetgap_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.log"; do
  [ -s "$file" ] || fail "the flow left no $file"
done

# ---- KLayout: the kit's minimal deck ----
# Its density rules are left out: the bare block fails all 14 of them (nothing
# is filled), and density belongs to the layout that holds the block.
if ! klayout -b -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" \
        -rd densityRules=false -rd threads=$CORES \
        -r "$platform/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1; then
  tail -n 20 "$work/drc.log" >&2
  fail "KLayout's DRC failed (see $work/drc.log)"
fi

# ---- OpenSTA: one corner at a time ----
# The flow's extraction rules are nominal: capacitance x1.12 at slow and x0.88
# at fast, the spread that signoff gives them.
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib; scale=1.12 ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib; scale=0.88 ;;
  esac
  spef=$work/$corner.spef
  sed "s/^\*C_UNIT 1 PF\$/*C_UNIT $scale PF/" "$results/6_final.spef" > "$spef"
  grep -q "^\*C_UNIT $scale PF\$" "$spef" || fail "$results/6_final.spef has no '*C_UNIT 1 PF' line"
  if ! FLOW_LIB=$lib FLOW_ODB=$results/6_final.odb FLOW_SPEF=$spef FLOW_SDC=$here/constraint.sdc \
       FLOW_CORNER=$corner FLOW_REPORT=$work/sta_$corner.rpt \
       openroad -no_init -no_splash -threads $CORES -exit "$here/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta_$corner.log" >&2
    fail "timing at the $corner corner failed (see $work/sta_$corner.log)"
  fi
  if grep -E '^\[ERROR' "$work/sta_$corner.log" >&2; then
    fail "openroad logged an error at the $corner corner"
  fi
done

# ---- nothing written into the kit's flow ----
written=$(find "$FLOW_HOME" -newer "$marker" -print -quit)
[ -z "$written" ] || fail "the flow wrote into FLOW_HOME: $written"

# ---- figures ----
figures=$("$PYTHON" "$here/figures.py" --route-log "$logs/5_2_route.log" \
            --route-drc "$reports/5_route_drc.rpt" --klayout-drc "$work/drc.lyrdb" \
            --sta "$work/sta_slow.rpt" --sta "$work/sta_fast.rpt") \
  || fail "the reports gave no figures"
echo "$figures"
wall=$(( $(date +%s) - start ))
echo "$wall" > "$work/wall_seconds.txt"
echo "flow/run.sh: ${wall} s wall time on $CORES threads; reports in $work"
