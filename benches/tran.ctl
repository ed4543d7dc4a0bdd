* ==============================================================================
* tran.ctl -- the tran and mc benches' transient from rest
* ==============================================================================
* benches/tran.sh puts the run's length in place of STOP_TIME (300 us for tran,
* 220 us for mc). READY is expected near 150 us; measure.py tran fails the run
* unless it ends at least 30 us after READY with VREF still over its last 5 us.

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) i(vdd) v(ready) v(caln) v(crn) v(xw.pg) v(xw.sg) v(up) v(cmp)
save v(t5n) v(t4n) v(t3n) v(t2n) v(t1n) v(t0n)
tran 20n STOP_TIME 0 100n
wrdata tran_wave.txt v(vref) v(vdd) i(vdd) v(ready) v(caln) v(crn) v(t5n) v(t4n) v(t3n) v(t2n) v(t1n) v(t0n) v(xw.pg) v(xw.sg) v(up) v(cmp)
if time[length(time) - 1] lt STOP_TIME - 1n
  echo "Error: tran: the transient stopped before STOP_TIME"
  quit 1
end
.endc
