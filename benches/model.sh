#!/usr/bin/env bash
# ==============================================================================
# model.sh -- real-number model fitted and checked against transistors
# ==============================================================================
# Command bench of the model_match and trim_dnl rows, once per corner. Block
# runs at the corner make the model's parameters (benches/model_fit.py), which
# are written to the run folder only:
#   model_core  the top from rest, CAL low, codes 20, 32 and 44 in turn, at
#               -40, 27 and 125 C, and code 20 at the other supply
#               (benches/model_core.ctl)
#   model_op1   op1 alone at the top's working point at code 32: its output
#               current at
#               every code and its transconductance (benches/model_op1.inc)
# The model then runs with the SAR logic (model/wetgap_system.sv, Icarus) and
# is compared with the whole circuit, calibrated by the DC trim search at the
# corner and run from rest at the three temperatures (model_circuit).
set -uo pipefail
root=$(pwd)
run=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
temp=${SIGNOFF_TEMP:?}
# The three codes stay apart in op1's output current even with a trim DAC whose
# MSB has the units of bit 4, a slip that 16, 32 and 48 would not survive.
code_a=20
code_m=32
code_b=44
split=300u
middle=450u
end=600u
line_vdd=$(awk -v v="$vdd" 'BEGIN { print (v < 1.26) ? v + 0.06 : v - 0.06 }')

# ---- ngspice set-up ----
bench=model.sh
. benches/ngspice.sh
write_spiceinit

# the top and its sources as in the DC benches (benches/dut.inc), Gear: with
# trapezoidal integration the run from rest at code 16 and -40 C stopped on
# 'timestep too small' at 18 us (design notes)
top_deck() {  # top_deck TITLE FILE...
  local title=$1; shift
  deck "$title" benches/dut.inc "$@" | sed 's/^\.end$/.options method=gear reltol=1e-5 klu\n.end/'
}

fit() {
  /usr/bin/python3 benches/model_fit.py "$@"
}

# ---- block runs: the top at three codes ----
alters() {  # alters CODE: the bit sources' levels of a code
  for bit in 5 4 3 2 1 0; do
    echo "  alter vt$bit dc = $(( ($1 >> bit) & 1 ))*$vdd"
  done
}
top_deck "Wetgap model: the top at codes $code_a, $code_m and $code_b" benches/model_core.ctl \
  | sed "s/CODE_A/$code_a/g; s/SPLIT_TIME/$split/g; s/MIDDLE_TIME/$middle/g; s/END_TIME/$end/g" \
  | sed "s/LINE_VDD/$line_vdd/; s/CORNER_TEMP/$temp/" \
  | awk -v m="$(alters $code_m)" -v b="$(alters $code_b)" \
      '/^ *ALTER_CODE_M$/ { print m; next } /^ *ALTER_CODE_B$/ { print b; next } { print }' \
  > "$run/model_core.sp"
run_deck model_core 900 || exit 1

# ---- block runs: op1 at the top's working point ----
case $temp in
  -40) corner_table=model_core0.txt ;;
  27)  corner_table=model_core1.txt ;;
  125) corner_table=model_core2.txt ;;
  *)   echo "model.sh: the corner's temperature $temp C is not -40, 27 or 125" >&2; exit 2 ;;
esac
# code 32, where CAL starts
point=$(fit point "$run/$corner_table" --at 450e-6) || exit 1
value() { sed -n "s/^$1 = //p" <<< "$point"; }
deck "Wetgap model: op1 at every trim code" benches/model_op1.inc \
  | sed "s/XT_V/$(value xt)/; s/PG_V/$(value pg)/; s/SG_V/$(value sg)/; s/VDD_V/$vdd/g" \
  > "$run/model_op1.sp"
run_deck model_op1 300 || exit 1

# ---- parameters ----
fit fit --core "$run"/model_core{0,1,2}.txt --line "$run/model_line.txt" \
  --op1 "$run/model_op1.txt" --gm "$run/model_op1_gm.txt" \
  --codes $code_a $code_m $code_b --ends 300e-6 450e-6 600e-6 \
  --vdd "$vdd" --line-vdd "$line_vdd" --corner-temp "$temp" \
  --params "$run/model_params.txt" || exit 1

# ---- the whole circuit, calibrated ----
top_deck "Wetgap model: the calibrated circuit at three temperatures" \
  benches/calib.ctl benches/model_circuit.ctl \
  > "$run/model_circuit.sp"
run_deck model_circuit 900 || exit 1
search=$(/usr/bin/python3 benches/measure.py search "$run/calib_run.txt") || exit 1
echo "$search"
circuit_code=$(sed -n 's/^dc_code = //p' <<< "$search")

# ---- the model with the SAR logic ----
iverilog -g2012 -o "$run/model.vvp" rtl/wetgap_ctrl.sv model/wetgap_model.sv model/wetgap_pair.sv \
  model/wetgap_system.sv > "$run/model_compile.log" 2>&1 \
  || { cat "$run/model_compile.log" >&2; exit 1; }
(cd "$run" && timeout 120 vvp -n model.vvp $(cat model_params.txt) +vdd="$vdd" \
  +temp_c="$temp" +vos=0 > model_run.log 2>&1) \
  || { echo "model.sh: the model's run failed (see $run/model_run.log)" >&2; exit 1; }
fit compare --model "$run/model_run.log" --circuit "$run"/model_circuit{0,1,2}.txt \
  --circuit-code "$circuit_code"
