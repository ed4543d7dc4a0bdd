* ==============================================================================
* tran.inc -- the circuit of the tran and mc benches
* ==============================================================================
* The top on transistors with its loads. Its control inputs CALN, CRN and
* T5N..T0N are driven by the SAR logic (benches/tran_sar.inc) or by the DC
* search's bench sources (benches/tran_dc.inc); each deck adds the supply and
* its solver options.

.include ip/bgr_core.sp
.include ip/op1.sp
.include ip/wetgap.sp
.include benches/loads.inc
Xw VDD 0 VREF CALN CRN T5N T4N T3N T2N T1N T0N CMP UP wetgap
