* ==============================================================================
* sub_mirror.sp -- the core's 8:7:7 subtraction mirrors
* ==============================================================================
* The 7/8 ratio is a unit count: one 21u device against one 24u device erred 1.7 %
* through edge effects, which the subtraction made a 5 % VREF error. Unit W/L
* 3u/100u puts MN5's 1.1-1.6 uA near V_GS = 0.33 V, under X's 0.33 V at ff_hot with
* V_DS,sat to spare; each unit is its own instance with its own mismatch draw.

* ---- one unit ----
.subckt sub_mirror_u D SG VSS
XM D SG VSS VSS sg13_lv_nmos w=3u l=100u
.ends sub_mirror_u
.subckt sub_mirror W X Y SG VSS
* MN5: 8 units to W, MN6: 7 units to X, MN7: 7 units to Y
XMN5_1 W SG VSS sub_mirror_u
XMN5_2 W SG VSS sub_mirror_u
XMN5_3 W SG VSS sub_mirror_u
XMN5_4 W SG VSS sub_mirror_u
XMN5_5 W SG VSS sub_mirror_u
XMN5_6 W SG VSS sub_mirror_u
XMN5_7 W SG VSS sub_mirror_u
XMN5_8 W SG VSS sub_mirror_u
XMN6_1 X SG VSS sub_mirror_u
XMN6_2 X SG VSS sub_mirror_u
XMN6_3 X SG VSS sub_mirror_u
XMN6_4 X SG VSS sub_mirror_u
XMN6_5 X SG VSS sub_mirror_u
XMN6_6 X SG VSS sub_mirror_u
XMN6_7 X SG VSS sub_mirror_u
XMN7_1 Y SG VSS sub_mirror_u
XMN7_2 Y SG VSS sub_mirror_u
XMN7_3 Y SG VSS sub_mirror_u
XMN7_4 Y SG VSS sub_mirror_u
XMN7_5 Y SG VSS sub_mirror_u
XMN7_6 Y SG VSS sub_mirror_u
XMN7_7 Y SG VSS sub_mirror_u
.ends sub_mirror
