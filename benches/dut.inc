* ==============================================================================
* dut.inc -- the Wetgap top with the DC benches' sources
* ==============================================================================

.include ip/bgr_core.sp
.include ip/op1.sp
.include ip/wetgap.sp
.include benches/ctl.inc
.include benches/loads.inc
Xw VDD 0 VREF CAL CMPRST T5 T4 T3 T2 T1 T0 CMP UP wetgap
