Wetgap loop -- op1 and op2 loop gains by double injection
* ==============================================================================
* loop.sp -- loop gains of op1 and op2 after calibration
* ==============================================================================
* The top with its probes (benches/top_open.inc). After the search
* (benches/calib.ctl) the hold inductors give the operating point that its last
* transient reached; each loop is broken at its amplifier's output and takes
* two .ac runs, voltage then current injection (Tian):
*   op1        at PG, op2's loop closed
*   op2_normal at SG, op1's loop closed
*   op2_cal    at SG in CAL: op1 open, PG held at its pre-CAL value through Rpg,
*              and the hold inductors at the pre-CAL PG and SG
* Tables loop_NAME_v.txt, loop_NAME_i.txt; hold_op.txt and hold_cal_op.txt are
* the operating points, checked against the transients (benches/post.sh).

.include benches/top_open.inc
.include benches/ctl.inc
.include benches/loads.inc
.include benches/hold.inc
Xw VDD 0 VREF CAL CMPRST T5 T4 T3 T2 T1 T0 CMP UP wetgap_open
.options method=trap reltol=1e-5 klu

.include benches/calib.ctl

.control
reset
op
wrdata hold_op.txt v(vref)

* ---- op1, broken at PG

alterparam pg_ac_v = 1
reset
ac dec 100 1 100meg
wrdata loop_op1_v.txt v(xw.pg) i(v.xw.vip)
alterparam pg_ac_v = 0
alterparam pg_ac_i = 1
reset
ac dec 100 1 100meg
wrdata loop_op1_i.txt v(xw.pg) i(v.xw.vip)
alterparam pg_ac_i = 0

* ---- op2, broken at SG

alterparam sg_ac_v = 1
reset
ac dec 100 1 100meg
wrdata loop_op2_normal_v.txt v(xw.sg) i(v.xw.vis)
alterparam sg_ac_v = 0
alterparam sg_ac_i = 1
reset
ac dec 100 1 100meg
wrdata loop_op2_normal_i.txt v(xw.sg) i(v.xw.vis)
alterparam sg_ac_i = 0

* ---- op2 in CAL

alterparam cal = 1
alterparam rpg = 1
alterparam pgh = $pg_hold
alterparam pgx = $pg_hold
alterparam sgx = $sg_pre
reset
op
wrdata hold_cal_op.txt v(vref)
alterparam sg_ac_v = 1
reset
ac dec 100 1 100meg
wrdata loop_op2_cal_v.txt v(xw.sg) i(v.xw.vis)
alterparam sg_ac_v = 0
alterparam sg_ac_i = 1
reset
ac dec 100 1 100meg
wrdata loop_op2_cal_i.txt v(xw.sg) i(v.xw.vis)
.endc
.end
