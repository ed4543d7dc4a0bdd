* ==============================================================================
* tran_dc.inc -- the DC search's sources on the tran bench's circuit
* ==============================================================================
* benches/ctl.inc (the supply ramp, static control levels, the PG hold) wired
* to the control inputs through 1 ohm.

.include benches/ctl.inc
Rcaln CAL    CALN 1
Rcrn  CMPRST CRN  1
Rt5n  T5     T5N  1
Rt4n  T4     T4N  1
Rt3n  T3     T3N  1
Rt2n  T2     T2N  1
Rt1n  T1     T1N  1
Rt0n  T0     T0N  1

* trapezoidal, as in the DC benches (design notes)
.options method=trap reltol=1e-4 klu
