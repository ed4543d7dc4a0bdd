Wetgap cosim_smoke -- the SAR logic in d_cosim against a stand-in comparator
* ==============================================================================
* cosim_smoke.sp -- SAR logic in d_cosim, stand-in comparator
* ==============================================================================
* Run from the project's root after tb/build_cosim.sh. Needs no kit models.
* Prints code (the final trim code), t_ready_us, and the highest levels that
* READY and CAL reached (ready_max_v, cal_max_v). With up_at beyond the run,
* core_up stays low and the logic must not calibrate.

.param vdd=1.2
* The stand-in's threshold sits half an LSB above the target code, as a real
* offset lies between codes: the SAR then ends on code = target.
.param target=23
.param thr={target + 0.5}
* core_up rises here (between clock edges)
.param up_at=20.3u

vdd vdd 0 {vdd}

* ---- clock, reset, core_up: 1 kohm sources, 5 ns edges
* clock rising edges at 0.5 us + k us
vclk clks 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clks clk 1k
cclk clk 0 20f
* rst_n rises at 5.25 us, between clock edges
vrst rsts 0 pwl(0 0 5.25u 0 5.255u {vdd})
rrst rsts rst_n 1k
crst rst_n 0 20f
vup ups 0 pwl(0 0 {up_at} 0 {up_at+5n} {vdd})
rup ups up 1k
cup up 0 20f

* ---- logic: in [core_up cmp rst_n clk], out [ready cal cmp_rst trim5..trim0]
abin [up cmp rst_n clk] [up_d cmp_d rst_n_d clk_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
* the vvp path is relative to the project's root
actrl [up_d cmp_d rst_n_d clk_d]
+ [ready_d cal_d cmp_rst_d t5_d t4_d t3_d t2_d t1_d t0_d] wetgap_ctrl
.model wetgap_ctrl d_cosim simulation="ivlng" sim_args=["build/cosim/wetgap_ctrl.vvp"]
about [ready_d cal_d cmp_rst_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [ready cal cmp_rst t5 t4 t3 t2 t1 t0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=5n t_fall=5n)

* ---- stand-in comparator
* trim code as an analog sum, 1 V per LSB
bcode code 0 v = (32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0)) / {vdd}
* 1 while the code is below the threshold; 0 outside CAL and while cmp_rst is
* high; 10 ns RC on its output
bcmp cmp_i 0 v = (v(cal) > {vdd/2}) && (v(cmp_rst) < {vdd/2}) && (v(code) < {thr}) ? {vdd} : 0
rcmp cmp_i cmp 1k
ccmp cmp 0 10p

.control
set num_threads=1
* ngspice 45's d_cosim can hang in tran when Icarus cannot open the vvp
set vvp_ok = `test -r build/cosim/wetgap_ctrl.vvp && echo 1 || echo 0`
if $vvp_ok = 0
  echo "cosim_smoke: ERROR: build/cosim/wetgap_ctrl.vvp not readable; run tb/build_cosim.sh, and ngspice from the project root"
  quit 2
end
tran 10n 200u
let ready_max_v = vecmax(v(ready))
let cal_max_v = vecmax(v(cal))
echo "ready_max_v = $&ready_max_v"
echo "cal_max_v = $&cal_max_v"
let half = v(vdd)[0] / 2
let n = length(time) - 1
if v(ready)[n] gt half
  meas tran code_end find v(code) at=199u
  let code = floor(code_end + 0.5)
  meas tran t_ready when v(ready)=$&half rise=1
  let t_ready_us = t_ready * 1e6
  echo "code = $&code"
  echo "t_ready_us = $&t_ready_us"
else
  echo "code = none (READY low at the end)"
end
.endc

.end
