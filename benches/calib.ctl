* ==============================================================================
* calib.ctl -- DC trim search shared by the DC benches
* ==============================================================================
* A .control block that a deck includes ahead of its own; ngspice runs the
* blocks in order. The deck provides the top as Xw and benches/ctl.inc.
* One transient from rest through the 10 us ramp, stopped and resumed as the
* SAR logic would step, but with every step long enough to settle:
*   0 to 400 us      CAL low, code 32, PG free: the pre-CAL working point
*   400 to 520 us    CAL high, PG held at its pre-CAL value through Rpg; six
*                    trials of 20 us, MSB first: CMPRST high for 2 us, then low
*                    (Vcrp in benches/ctl.inc); the trial bit stays where CMP
*                    ends high, as in the logic
*   520 to 920 us    CAL low, PG free, the code found
* Newton, gmin and source stepping do not find this circuit's operating point,
* and ngspice's transient operating point stops on 'timestep too small', so
* the working points come from the transient. Tables: calib_pre.txt (to
* 400 us) and calib_run.txt (the whole run); benches/post.sh turns them into
* figures. Sets $dc_code, $pg_hold, $sg_pre, and code, pgx and sgx (the final
* PG and SG, for benches/hold.inc). A transient that stops short of its end
* stops the deck with an error, after writing calib_run.txt for a look.

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xw.pg) v(xw.sg) v(cmp) v(vdd) v(cal) v(cmprst)
save v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
alterparam code = 32
alterparam cal = 0
alterparam rpg = 1e12
alterparam search = 1
reset

* ---- pre-CAL working point

stop when time > 400u
tran 0.2u 920u 0 0.5u uic
delete all
if time[length(time) - 1] lt 400u
  echo "Error: calib: the transient stopped before 400 us"
  wrdata calib_run.txt v(vref) v(xw.pg) v(xw.sg) v(cmp) v(vdd) v(cal) v(cmprst) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
  quit 1
end
wrdata calib_pre.txt v(vref) v(xw.pg) v(xw.sg)
let last = length(time) - 1
let pg_end = v(xw.pg)[last]
let sg_end = v(xw.sg)[last]
let vdd_end = v(vdd)[last]
set pg_hold = "$&pg_end"
set sg_pre = "$&sg_end"
set vdd_level = "$&vdd_end"

* ---- trials, MSB first

alter vpgh dc = $pg_hold
alter rpg = 1
alter vcal dc = $vdd_level
set dc_code = 0
set trial_start = 400
foreach bit_weight 32 16 8 4 2 1
  let trial_value = $dc_code + $bit_weight
  set trial = "$&trial_value"
  foreach bit_index 5 4 3 2 1 0
    let bit_on = floor($trial / 2^$bit_index) - 2*floor($trial / 2^($bit_index + 1))
    if bit_on
      alter vt{$bit_index} dc = $vdd_level
    else
      alter vt{$bit_index} dc = 0
    end
  end
  let decide_time = ($trial_start + 20)*1e-6
  stop when time > $&decide_time
  resume
  delete all
  let last = length(time) - 1
  if time[last] lt $&decide_time
    echo "Error: calib: the transient stopped in trial $trial"
    wrdata calib_run.txt v(vref) v(xw.pg) v(xw.sg) v(cmp) v(vdd) v(cal) v(cmprst) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
    quit 1
  end
  let cmp_high = v(cmp)[last] gt 0.5*v(vdd)[last]
  if cmp_high
    set dc_code = $trial
    echo "calib: trial $trial: CMP high, bit kept"
  else
    echo "calib: trial $trial: CMP low, bit cleared"
  end
  let next_start = $trial_start + 20
  set trial_start = "$&next_start"
end

* ---- working point at the code found

foreach bit_index 5 4 3 2 1 0
  let bit_on = floor($dc_code / 2^$bit_index) - 2*floor($dc_code / 2^($bit_index + 1))
  if bit_on
    alter vt{$bit_index} dc = $vdd_level
  else
    alter vt{$bit_index} dc = 0
  end
end
alter vcr dc = $vdd_level
alter vcal dc = 0
alter rpg = 1e12
resume
wrdata calib_run.txt v(vref) v(xw.pg) v(xw.sg) v(cmp) v(vdd) v(cal) v(cmprst) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
if time[length(time) - 1] lt 920u - 1n
  echo "Error: calib: the transient stopped before 920 us"
  quit 1
end
let last = length(time) - 1
let pg_end = v(xw.pg)[last]
let sg_end = v(xw.sg)[last]
set pg_final = "$&pg_end"
set sg_final = "$&sg_end"
alterparam code = $dc_code
alterparam search = 0
alterparam pgx = $pg_final
alterparam sgx = $sg_final
.endc
