* ==============================================================================
* model_op1.inc -- op1 as the comparator sees it, every trim code
* ==============================================================================
* op1 alone at the top's working point at code 32 and the corner's temperature
* (benches/model.sh puts in XT_V, PG_V, SG_V and VDD_V): PG held by Vpg, and in
* CAL, O2 held at PG by Vo2 on op1's inner net. i(vo2) is what op1 drives into
* O2 where the comparator decides, so its sign at each code is the decision.
* The current that op1's own PG-side gates draw is not in it: taken from PG in
* place of O2, those gates' leakage put the threshold 0.25 LSB low at ff_hot.
* Then, CAL low, +-0.25 mV between the inputs at code 32 gives the
* transconductance. Tables: model_op1.txt (code, i_src), model_op1_gm.txt.

.include ip/op1.sp
Vdd   VDD    0    {vdd}
Vcal  CAL    0    VDD_V
Vcr   CMPRST 0    0
Vt5   T5     0    0
Vt4   T4     0    0
Vt3   T3     0    0
Vt2   T2     0    0
Vt1   T1     0    0
Vt0   T0     0    0
Vsg   SG     0    SG_V
Vpg   PG     0    PG_V
Vxt   XT     0    XT_V
Vd    YT     XT   0
Xop1  VDD 0 YT XT PG SG CAL CMPRST T5 T4 T3 T2 T1 T0 CMP op1
Ccmp  CMP    0    5f
Vo2   xop1.o2 0   PG_V
.options klu

.control
set wr_singlescale
set wr_vecnames
setplot new
set sweep = $curplot
let code = vector(64)
let i_src = vector(64)
foreach trial 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  foreach bit_index 5 4 3 2 1 0
    let bit_on = floor($trial / 2^$bit_index) - 2*floor($trial / 2^($bit_index + 1))
    if bit_on
      alter vt{$bit_index} dc = VDD_V
    else
      alter vt{$bit_index} dc = 0
    end
  end
  op
  let {$sweep}.i_src[$trial] = i(vo2)
  let {$sweep}.code[$trial] = $trial
  setplot $sweep
end
wrdata model_op1.txt code i_src

* ---- transconductance at code 32, CAL low
alter vcal dc = 0
alter vcr dc = VDD_V
setplot new
set gm_plot = $curplot
let dv = vector(2)
let i_gm = vector(2)
alter vt5 dc = VDD_V
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vd dc = -0.25m
op
let {$gm_plot}.i_gm[0] = i(vo2)
let {$gm_plot}.dv[0] = -0.25m
alter vd dc = 0.25m
op
let {$gm_plot}.i_gm[1] = i(vo2)
let {$gm_plot}.dv[1] = 0.25m
setplot $gm_plot
wrdata model_op1_gm.txt dv i_gm
.endc
