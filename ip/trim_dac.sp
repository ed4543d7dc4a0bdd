* ==============================================================================
* trim_dac.sp -- op1's 6-bit binary current-steering trim
* ==============================================================================
* Bit k steers 2^k unit sources to DB when Tk is high and to DA when low; one fixed
* unit always goes to DA, so DB - DA = (2 code - 64) I_u and code 32 adds nothing.
* I_u is a copy of the core's PMOS current (from PG) while op1's tail is PTAT, so
* the correction (DB - DA)/gm1 holds over temperature.

* ---- one unit source ----
.subckt trim_u VDD PBT U
XM U PBT VDD VDD sg13_lv_pmos w=1u l=8u
.ends trim_u
.subckt trim_u2 VDD PBT U
X1 VDD PBT U trim_u
X2 VDD PBT U trim_u
.ends trim_u2
.subckt trim_u4 VDD PBT U
X1 VDD PBT U trim_u2
X2 VDD PBT U trim_u2
.ends trim_u4
.subckt trim_u8 VDD PBT U
X1 VDD PBT U trim_u4
X2 VDD PBT U trim_u4
.ends trim_u8
.subckt trim_u16 VDD PBT U
X1 VDD PBT U trim_u8
X2 VDD PBT U trim_u8
.ends trim_u16
.subckt trim_u32 VDD PBT U
X1 VDD PBT U trim_u16
X2 VDD PBT U trim_u16
.ends trim_u32

* ---- one bit's steering switches ----
.subckt trim_sw VDD VSS U DA DB T
* NMOS switches: on at V_GS >= 0.6 V, off with their gate at VSS. Minimum size: an
* on switch has its gate at VDD over DA or DB, and its gate current (0.66 nA at
* ff_hot for 0.5u/0.5u) rises with VDD; the code puts five on switches on DA and one
* on DB, and at 0.5u/0.5u they moved DA - DB 1.8 mV per volt of supply at ff_hot,
* 1.2 mV/V at op1's input (PSRR 30 dB). At 0.3u/0.13u the gate area is a sixth.
XMI1 TB T VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMI2 TB T VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB U T DB VSS sg13_lv_nmos w=0.3u l=0.13u
XMA U TB DA VSS sg13_lv_nmos w=0.3u l=0.13u
.ends trim_sw

.subckt trim_dac VDD VSS PG DA DB T5 T4 T3 T2 T1 T0

* ---- unit current ----
* MPR, W/L 1/64 of the core's PMOS: about 110 nA at tt; MNR1/MNR2 a 1:1 mirror
XMPR  NR   PG   VDD VDD sg13_lv_pmos w=2u l=64u
XMNR1 NR   NR   VSS VSS sg13_lv_nmos w=2u l=10u
XMNR2 PBT  NR   VSS VSS sg13_lv_nmos w=2u l=10u
* diode of 128 units of the unit's own shape: I_u = 0.9 nA (a 48u-wide diode
* against 1u units gave a third of the ratio drawn, through the narrow-width
* effect); one LSB is 0.107 mV at op1's input and moves VREF 2.16 mV at tt (model
* bench, CI run on commit ecf022a)
XMPD  PBT  PBT  VDD VDD sg13_lv_pmos w=1u l=8u m=128

* ---- bits ----
* units 1u/8u: sigma(Vt) 0.78 mV, 2.3 % of I_u, so the MSB's 32 units err by
* about 0.1 LSB; the fixed unit goes to DA (code 32 balances it)
XUF VDD PBT DA trim_u
XU0 VDD PBT U0 trim_u
XU1 VDD PBT U1 trim_u2
XU2 VDD PBT U2 trim_u4
XU3 VDD PBT U3 trim_u8
XU4 VDD PBT U4 trim_u16
XU5 VDD PBT U5 trim_u32
XS0 VDD VSS U0 DA DB T0 trim_sw
XS1 VDD VSS U1 DA DB T1 trim_sw
XS2 VDD VSS U2 DA DB T2 trim_sw
XS3 VDD VSS U3 DA DB T3 trim_sw
XS4 VDD VSS U4 DA DB T4 trim_sw
XS5 VDD VSS U5 DA DB T5 trim_sw
.ends trim_dac
