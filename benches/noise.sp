Wetgap noise -- output noise, 0.1 Hz to 100 kHz, from .noise
* ==============================================================================
* noise.sp -- output noise density at the calibrated working point
* ==============================================================================
* After the search (benches/calib.ctl) the hold inductors (noiseless) give the
* operating point that its last transient reached (hold_op.txt, checked against
* it). .noise writes the output density to noise_spectrum.txt. No KLU: it
* breaks .noise.

.include benches/dut.inc
.include benches/hold.inc
.options method=trap reltol=1e-5

.include benches/calib.ctl

.control
reset
op
wrdata hold_op.txt v(vref)
alter vdd ac = 1
noise v(vref) vdd dec 20 0.1 100k
* the density is in the plot before the totals
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
