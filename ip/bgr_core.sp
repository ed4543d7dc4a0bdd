* ==============================================================================
* bgr_core.sp -- current-mode bandgap core with 7/8 subtraction
* ==============================================================================
* X: MP0, Q1, R2a, MN6.  Y: MP1, R1 to YB (Q2), R2b, MN7.  W: MP3, R2w, MN5.
* op1 holds YT = XT through PG, op2 holds WT = YT2 through SG, so X = Y = W; MN5
* then sinks I_P - V_X/R2, MN6 and MN7 take 7/8 of that from X and Y, the
* bipolars run at 1/8 of it, and VREF = RF*(V_BE/R2 + 8*V_T*ln(8)/R1).
* There is no cascode in the sense branch: X falls to 0.33 V at ff_hot, under the
* V_GS + V_DS,sat that a cascode over a diode-connected MN5 needs.
.subckt bgr_core VDD VSS PG SG X Y W XT YT YT2 WT VREF

* ---- PMOS sources ----
* 2.65 uA each at V_SG near 0.5-0.65 V (V_SD,sat about 0.15 V); X reaches 0.65 V
* at ss_cold, so 0.43 V is left. W/L 2, which the PG copies in op1, op2, the trim
* DAC and the start-up are scaled to. 1013 um2 each: their gate current into PG
* (40 nA at 2048 um2, ff, 125 C) needs an input offset of op1 that CAL cannot see,
* and at 8192 um2 the 330 pF on PG left the loops with a slow mode near 80 us
XMP0  X    PG   VDD VDD sg13_lv_pmos w=45u l=22.5u
XMP1  Y    PG   VDD VDD sg13_lv_pmos w=45u l=22.5u
XMP3  W    PG   VDD VDD sg13_lv_pmos w=45u l=22.5u
XMP2  VREF PG   VDD VDD sg13_lv_pmos w=45u l=22.5u

* ---- bipolars and PTAT resistor ----
XQ    X    YB   VSS npn_array
* R1 334 kohm (rppd, 260 ohm/sq): 0.16 uA through Q2 at 27 C; set for zero VREF
* slope over -40..125 C with ideal amplifiers (design notes)
XR1   Y    YB   VSS rppd w=1.5u l=1930u

* ---- R2, three segments a branch ----
* 400 kohm, CTAT current V_BE/R2 of 1.3 uA at 27 C; op1's taps at 0.45 (XT, YT:
* 0.15-0.29 V, in reach of its PMOS pair at 1.08 V), op2's at 0.62 (YT2, WT),
* which gives op2's pair V_SD at ff_hot
XR2at X    XT2  VSS rppd w=1.5u l=877u
XR2am XT2  XT   VSS rppd w=1.5u l=392.4u
XR2ab XT   VSS  VSS rppd w=1.5u l=1038.6u
XR2bt Y    YT2  VSS rppd w=1.5u l=877u
XR2bm YT2  YT   VSS rppd w=1.5u l=392.4u
XR2bb YT   VSS  VSS rppd w=1.5u l=1038.6u
XR2wt W    WT   VSS rppd w=1.5u l=877u
XR2wm WT   WT1  VSS rppd w=1.5u l=392.4u
XR2wb WT1  VSS  VSS rppd w=1.5u l=1038.6u

* ---- output ----
* RF: the calibrated VREF of ss_cold and ff_hot centred on 600 mV (tran bench)
XRF   VREF VSS  VSS rppd w=1.5u l=1329u

* ---- subtraction mirrors ----
XSM   W    X    Y    SG   VSS sub_mirror
.ends bgr_core
