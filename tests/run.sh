#!/usr/bin/env bash
# ==============================================================================
# run.sh -- what make test and CI run
# ==============================================================================
# A check that cannot run counts as failed.
set -u
cd "$(dirname "$0")/.."
pass=0; fail=0
start=$(date +%s)
ok()  { echo "PASS  $1"; pass=$((pass+1)); }
bad() { echo "FAIL  $1${2:+ -- $2}"; fail=$((fail+1)); }
mkdir -p build/tests
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}

# ---- drawn blocks: the configurations read build/layout/*.gds and npn_array's
# extraction with selft=0 (make extract) ----
if make extract PYTHON_EXE="$PYTHON_EXE" > build/tests/layout.log 2>&1; then
  ok "make layout, make extract"
else
  tail -n 20 build/tests/layout.log; bad "make layout, make extract" "see build/tests/layout.log"
fi

# ---- sign-off: every configuration in signoff/ ----
# SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is pending.
# A *.limits.toml is the locked part that a configuration includes.
for cfg in signoff/*.toml; do
  case "$cfg" in *.limits.toml) continue ;; esac
  log=build/tests/$(basename "$cfg" .toml).signoff.log
  signoff run "$cfg" > "$log" 2>&1
  rc=$?
  last=$(tail -n 1 "$log")
  echo "---- signoff run $cfg (exit $rc): $last"
  grep -E '^(FAIL|OPEN|PENDING|pending|note:)' "$log" | head -40
  case "$rc:$last" in
    0:"SIGNOFF PASS"*|0:"SIGNOFF OPEN"*) ok "signoff run $cfg: $last" ;;
    *) tail -n 30 "$log"; bad "signoff run $cfg" "$last" ;;
  esac
done

# ---- measurements: the benches' module, the model's fit and records, the
# flow's report reader, the datasheet's table generator ----
for test in tests/test_measure.py tests/test_model_fit.py tests/test_records.py \
            tests/test_flow_parse.py tests/test_datasheet_tables.py; do
  log=build/tests/$(basename "$test" .py).log
  if /usr/bin/python3 "$test" > "$log" 2>&1; then
    ok "$test: $(tail -n 1 "$log")"
  else
    grep -E '^FAIL' "$log"; bad "$test" "$(tail -n 1 "$log")"
  fi
done

# ---- own layout rules: their test, then the drawn blocks ----
if make layout-rules PYTHON_EXE="$PYTHON_EXE" > build/tests/layout_rules.log 2>&1; then
  ok "make layout-rules"
else
  tail -n 20 build/tests/layout_rules.log; bad "make layout-rules" "see build/tests/layout_rules.log"
fi

# ---- the SAR logic synthesises (Yosys, read_slang) ----
if yosys -q -l build/tests/yosys.log -p "read_slang rtl/wetgap_ctrl.sv; synth -top wetgap_ctrl; stat" > /dev/null 2>&1; then
  ok "rtl/wetgap_ctrl.sv synthesises"
else
  bad "rtl/wetgap_ctrl.sv synthesises" "see build/tests/yosys.log"
fi

# ---- the SAR benches' reference: schedule, ideal code, unknown bits ----
log=build/tests/sar_reference.log
if iverilog -g2012 -Wall -Wno-timescale -o build/tests/sar_reference.vvp \
     tb/sar_reference.sv tests/cases/sar_reference_case.sv > "$log" 2>&1 \
   && vvp -n build/tests/sar_reference.vvp >> "$log" 2>&1 \
   && grep -qE '^[0-9]+ passed, 0 failed$' "$log"; then
  ok "tests/cases/sar_reference_case.sv: $(grep -E '^[0-9]+ passed' "$log")"
else
  grep -E '^FAIL' "$log"; bad "tests/cases/sar_reference_case.sv" "see $log"
fi

# ---- the co-simulated SAR against a stand-in comparator ----
smoke() {  # smoke TARGET UP_AT: runs tb/cosim_smoke.sp, leaves its log in $out
  out=build/tests/cosim_smoke_$1_$2.log
  sed "s/^\.param target=.*/.param target=$1/; s/^\.param up_at=.*/.param up_at=$2/" \
    tb/cosim_smoke.sp > "build/tests/cosim_smoke_$1_$2.sp"
  ngspice -b "build/tests/cosim_smoke_$1_$2.sp" > "$out" 2>&1
}
figure() {  # figure NAME: the value printed as "NAME = value" in $out
  sed -n "s/^$1 = \([-+0-9.eE]*\)$/\1/p" "$out" | tail -n 1
}
high() {  # high VALUE: above half of the 1.2 V supply
  awk -v v="$1" 'BEGIN { exit !(v > 0.6) }'
}
# core_up rises at 20.3 us: the search ends on the target
for target in 23 0 63; do
  smoke "$target" 20.3u
  code=$(figure code)
  if [ -n "$code" ] && [ "$(printf '%.0f' "$code")" = "$target" ]; then
    ok "co-simulated SAR finds code $target"
  else
    bad "co-simulated SAR finds code $target" "got '${code:-nothing}' (see $out)"
  fi
done
# core_up held low for the whole run: no CAL, no READY
smoke 23 1
ready=$(figure ready_max_v); cal=$(figure cal_max_v)
if [ -z "$ready" ] || [ -z "$cal" ]; then
  bad "co-simulated SAR waits for core_up" "no ready_max_v or cal_max_v (see $out)"
elif high "$ready" || high "$cal"; then
  bad "co-simulated SAR waits for core_up" "READY up to $ready V, CAL up to $cal V (see $out)"
else
  ok "co-simulated SAR waits for core_up"
fi

echo
echo "---- signoff/pending: the open items, each with its reason"
cat signoff/pending
echo
echo "wall time of the tests: $(( $(date +%s) - start )) s"
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
