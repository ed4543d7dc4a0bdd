* bgr_core -- Wetgap's current-mode bandgap core with 7/8 current subtraction.
*   Leaves: npn_array (Q1, Q2, leakage balance), sub_mirror (MN5, MN6, MN7); both come
*   from the cell library, this file instantiates them.
*   MP0, MP1, MP3, MP2 are equal PMOS sources on PG (op1's output).
*   X: MP0, Q1, R2a (tapped at XT), MN6.  Y: MP1, R1 to YB (Q2), R2b (tap YT), MN7.
*   W: MP3, R2w (tap WT), MN5.  VREF: MP2 into RF.
*   op1 holds XT = YT (so X = Y); op2 holds WT = YT through SG (so W = Y = X). Then
*   MN5 sinks I_P - V_X/R2, MN6 and MN7 sink 7/8 of it, the bipolars run at 1/8 and
*   I_P = V_BE/R2 + 8*V_T*ln(8)/R1,  VREF = RF*I_P.
*   No cascode in the sense branch: X falls to about 0.33 V at 125 C, below the
*   V_GS + V_DS,sat of a cascode over a diode-connected MN5 (architecture, bgr_core).
* Resistors: rppd, w = 1.5 um (about 260 ohm/sq), every one >= 2000 um2 except the
*   tap halves, which are in common centroid pairs (DR1).
*   R2 = 400 kohm (l = 2308 um): CTAT share V_BE/R2 = 1.24 uA at 27 C.
*   R1 = 334 kohm (l = 1930 um): set for zero VREF slope over -40..125 C at tt
*   (core study run with ideal amplifiers, design notes).
*   RF = 231 kohm (l = 1339 um): VREF = 600 mV at tt after calibration (1311 um, from
*   the study with ideal amplifiers, gave 587 mV with the transistor amplifiers, run:
*   signoff sim signoff/wetgap.toml psrr --corner tt, calibrated VREF).
*   Taps at alpha = 0.45 from VSS: XT, YT, WT sit at 0.15-0.30 V, within reach of
*   op1's and op2's PMOS pairs at 1.08 V (DR9).
* MP: W/L = 64u/32u (2048 um2), one instance each (the kit draws one mismatch sample
*   per instance); 2.65 uA at V_SG of about 0.52 V, V_SD,sat about 0.15 V, leaving X
*   at up to 0.70 V at ss_cold (1.08 V). The plan's 8192 um2 at L = 64 um (DR1) made
*   PG 4 times slower (C_PG about 330 pF, f_T of MP about 50 kHz) and left a slow
*   mode of the two loops near 80 us (design notes); L = 32 um is the compromise:
*   f_T about 4 times higher, C_PG about 90 pF, sigma(Vt) 49 uV (twice the plan's).
* Ports: VDD VSS PG SG X Y W XT YT WT VREF
.subckt bgr_core VDD VSS PG SG X Y W XT YT YT2 WT VREF
XMP0 X PG VDD VDD sg13_lv_pmos w=64u l=32u
XMP1 Y PG VDD VDD sg13_lv_pmos w=64u l=32u
XMP3 W PG VDD VDD sg13_lv_pmos w=64u l=32u
XMP2 VREF PG VDD VDD sg13_lv_pmos w=64u l=32u
XQ X YB VSS npn_array
XR1 Y YB VSS rppd w=1.5u l=1930u
XR2at X  XT2 VSS rppd w=1.5u l=877u
XR2am XT2 XT VSS rppd w=1.5u l=392.4u
XR2ab XT VSS VSS rppd w=1.5u l=1038.6u
XR2bt Y  YT2 VSS rppd w=1.5u l=877u
XR2bm YT2 YT VSS rppd w=1.5u l=392.4u
XR2bb YT VSS VSS rppd w=1.5u l=1038.6u
XR2wt W  WT VSS rppd w=1.5u l=877u
XR2wm WT WT1 VSS rppd w=1.5u l=392.4u
XR2wb WT1 VSS VSS rppd w=1.5u l=1038.6u
XRF VREF VSS VSS rppd w=1.5u l=1339u
XSM W X Y SG VSS sub_mirror
.ends bgr_core
