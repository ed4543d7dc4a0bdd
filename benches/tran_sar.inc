* ==============================================================================
* tran_sar.inc -- SAR logic in d_cosim, its supply, clock and reset
* ==============================================================================
* rtl/wetgap_ctrl.sv through its wrapper, compiled by make cosim; benches/tran.sh
* puts the vvp's absolute path in place of VVP_PATH. The logic's inputs are
* [core_up cmp rst_n clk] and its outputs [ready cal cmp_rst trim5..trim0],
* each vector MSB first.

* ---- supply: 0 to vdd in 10 us
Vdd   VDD    0     pwl(0 0 10u {vdd})

* ---- clock: 1 MHz, 5 ns edges, 1 kohm into the logic's clock pins
* rising edges at 0.5 us + k us, falling edges at k us
Vclk  CLKS   0     pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk  CLKS   CLK   1k
Cclk  CLK    0     20f

* ---- reset: released at 10.25 us, between the falling edge at 10 us and the
* rising edge at 10.5 us
Vrst  RSTS   0     pwl(0 0 10.25u 0 10.252u {vdd})
Rrst  RSTS   RST_N 1k
Crst  RST_N  0     20f

* ---- logic
* ngspice cuts trtol to 1 for XSPICE devices; the clock's edges then cost about
* 40 steps a period. The default 7 is kept: the logic's timing comes from its
* own clock, and the analog settling from the same truncation limits as the DC
* benches.
.options xtrtol=7
.options method=gear reltol=1e-4 klu
abin  [UP CMP RST_N CLK] [up_d cmp_d rst_n_d clk_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
actrl [up_d cmp_d rst_n_d clk_d]
+     [ready_d cal_d crst_d t5_d t4_d t3_d t2_d t1_d t0_d] wetgap_ctrl
.model wetgap_ctrl d_cosim simulation="ivlng" sim_args=["VVP_PATH"]
about [ready_d cal_d crst_d t5_d t4_d t3_d t2_d t1_d t0_d]
+     [READY CALD CRD T5D T4D T3D T2D T1D T0D] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+     t_rise=5n t_fall=5n)

* ---- logic outputs through 1 kohm into the analog inputs
Rlg1  CALD   CALN  1k
Rlg2  CRD    CRN   1k
Rlg3  T5D    T5N   1k
Rlg4  T4D    T4N   1k
Rlg5  T3D    T3N   1k
Rlg6  T2D    T2N   1k
Rlg7  T1D    T1N   1k
Rlg8  T0D    T0N   1k
Crdy  READY  0     20f
