* ==============================================================================
* op1_pair.sp -- op1's input pair, four halves for a cross-quad
* ==============================================================================
* W/L 20u/2u a half, 80 um2 a side: sigma(Vt) 0.25 mV, trimmed by the calibration;
* weak inversion at 0.5 uA a side, and about 1 pF a side on the taps. Bulk at the
* common source (its own n-well): no body effect, headroom at 1.08 V.
.subckt op1_pair DA DB GA GB S
XMA1 DA GA S S sg13_lv_pmos w=20u l=2u
XMA2 DA GA S S sg13_lv_pmos w=20u l=2u
XMB1 DB GB S S sg13_lv_pmos w=20u l=2u
XMB2 DB GB S S sg13_lv_pmos w=20u l=2u
.ends op1_pair
