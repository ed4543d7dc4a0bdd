#!/usr/bin/env bash
# ==============================================================================
# post.sh -- figures of the plain decks from their tables
# ==============================================================================
# signoff runs it after each run of a deck (post = "bash benches/post.sh BENCH"),
# from the project's root, with the run folder in SIGNOFF_DIR. Every figure
# comes from benches/measure.py; any failure there, such as a working point
# that did not settle, makes it exit non-zero, and the run gives no figure.
set -uo pipefail
bench=${1:?bench name}
run=${SIGNOFF_DIR:?}
status=0

measure() {
  /usr/bin/python3 benches/measure.py "$@" || status=1
}

# settling limit of every working point: 200 ppm of VREF over the last 20 us
settle() {  # settle TABLE NAME
  measure settle "$run/$1" --y 'v(vref)' --window 20e-6 --max 2e-4 --name "$2"
}

calib() {
  settle calib_pre.txt precal
  measure search "$run/calib_run.txt"
  settle calib_run.txt calib
}

# the operating point that the hold inductors give, against the transient
held() {  # held OP_TABLE TRANSIENT_TABLE NAME
  measure agree "$run/$1" "$run/$2" --y 'v(vref)' --max 5e-4 --name "$3"
}

case $bench in
  tc)
    calib
    for k in 0 1 2 3 4 5 6 7; do settle "tc_run$k.txt" "tc_run$k"; done
    measure boxtc "$run/tc_sweep.txt" --x temp_c --y vref_v
    ;;
  line)
    calib
    for k in 0 1 2 3 4; do settle "line_run$k.txt" "line_run$k"; done
    measure line "$run/line_sweep.txt" --x vdd_v --y vref_v --nominal "${SIGNOFF_VDD:?}"
    ;;
  psrr)
    calib
    held hold_op.txt calib_run.txt hold
    measure psrr "$run/psrr_ac.txt"
    ;;
  noise)
    calib
    held hold_op.txt calib_run.txt hold
    measure noise "$run/noise_spectrum.txt" --from 0.1 --to 1e5
    ;;
  loop)
    calib
    held hold_op.txt calib_run.txt hold
    held hold_cal_op.txt calib_pre.txt hold_cal
    pm=()
    for loop in op1 op2_normal op2_cal; do
      case $loop in op1) probe='v(xw.pg)' current='i(v.xw.vip)' ;;
                    *)   probe='v(xw.sg)' current='i(v.xw.vis)' ;; esac
      out=$(/usr/bin/python3 benches/measure.py tian "$run/loop_${loop}_v.txt" \
              "$run/loop_${loop}_i.txt" --v "$probe" --i "$current" --name "$loop") \
        || status=1
      echo "$out"
      pm+=("$loop=$(sed -n "s/^${loop}_pm_deg = //p" <<< "$out")")
    done
    measure worst --min "${pm[1]}" "${pm[2]}" --out op2_pm_deg
    ;;
  mm)
    calib
    measure final "$run/calib_pre.txt" --y 'v(vref)' --name vref_uncal
    measure final "$run/calib_run.txt" --y 'v(vref)' --name vref
    ;;
  startup)
    cases=()
    for sign in pos neg; do
      for state in a b c d; do
        cases+=("${sign}_${state}=${sign}:$run/startup_${sign}_${state}.txt")
      done
    done
    measure startup --temp "${SIGNOFF_TEMP:?}" --end 200e-6 \
      --reference "pos=$run/startup_ref_pos.txt" --reference "neg=$run/startup_ref_neg.txt" \
      "${cases[@]}"
    ;;
  *)
    echo "post.sh: unknown bench '$bench'" >&2
    exit 2
    ;;
esac
exit $status
