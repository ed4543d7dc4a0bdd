* ==============================================================================
* op2.sp -- five-transistor OTA holding W at Y through SG
* ==============================================================================
* WT above YT (MN5 sinks too little) -> less current in MP21 -> less in MN23/MN24
* -> SG rises. Its inputs are the taps at 0.58 of R2 (op1's are at 0.45): at
* ff_hot X sits near 0.33 V and SG near 0.34 V, and the lower taps left the pair's
* drains 0.12 V under its sources (triode, 7 dB of loop gain).
.subckt op2 VDD VSS INP INN OUT PG CAL

* ---- tail ----
* from PG, about 1.5 uA at tt (W/L 1 at L = 8 um), no device in series: at
* ss_cold it has only 0.16 V. Seven eighths of it (MPTA) are switched off in CAL:
* with PG held the core's gain from SG to W is about four times the normal one, so
* op2's gm is cut by eight there.
XMPTA SA   PG  VDD VDD sg13_lv_pmos w=7u l=8u
XMSW  S    CAL SA  VDD sg13_lv_pmos w=2u l=0.5u
XMPTB S    PG  VDD VDD sg13_lv_pmos w=1u l=8u

* ---- pair ----
* 250 um2 a side as two halves: sigma(Vt) 140 uV, untrimmed and about 6.5x at
* VREF (0.15 % of VREF). Its gates load the taps (about 94 kohm): at 1000 um2 a side
* they put a pole near 170 kHz into op2's loop and the loop rang near 80 kHz with
* PG held. W/L 2.5 at 0.75 uA a side; bulk at the common source (with the n-well at
* VDD the body effect took the tail's headroom at ss_cold).
XMP21a DD  INP S   S   sg13_lv_pmos w=12.5u l=10u
XMP21b DD  INP S   S   sg13_lv_pmos w=12.5u l=10u
XMP22a OUT INN S   S   sg13_lv_pmos w=12.5u l=10u
XMP22b OUT INN S   S   sg13_lv_pmos w=12.5u l=10u

* ---- mirror load ----
* four units of the subtraction mirror each, at about MN5's unit current, so DD
* sits at SG over corners (a 28u-wide device sat 55 mV under SG at ff_hot through
* the narrow-width effect, a 1.2 mV offset)
XMN23 DD   DD  VSS VSS sg13_lv_nmos w=3u l=100u m=4
XMN24 OUT  DD  VSS VSS sg13_lv_nmos w=3u l=100u m=4

.ends op2
