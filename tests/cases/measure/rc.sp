* ==============================================================================
* rc.sp -- real wrdata tables for the measurement tests
* ==============================================================================
* An RC low-pass (1 kohm, 159.155 nF: -3 dB at 1 kHz, tau 159.155 us), a divider
* with a temperature coefficient, and a two-pole loop of behavioural sources
* broken by a Tian probe (series Vi, shunt Ii at node Y). Writes, in the run's
* folder: dc.txt, temp.txt, tran.txt, noise.txt (real), ac.txt, loop_v.txt,
* loop_i.txt (complex).

* ---- RC low-pass
V1    IN   0    dc 1.2 ac 1 pwl(0 0 1n 1)
R1    IN   OUT  1k
C1    OUT  0    159.1549431n

* ---- divider, 1000 ppm/C on the upper arm (tnom 27 C)
V2    VT   0    dc 1.2
R2    VT   MID  1k tc1=1e-3
R3    MID  0    1k

* ---- two-pole loop: T(s) = 100 * 1000/1100 / ((1 + s/p1)(1 + s/p2))
.param vac=1 iac=0
* amplifier, gain -100, pole p1 = 1 kHz
E1    A    0    Y    0   -100
R4    A    B    1k
C2    B    0    159.1549431n
E2    C    0    B    0    1
* output resistance into the load, pole p2 = 100 kHz at Y
R5    C    X    100
Vi    Y    X    dc 0 ac {vac}
Ii    0    Y    dc 0 ac {iac}
R6    Y    0    1k
C3    Y    0    17.50704374n

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc V1 1.08 1.32 0.06
wrdata dc.txt v(out)
dc temp -40 125 1
wrdata temp.txt v(mid)
tran 1u 1m 0 1u
wrdata tran.txt v(out) i(v1)
ac dec 20 10 100k
wrdata ac.txt v(out) i(v1)
* R1's noise at OUT, 10 Hz to 100 kHz; the spectrum is the plot before the totals
noise v(out) V1 dec 20 10 100k
setplot previous
wrdata noise.txt onoise_spectrum
* Tian: voltage injection, then current injection
ac dec 20 10 10meg
wrdata loop_v.txt v(y) i(vi)
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 10 10meg
wrdata loop_i.txt v(y) i(vi)
.endc
.end
