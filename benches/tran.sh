#!/usr/bin/env bash
# ==============================================================================
# tran.sh -- start-up and calibration with the SAR co-simulated
# ==============================================================================
# Command bench of the tran and mc rows: signoff runs it once per corner and
# sample from the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and the
# run folder SIGNOFF_DIR. Both decks include the same header and netlist, so they
# see the same corner and the same mismatch draws.
#   tran  tran_run.sp (the SAR in d_cosim, 300 us), then dc_run.sp (the DC trim
#         search on the same circuit): the transient's figures, dc_code, code_err
#   mc    tran_run.sp alone, 220 us: vref (final), vref_uncal (at CAL's rise),
#         code, t_ready_us
#   offset  the transient twice with op1's offset forced to +4 and -4 sigma
#         (benches/tran_open.inc), 300 us each: each run's figures with pos_ and
#         neg_, then the worse of the two for t_ready_us, vref_error_mv and the
#         VREF error at READY's edge (ready_err_hi_pct, ready_err_lo_pct)
# d_cosim's Icarus run cannot be restarted after a transient, so the search has
# a deck of its own. A deck that fails, stops or logs an error, or a figure that
# cannot be made, exits non-zero: the run then gives no figure.
set -uo pipefail
mode=${1:?mode: tran or mc}
case $mode in tran|mc|offset) ;; *) echo "tran.sh: unknown mode '$mode'" >&2; exit 2 ;; esac
root=$(pwd)
run=${SIGNOFF_DIR:?}
vvp=$root/build/cosim/wetgap_ctrl.vvp
stop=300u
[ "$mode" = mc ] && stop=220u

# ngspice 45's d_cosim can hang when Icarus cannot open the vvp: check first
[ -r "$vvp" ] || { echo "tran.sh: $vvp missing (make cosim)" >&2; exit 2; }

# ---- decks ----
bench=tran.sh
. benches/ngspice.sh
write_spiceinit
paths() {  # the vvp's path and the run's length in place of their markers
  sed "s#VVP_PATH#$vvp#; s#STOP_TIME#$stop#g"
}
deck "Wetgap tran: start-up and calibration with the SAR" \
  benches/tran.inc benches/tran_sar.inc benches/tran.ctl | paths > "$run/tran_run.sp"
if [ "$mode" = offset ]; then
  # op1 with a source in series with the pair's inverting gate (INN side)
  sed 's/^XP \(DA DB GA\) INN \(S op1_pair\)$/XP \1 INNV \2\nVos INN INNV dc {vos}/' \
    ip/op1.sp > "$run/op1_offset.sp"
  grep -q '^Vos INN INNV' "$run/op1_offset.sp" \
    || { echo "tran.sh: ip/op1.sp has no line 'XP DA DB GA INN S op1_pair'" >&2; exit 2; }
  for sign in pos neg; do
    deck "Wetgap tran: op1's offset forced, $sign" \
      benches/tran_open.inc benches/tran_sar.inc benches/tran.ctl | paths \
      | sed "s#OP1_COPY#$run/op1_offset.sp#; s#OFFSET_SIGN#$([ $sign = pos ] && echo 1 || echo -1)#" \
      | sed "s#tran_wave.txt#tran_wave_$sign.txt#" > "$run/tran_$sign.sp"
  done
fi
deck "Wetgap tran: DC trim search on the same circuit" \
  benches/tran.inc benches/tran_dc.inc benches/calib.ctl > "$run/dc_run.sp"

# ---- runs ----
# A deck that stops on 'timestep too small' runs once more with the other
# integration method (Gear and trapezoidal stop at different points on this
# circuit, design notes); its figures then come from that second, complete run.
simulate() {  # simulate NAME SECONDS
  run_deck "$1" "$2" && return 0
  grep -q -i 'timestep too small' "$run/$1.log" || return 1
  sed 's/method=gear/method=TRAP_OR_GEAR/; s/method=trap/method=gear/; s/method=TRAP_OR_GEAR/method=trap/' \
    "$run/$1.sp" > "$run/${1}_other.sp"
  echo "tran.sh: $1.sp stopped on 'timestep too small'; ${1}_other.sp runs it with the other integration method" >&2
  mv "$run/$1.log" "$run/${1}_stopped.log"
  run_deck "${1}_other" "$2"
}

measure() {
  /usr/bin/python3 benches/measure.py "$@"
}

if [ "$mode" = offset ]; then
  status=0
  declare -A got
  for sign in pos neg; do
    simulate "tran_$sign" 1200 || { status=1; continue; }
    figures=$(measure tran "$run/tran_wave_$sign.txt" --ramp-end 10e-6 --vdd 'v(vdd)' \
                --idd 'i(vdd)') || status=1
    sed "s/^/${sign}_/" <<< "$figures"
    for name in t_ready_us vref_error_mv vref_ready_err_pct; do
      got[$sign.$name]=$(sed -n "s/^$name = //p" <<< "$figures")
    done
  done
  [ $status -eq 0 ] || exit 1
  worst() {  # worst --min|--max OUT NAME
    measure worst "$1" "pos=${got[pos.$3]}" "neg=${got[neg.$3]}" --out "$2" || status=1
  }
  worst --max t_ready_us t_ready_us
  worst --max vref_error_mv vref_error_mv
  worst --max ready_err_hi_pct vref_ready_err_pct
  worst --min ready_err_lo_pct vref_ready_err_pct
  exit $status
fi

simulate tran_run 1200 || exit 1
figures=$(measure tran "$run/tran_wave.txt" --ramp-end 10e-6 --vdd 'v(vdd)' \
            --idd 'i(vdd)' --at-cal 'sg_cal_v=v(xw.sg)' --at-cal 'vref_uncal=v(vref)')
status=$?
echo "$figures"

if [ "$mode" = mc ]; then
  [ $status -eq 0 ] || exit 1
  sed -n 's/^vref_v = /vref = /p' <<< "$figures"
  exit 0
fi

# the DC search runs even after a failed transient, for its own figures
code=$(sed -n 's/^code = //p' <<< "$figures")
simulate dc_run 900 || exit 1
settle() {  # settle TABLE NAME: 200 ppm of VREF over the last 20 us
  measure settle "$run/$1" --y 'v(vref)' --window 20e-6 --max 2e-4 --name "$2"
}
settle calib_pre.txt precal || status=1
measure search "$run/calib_run.txt" ${code:+--sar "$code"} || status=1
settle calib_run.txt calib || status=1
exit $status
