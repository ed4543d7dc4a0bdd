* ==============================================================================
* op2.sp -- five-transistor OTA holding W at Y through SG
* ==============================================================================
* WT above YT (MN5 sinks too little) -> less current in MP21 -> less in MN23/MN24
* -> SG rises. Its inputs are the taps at 0.58 of R2 (op1's are at 0.45): at
* ff_hot X sits near 0.33 V and SG near 0.34 V, and the lower taps left the pair's
* drains 0.12 V under its sources (triode, 7 dB of loop gain).
.subckt op2 VDD VSS INP INN OUT PG CAL

* ---- tail ----
* Two copies of the subtraction mirror's unit (gate OUT = SG) into MPB; each side
* of the pair has its own source of four unit currents, so each half of the load
* (four units) runs at exactly MN5's unit density and DD sits at SG at every corner
* and temperature. A tail from PG ran the load at twice that density at ff_hot (DD
* 40 mV over SG, a 3.5 mV offset). A floor from PG (about a twentieth) keeps op2
* alive while SG is low.
* The tail must not follow VDD: a change of tail current moves DD against OUT, which
* the core holds at SG, and the pair (near triode at ff_hot) turns that into an
* output current. With MNT's drain on PBT, which follows VDD, and 4u-long sources,
* op2 put out 7.8 nA per volt of supply at ff_hot, 0.6 mV/V at its input. MNTC
* cascodes MNT; MPB and MPTA/B are wide for V_SD at ss_cold (0.21 V there) and
* 8u long for their output resistance.
XMNT1 NT   OUT VSS VSS sg13_lv_nmos w=3u l=100u
XMNT2 NT   OUT VSS VSS sg13_lv_nmos w=3u l=100u
XMNTC PBT  VCB NT  VSS sg13_lv_nmos w=3u l=10u m=2
XMPB  PBT  PBT VDD VDD sg13_lv_pmos w=12u l=8u
XMPTA SA   PBT VDD VDD sg13_lv_pmos w=12u l=8u m=2
XMPTB SB   PBT VDD VDD sg13_lv_pmos w=12u l=8u m=2
* VCB: a PG copy (about 0.63 uA) into a unit of MNTC's shape on a narrow diode (V_GS
* 0.33-0.44 V, ff_hot to ss_cold), so NT sits 0.1 V over MNT's V_DS,sat at ff_hot and
* PBT keeps MNTC 0.15 V of V_DS at ss_cold
XMPCB VCB  PG  VDD VDD sg13_lv_pmos w=8u l=32u
XMNB1 VCB  VCB NB2 VSS sg13_lv_nmos w=3u l=10u m=2
XMNB2 NB2  NB2 VSS VSS sg13_lv_nmos w=1.5u l=10u
XMPFA SA   PG  VDD VDD sg13_lv_pmos w=0.5u l=16u
XMPFB SB   PG  VDD VDD sg13_lv_pmos w=0.5u l=16u

* ---- CAL degeneration ----
* With PG held the core's gain from SG to W is about four times the normal one. In
* CAL the switch opens and RD (500 kohm, six times 1/gm at ff_hot) degenerates the
* pair: gm falls four to seven times with no change of any current, so op2 keeps
* its operating point. Cutting the tail instead lowered the pair's sources, left
* it at 0.08 V of V_SD at ff_hot and gave op2 a 14 mV offset in CAL.
XRD   SA   SB  VSS rhigh w=0.5u l=184u
XMI1P CALB CAL VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMI1N CALB CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMSN  SA   CALB SB VSS sg13_lv_nmos w=4u l=0.5u
XMSP  SA   CAL  SB VDD sg13_lv_pmos w=4u l=0.5u

* ---- pair ----
* 250 um2 a side as two halves: sigma(Vt) 140 uV, untrimmed and about 6.5x at
* VREF (0.15 % of VREF). Its gates load the taps (about 94 kohm): at 1000 um2 a side
* they put a pole near 170 kHz into op2's loop and the loop rang near 80 kHz with
* PG held. W/L 2.5 at 0.75 uA a side; bulk at each side's source (with the n-well
* at VDD the body effect took the tail's headroom at ss_cold).
XMP21a DD  INP SA  SA  sg13_lv_pmos w=12.5u l=10u
XMP21b DD  INP SA  SA  sg13_lv_pmos w=12.5u l=10u
XMP22a OUT INN SB  SB  sg13_lv_pmos w=12.5u l=10u
XMP22b OUT INN SB  SB  sg13_lv_pmos w=12.5u l=10u

* ---- mirror load ----
* four units of the subtraction mirror each, at MN5's unit density, so DD sits at
* SG over corners (a 28u-wide device sat 55 mV under SG at ff_hot through the
* narrow-width effect, a 1.2 mV offset)
XMN23 DD   DD  VSS VSS sg13_lv_nmos w=3u l=100u m=4
XMN24 OUT  DD  VSS VSS sg13_lv_nmos w=3u l=100u m=4

* ---- gate-current balance ----
* SG carries the gates of about 24 units (the subtraction mirrors, op1's copies
* and the tail's); their gate current, 20 nA at ff_hot, needs an input offset at
* op2's gm, larger still in CAL. DD carries the load's 8 units and these 4 gates
* with source and drain at VSS, which draw about 2.4 nA each there (the overlap
* sees the whole V_GS): the diode side then loses about as much, and the two
* cancel in the mirror.
XMNG  VSS  DD  VSS VSS sg13_lv_nmos w=3u l=100u m=4
.ends op2
