Wetgap startup -- start-up from the core's zero states with op1's offset forced
* ==============================================================================
* startup.sp -- start-up from each zero state, op1 offset at +-4 sigma
* ==============================================================================
* CAL low, CMPRST high, code 32, op1's offset forced through Vos. For each sign
* of the offset a normal start from rest through the 10 us ramp (400 us) gives
* the working point; then four 200 us runs start at full supply from the core
* held in a zero state:
*   a  PG at VDD, SG low            c  SG high, PG low
*   b  PG at VDD, SG high           d  bipolars off, the current in R2 only
* The states are set by .ic without uic: the operating point at t = 0 is solved
* with PG, SG, X, Y and W held, so op1, op2 and the start-up circuit begin
* consistent with the held core, and the holds are released at t = 0.
* Tables startup_ref_pos.txt, startup_pos_a.txt ...; benches/post.sh counts the
* stuck cases (benches/measure.py startup).

.include benches/top_open.inc
.include benches/ctl.inc
.include benches/loads.inc
Xw VDD 0 VREF CAL CMPRST T5 T4 T3 T2 T1 T0 CMP UP wetgap_open
.options method=gear reltol=1e-5 klu

* ---- op1's offset: offset_sign * 4 sigma at its input
* offset_sigma: op1's input-referred sigma, 0.7 mV: the SAR's codes over 50
* mismatch samples spread 6.5 LSB (mc bench, CI run of 2026-12-26) at about 0.1 mV a
* code (tran_offset at ss_cold); vos
* replaces top_open.inc's zero
.param offset_sigma=0.7m offset_sign=1
.param vos={offset_sign*4*offset_sigma}

* ---- zero states: held nodes during the operating point at t = 0
.param pg_share=0 pg_level=0 sg_share=0 branch_level=0
.ic v(xw.pg)={pg_share*vdd+pg_level} v(xw.sg)={sg_share*vdd}
+   v(xw.x)={branch_level} v(xw.y)={branch_level} v(xw.w)={branch_level}

* ---- state d: PG for an I_P that puts X, Y and W at half of X's working level
* A copy of the core's PMOS and of R2 (the three pieces of one branch in one)
* on a full supply; an integrator sets its gate so that its drain sits at half
* of X. Both are read at the end of the normal start.
Vrep  VREP 0    {vdd}
XMrep DR   PGR  VREP VREP sg13_lv_pmos w=45u l=22.5u
XRrep DR   0    0    rppd w=1.5u l=2308u
Erep  VD   0    xw.x 0    0.5
Grep  0    PGR  DR   VD   1u
Crep  PGR  0    10p
Rrep  PGR  VREP 1g

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xw.x) v(vdd) v(pgr) v(vd)
* numeric loops: `if` compares the words of a string test as vectors
foreach sign_value 1 -1
  alterparam offset_sign = $sign_value
  if $sign_value gt 0
    set sign = pos
  else
    set sign = neg
  end

  * normal start from rest
  alterparam supply_start = 0
  alterparam pg_share = 0
  alterparam pg_level = 0
  alterparam sg_share = 0
  alterparam branch_level = 0
  reset
  tran 0.2u 400u 0 0.5u uic
  wrdata startup_ref_{$sign}.txt v(vref) v(xw.x)
  if time[length(time) - 1] lt 400u - 1n
    echo "Error: startup: the normal start ($sign) stopped before 400 us"
    quit 1
  end
  let pg_end = v(pgr)[length(time) - 1]
  let vd_end = v(vd)[length(time) - 1]
  set pg_d = "$&pg_end"
  set branch_d = "$&vd_end"

  * zero states at full supply
  alterparam supply_start = 1
  foreach state_index 1 2 3 4
    if $state_index eq 1
      set state = a
      alterparam pg_share = 1
      alterparam pg_level = 0
      alterparam sg_share = 0
      alterparam branch_level = 0
    end
    if $state_index eq 2
      set state = b
      alterparam pg_share = 1
      alterparam pg_level = 0
      alterparam sg_share = 1
      alterparam branch_level = 0
    end
    if $state_index eq 3
      set state = c
      alterparam pg_share = 0
      alterparam pg_level = 0
      alterparam sg_share = 1
      alterparam branch_level = 0
    end
    if $state_index eq 4
      set state = d
      alterparam pg_share = 0
      alterparam pg_level = $pg_d
      alterparam sg_share = 0
      alterparam branch_level = $branch_d
    end
    reset
    tran 0.2u 200u 0 0.5u
    wrdata startup_{$sign}_{$state}.txt v(vref) v(xw.x)
    if time[length(time) - 1] lt 200u - 1n
      echo "Error: startup: case $sign $state stopped before 200 us"
      quit 1
    end
  end
end
.endc
.end
