Wetgap psrr -- DC supply rejection after the DC trim search
* ==============================================================================
* psrr.sp -- supply rejection at 1 Hz after calibration
* ==============================================================================
* After the search (benches/calib.ctl) the hold inductors give the operating
* point that its last transient reached (hold_op.txt, checked against it); an
* .ac at 1 Hz with 1 V on the supply writes psrr_ac.txt.

.include benches/dut.inc
.include benches/hold.inc
.options method=trap reltol=1e-5 klu

.include benches/calib.ctl

.control
reset
op
wrdata hold_op.txt v(vref)
alter vdd ac = 1
ac lin 1 1 1
wrdata psrr_ac.txt v(vref)
.endc
.end
