* ==============================================================================
* wetgap.sp -- Wetgap analog top: core, op1, op2, start-up
* ==============================================================================
.subckt wetgap VDD VSS VREF CAL CMPRST T5 T4 T3 T2 T1 T0 CMP UP
Xcore VDD VSS PG SG X Y W XT YT YT2 WT VREF bgr_core
Xop1  VDD VSS YT XT PG SG CAL CMPRST T5 T4 T3 T2 T1 T0 CMP op1
Xop2  VDD VSS WT YT2 SG PG CAL op2
Xsu   VDD VSS PG SG X UP UB startup

* ---- estimated wire loads ----
* Routes between the blocks, about 0.1 fF/um of Metal2 and Metal3 over field, with
* the lengths of a core some 400 um across; the drawn leaves carry their own.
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
.ends wetgap
