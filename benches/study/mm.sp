Study: VREF of one mismatch sample, device groups switched by mm_ok
* ==============================================================================
* mm.sp -- VREF of one sample, one mismatch group
* ==============================================================================
* On the copies of ip/ in build/study/mm_cur (mm_groups.sh): the DC trim search
* (benches/calib.ctl); benches/post.sh mm gives vref (calibrated) and vref_uncal
* (code 32).
.include build/study/mm_cur/bgr_core.sp
.include build/study/mm_cur/op1.sp
.include build/study/mm_cur/wetgap.sp
.include benches/ctl.inc
.include benches/loads.inc
Xw VDD 0 VREF CAL CMPRST T5 T4 T3 T2 T1 T0 CMP UP wetgap
.options method=trap reltol=1e-5 klu
.include benches/calib.ctl
.end
