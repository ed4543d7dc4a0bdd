#!/usr/bin/env bash
# ==============================================================================
# run.sh -- SAR logic benches in Icarus
# ==============================================================================
# Command bench of the sar_bench and reset_x rows, also make sar-tb and make
# reset-tb. Runs from the project's root in SIGNOFF_DIR (default build/tb).
#   sar    tb/sar_tb.sv: the logic around the real-number model; checks, failures
#   reset  tb/reset_tb.sv: outputs after reset from an unknown state; unknown_outputs
# A failed compile or run, or a missing last figure, exits non-zero.
set -uo pipefail
cd "$(dirname "$0")/.."
mode=${1:-}
case $mode in
  sar)   top=sar_tb;   last=failures ;;
  reset) top=reset_tb; last=unknown_outputs ;;
  *) echo "run.sh: MODE is sar or reset, not '$mode'" >&2; exit 2 ;;
esac
dir=${SIGNOFF_DIR:-build/tb}
mkdir -p "$dir"

for tool in iverilog vvp; do
  command -v $tool >/dev/null 2>&1 || { echo "run.sh: $tool not found on PATH" >&2; exit 1; }
done
echo "run.sh: $(command -v iverilog): $(iverilog -V 2>&1 | head -n 1)"

# ---- compile ----
# wetgap_ctrl has no delays; it takes the benches' 1 ns timescale.
if ! iverilog -g2012 -Wall -Wno-timescale -s $top -o "$dir/$mode.vvp" \
       rtl/wetgap_ctrl.sv model/wetgap_model.sv model/wetgap_pair.sv tb/sar_reference.sv tb/$top.sv \
       > "$dir/${mode}_compile.log" 2>&1; then
  cat "$dir/${mode}_compile.log"
  echo "run.sh: iverilog failed on $top" >&2
  exit 1
fi

# ---- run ----
vvp -n "$dir/$mode.vvp" > "$dir/$mode.log" 2>&1
rc=$?
cat "$dir/$mode.log"
if [ $rc -ne 0 ]; then
  echo "run.sh: vvp exit $rc on $top" >&2
  exit 1
fi

# ---- the bench's last figure ----
figure=$(grep -E '^[a-z_]+ = ' "$dir/$mode.log" | tail -n 1)
case $figure in
  "$last = "[0-9]*) [[ $figure =~ ^$last\ =\ [0-9]+$ ]] && exit 0 ;;
esac
echo "run.sh: $top's last figure line is '${figure:-none}', not '$last = N'" >&2
exit 1
