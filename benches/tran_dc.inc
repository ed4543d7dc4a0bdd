* ==============================================================================
* tran_dc.inc -- the DC search's sources on the tran bench's circuit
* ==============================================================================
* benches/ctl.inc (the supply ramp, static control levels, the PG hold) wired
* to the control inputs through 1 ohm.

.include benches/ctl.inc
Rcal  CAL    CALN 1
Rcr   CMPRST CRN  1
Rt5   T5     T5N  1
Rt4   T4     T4N  1
Rt3   T3     T3N  1
Rt2   T2     T2N  1
Rt1   T1     T1N  1
Rt0   T0     T0N  1
