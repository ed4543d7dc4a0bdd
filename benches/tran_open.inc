* ==============================================================================
* tran_open.inc -- the tran circuit with op1's offset forced
* ==============================================================================
* As benches/tran.inc, with op1 taken from OP1_COPY: benches/tran.sh writes that
* copy of ip/op1.sp with a source in series with the pair's inverting gate, behind
* the CAL input switches, so the calibration sees the offset as it sees the pair's
* own. A positive vos acts as INP raised. offset_sigma is op1's input-referred
* sigma, as in benches/startup.sp; tran.sh puts +1 or -1 in place of OFFSET_SIGN.

.include ip/bgr_core.sp
.include OP1_COPY
.include ip/wetgap.sp
.include benches/loads.inc
Xw VDD 0 VREF CALN CRN T5N T4N T3N T2N T1N T0N CMP UP wetgap
.param offset_sigma=0.7m offset_sign=OFFSET_SIGN
.param vos={offset_sign*4*offset_sigma}
