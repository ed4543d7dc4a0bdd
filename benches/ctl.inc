* ==============================================================================
* ctl.inc -- bench sources of the DC benches
* ==============================================================================
* The deck instantiates the top as Xw on the nets below. The trim bits follow
* .param code; PG is held through Rpg only while rpg is small (the search's
* trials). supply_start = 1 puts the supply at vdd from t = 0.

.param code=32 cal=0 rpg=1e12 pgh=0.7 pgx=0.6 sgx=0.34 supply_start=0 search=0
.param b5='floor(code/32)-2*floor(code/64)' b4='floor(code/16)-2*floor(code/32)'
.param b3='floor(code/8)-2*floor(code/16)'  b2='floor(code/4)-2*floor(code/8)'
.param b1='floor(code/2)-2*floor(code/4)'   b0='code-2*floor(code/2)'

* ---- supply: the specification's 10 us ramp
Vdd   VDD    0    pwl(0 {supply_start*vdd} 10u {vdd}) dc {vdd}

* ---- step limit while the start-up flag switches
* Vbrk drives nothing: its corners, every 0.2 us from 2 to 46 us, are breakpoints,
* which keep a run's steps under 0.1 us while the flag switches (UPR, then UP: 17
* to 38 us into a run from rest over the corners, earlier from a start at full
* supply). With steps of 0.2 to 0.5 us the flag's inverters switched within one
* step, Newton's iterates left the rails, the retries started from them, and a run
* stopped on 'timestep too small' now and then (design notes 59). A 0.1 us tmax
* over the whole run did the same at twice the run's time. 1 mV, not 0: a pulse of
* no amplitude set no breakpoints (design notes 59); Rbrk only loads it.
Vbrk  BRK    0    pulse(0 1m 2u 0.2u 0.2u 0.2u 0.8u 55)
Rbrk  BRK    0    1meg

* ---- control inputs, static levels
* 1 kohm and 20 fF, as the logic's outputs see in the tran bench (5 pF, a 5 ns
* edge, rang under trapezoidal integration and stopped the benches)
Vcal  CALS   0    {cal*vdd}
Vcr   CRS    CRP  {(1-cal)*vdd}
Vt5   T5S    0    {b5*vdd}
Vt4   T4S    0    {b4*vdd}
Vt3   T3S    0    {b3*vdd}
Vt2   T2S    0    {b2*vdd}
Vt1   T1S    0    {b1*vdd}
Vt0   T0S    0    {b0*vdd}
Rcal  CALS   CAL    1k
Rcr   CRS    CMPRST 1k
Rt5   T5S    T5     1k
Rt4   T4S    T4     1k
Rt3   T3S    T3     1k
Rt2   T2S    T2     1k
Rt1   T1S    T1     1k
Rt0   T0S    T0     1k
Ccal  CAL    0    20f
Ccr   CMPRST 0    20f
Ct5   T5     0    20f
Ct4   T4     0    20f
Ct3   T3     0    20f
Ct2   T2     0    20f
Ct1   T1     0    20f
Ct0   T0     0    20f

* ---- comparator resets of the search's six trials (benches/calib.ctl)
* With search = 1, CMPRST falls 2 us into each 20 us trial from 400 us and rises
* 10 ns after the trial's end, with 5 ns edges: breakpoints of the solver, where
* an altered level was a jump that stopped it on 'timestep too small'
Vcrp  CRP    0    pwl(0 0 402u 0 402.005u {-search*vdd} 420.01u {-search*vdd}
+     420.015u 0 422u 0 422.005u {-search*vdd} 440.01u {-search*vdd} 440.015u 0
+     442u 0 442.005u {-search*vdd} 460.01u {-search*vdd} 460.015u 0 462u 0
+     462.005u {-search*vdd} 480.01u {-search*vdd} 480.015u 0 482u 0
+     482.005u {-search*vdd} 500.01u {-search*vdd} 500.015u 0 502u 0
+     502.005u {-search*vdd} 520.01u {-search*vdd} 520.015u 0)

* ---- PG hold of the search's trials
Vpgh  PGH    0    {pgh}
Rpg   xw.pg  PGH  {rpg}
