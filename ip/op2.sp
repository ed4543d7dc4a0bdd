* ==============================================================================
* op2.sp -- five-transistor OTA holding W at Y through SG
* ==============================================================================
* WT above YT (MN5 sinks too little) -> less current in MP21 -> less in MN23/MN24
* -> SG rises. Its inputs are the taps at 0.58 of R2 (op1's are at 0.45): at
* ff_hot X sits near 0.33 V and SG near 0.34 V, and the lower taps left the pair's
* drains 0.12 V under its sources (triode, 7 dB of loop gain).
.subckt op2 VDD VSS INP INN OUT PG CAL

* ---- tail ----
* from PG, about 2.2 uA at tt (W/L 1.5 at L = 8 um); three quarters of it are
* switched off in CAL: with PG held the core's gain from SG to W is about four
* times the normal one, so op2's gm is cut by four there. A tail copied from SG
* starved op2 whenever SG sat low, and the core drifted at ff_hot.
XMPTA SA   PG  VDD VDD sg13_lv_pmos w=9u l=8u
XMSW  SL   CAL SA  VDD sg13_lv_pmos w=1u l=0.5u
XMPTB SL   PG  VDD VDD sg13_lv_pmos w=3u l=8u
* limiter, gate at VSS: in triode at the normal tail, caps it near 3.5 uA while PG
* is low at start-up (SG slewed at 150 mV/us with a 7 uA cap and pulled the core
* past the bipolars' turn-off)
XMPTL S    VSS SL  VDD sg13_lv_pmos w=1u l=8u

* ---- pair ----
* 1000 um2 a side as two halves: sigma(Vt) 70 uV, untrimmed and about 7x at VREF;
* W/L 2.5 at 1.1 uA a side, weak inversion (28 uS at 125 C); bulk at the common
* source
XMP21a DD  INP S   S   sg13_lv_pmos w=25u l=20u
XMP21b DD  INP S   S   sg13_lv_pmos w=25u l=20u
XMP22a OUT INN S   S   sg13_lv_pmos w=25u l=20u
XMP22b OUT INN S   S   sg13_lv_pmos w=25u l=20u

* ---- mirror load ----
* six units of the subtraction mirror each, at about MN5's unit current, so DD
* sits at SG over corners (a 28u-wide device sat 55 mV under SG at ff_hot through
* the narrow-width effect, a 1.2 mV offset)
XMN23 DD   DD  VSS VSS sg13_lv_nmos w=3u l=100u m=6
XMN24 OUT  DD  VSS VSS sg13_lv_nmos w=3u l=100u m=6

* ---- gate-current balance ----
* SG carries the gates of about 22 units (the subtraction mirrors and op1's
* copies); their gate current, 20 nA at ff_hot, needs an input offset at op2's gm
* (6.5x at VREF). DD carries the load's 12 units and these 4 gates with source and
* drain at VSS, which draw about 2.4 nA each there (the overlap sees the whole
* V_GS): the diode side then loses about as much, and the two cancel in the mirror.
XMNG  VSS  DD  VSS VSS sg13_lv_nmos w=3u l=100u m=4
.ends op2
