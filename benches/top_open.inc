* ==============================================================================
* top_open.inc -- the Wetgap top with loop-break and offset probes
* ==============================================================================
* The wiring of ip/wetgap.sp with three bench probes, all zero by default:
* Vip/Iip between op1's output (PGO) and the core's PG, Vis/Iis between op2's
* output (SGO) and the core's SG (double injection), and Vos in series with op1's
* non-inverting input (a forced offset, positive raises INP). PG and SG keep their
* names on the core's side, so v(xw.pg) and v(xw.sg) probe the same nets as in
* the plain top. The block ports must follow ip/wetgap.sp.

.include ip/bgr_core.sp
.include ip/op1.sp

.param vos=0 pg_ac_v=0 pg_ac_i=0 sg_ac_v=0 sg_ac_i=0

.subckt wetgap_open VDD VSS VREF CAL CMPRST T5 T4 T3 T2 T1 T0 CMP UP
Xcore VDD VSS PG SG X Y W XT YT YT2 WT VREF bgr_core
Xop1  VDD VSS YTO XT PGO SG CAL CMPRST T5 T4 T3 T2 T1 T0 CMP op1
Xop2  VDD VSS WT YT2 SGO PG CAL op2
Xsu   VDD VSS PG SG X UP UB startup

* ---- probes
Vos   YTO YT   dc {vos}
Vip   PG  PGO  dc 0 ac {pg_ac_v}
Iip   VSS PG   dc 0 ac {pg_ac_i}
Vis   SG  SGO  dc 0 ac {sg_ac_v}
Iis   VSS SG   dc 0 ac {sg_ac_i}

* ---- estimated wire loads, as in ip/wetgap.sp
Cwpg  PG   VSS 60f
Cwsg  SG   VSS 60f
Cwx   X    VSS 40f
Cwy   Y    VSS 40f
Cww   W    VSS 40f
Cwxt  XT   VSS 20f
Cwyt  YT   VSS 20f
Cwyt2 YT2  VSS 20f
Cwwt  WT   VSS 20f
Cwvr  VREF VSS 40f
.ends wetgap_open
