* ==============================================================================
* ctl.inc -- bench sources of the DC benches
* ==============================================================================
* The deck instantiates the top as Xw on the nets below. The trim bits follow
* .param code; PG is held through Rpg only while rpg is small (the search's
* trials). supply_start = 1 puts the supply at vdd from t = 0.

.param code=32 cal=0 rpg=1e12 pgh=0.7 pgx=0.6 sgx=0.34 supply_start=0
.param b5='floor(code/32)-2*floor(code/64)' b4='floor(code/16)-2*floor(code/32)'
.param b3='floor(code/8)-2*floor(code/16)'  b2='floor(code/4)-2*floor(code/8)'
.param b1='floor(code/2)-2*floor(code/4)'   b0='code-2*floor(code/2)'

* ---- supply: the specification's 10 us ramp
Vdd   VDD    0    pwl(0 {supply_start*vdd} 10u {vdd}) dc {vdd}

* ---- control inputs, static levels
Vcal  CAL    0    {cal*vdd}
Vcr   CMPRST 0    {(1-cal)*vdd}
Vt5   T5     0    {b5*vdd}
Vt4   T4     0    {b4*vdd}
Vt3   T3     0    {b3*vdd}
Vt2   T2     0    {b2*vdd}
Vt1   T1     0    {b1*vdd}
Vt0   T0     0    {b0*vdd}

* ---- PG hold of the search's trials
Vpgh  PGH    0    {pgh}
Rpg   xw.pg  PGH  {rpg}
