* wetgap -- analog top of the Wetgap 600 mV sub-bandgap reference.
*   bgr_core (with npn_array and sub_mirror), op1 (with op1_pair and trim_dac and the
*   CAL comparator), op2 and startup. The calibration logic (rtl/wetgap_ctrl.sv) drives
*   CAL, CMPRST and T5..T0 and reads CMP; in the benches it is co-simulated in ngspice.
*   The leaves come from the cell library; the benches .include the levels above
*   (ip/bgr_core.sp, ip/op1.sp, ip/wetgap.sp).
* Ports: VDD VSS VREF CAL CMPRST T5 T4 T3 T2 T1 T0 CMP
.subckt wetgap VDD VSS VREF CAL CMPRST T5 T4 T3 T2 T1 T0 CMP UP
Xcore VDD VSS PG SG X Y W XT YT YT2 WT VREF bgr_core
Xop1 VDD VSS YT XT PG SG CAL CMPRST T5 T4 T3 T2 T1 T0 CMP op1
Xop2 VDD VSS WT YT2 SG PG CAL op2
Xsu VDD VSS PG SG X UP UB startup
.ends wetgap
