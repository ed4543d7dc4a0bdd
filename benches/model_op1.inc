* ==============================================================================
* model_op1.inc -- op1 at a held PG, every trim code
* ==============================================================================
* op1 alone, CAL low, both inputs at XT, PG held by Vpg at the top's working
* point (code 32, the corner's temperature; benches/model.sh puts in XT_V, PG_V,
* SG_V and VDD_V). i(vpg) is what op1 drives into PG: in CAL the same current moves
* O2 against PG, so its sign is the comparator's decision. Then +-0.25 mV
* between the inputs at code 32 gives the transconductance.
* Table: model_op1.txt (code, i_src), model_op1_gm.txt.

.include ip/op1.sp
Vdd   VDD    0    {vdd}
Vcal  CAL    0    0
Vcr   CMPRST 0    {vdd}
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
  let {$sweep}.i_src[$trial] = i(vpg)
  let {$sweep}.code[$trial] = $trial
  setplot $sweep
end
wrdata model_op1.txt code i_src

* ---- transconductance at code 32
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
let {$gm_plot}.i_gm[0] = i(vpg)
let {$gm_plot}.dv[0] = -0.25m
alter vd dc = 0.25m
op
let {$gm_plot}.i_gm[1] = i(vpg)
let {$gm_plot}.dv[1] = 0.25m
setplot $gm_plot
wrdata model_op1_gm.txt dv i_gm
.endc
