* ==============================================================================
* startup.sp -- start-up and core-up flag of the Wetgap core
* ==============================================================================
* It acts on sensed bipolar current, not on node voltages: in every zero state of
* the core X = Y holds whatever I_P and op1 is blind, but no bipolar current flows.
* The pull-down of PG is proportional to the deficit of sensed current below a
* threshold, so it fades as the bipolars come on; SG is preset under its final
* value. A flag at twice the threshold releases PG; UP, the same flag delayed,
* releases SG to op2 and starts the calibration logic.
.subckt startup VDD VSS PG SG X UP UB

* ---- bipolar sense ----
* 8 units with their base at X carry 8/36 of Q1's current (about 40 nA at 27 C, PTAT)
XQS1 QC X VSS VSS npn13G2 Nx=1 selft=0
XQS2 QC X VSS VSS npn13G2 Nx=1 selft=0
XQS3 QC X VSS VSS npn13G2 Nx=1 selft=0
XQS4 QC X VSS VSS npn13G2 Nx=1 selft=0
XQS5 QC X VSS VSS npn13G2 Nx=1 selft=0
XQS6 QC X VSS VSS npn13G2 Nx=1 selft=0
XQS7 QC X VSS VSS npn13G2 Nx=1 selft=0
XQS8 QC X VSS VSS npn13G2 Nx=1 selft=0
* limiter: caps the sense near 0.2 uA while I_P overshoots
XMNQL PT   VDD QC  VSS sg13_lv_nmos w=0.15u l=100u
* sense diode: only the start-up's own mirrors hang on PT, so it follows the sense
* within a microsecond
XMPQ  PT   PT  VDD VDD sg13_lv_pmos w=1u l=2u

* ---- threshold reference ----
* I_ref: a four-device stack, gate at VDD, into an NMOS diode, about 50 nA (35-70 nA
* over corners); its mirrors saturate at 0.1 V, where the stack alone was a 20-70
* Mohm resistor and its comparisons went soft at ff_hot
XMNR1 VDD  VDD NR1 VSS sg13_lv_nmos w=0.15u l=100u
XMNR2 NR1  VDD NR2 VSS sg13_lv_nmos w=0.15u l=100u
XMNR3 NR2  VDD NR3 VSS sg13_lv_nmos w=0.15u l=100u
XMNR4 NR3  VDD NRD VSS sg13_lv_nmos w=0.15u l=100u
XMNRD NRD  NRD VSS VSS sg13_lv_nmos w=1u l=10u

* ---- deficit ----
* 8x the sense against I_ref: the pull-down starts below 1/6 of the sense at the
* working point (about 6 nA at 27 C); the deficit diode MPDS carries the rest
XMPS  D    PT  VDD VDD sg13_lv_pmos w=1u l=2u m=8
XMNW  D    NRD VSS VSS sg13_lv_nmos w=1u l=10u
XMPDS D    D   VDD VDD sg13_lv_pmos w=1u l=2u
XMPM  E    D   VDD VDD sg13_lv_pmos w=1u l=2u
* MNE narrow and long: E rises about 70 mV more than with a 0.3u/10u diode, so the
* pull-downs stay strong at ss_cold, where I_ref is lowest
XMNE  E    E   VSS VSS sg13_lv_nmos w=0.15u l=40u
* clamp: E to VSS once the raw flag UPR is high, so the off-current of MPM cannot bias MNPG
XMNEC E    UPR VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* ---- PG pull-down ----
* Proportional to the deficit (gate E), through two switches that UPR opens: a few
* uA at the full deficit, so PG does not run far past the point where the bipolars
* conduct before the sense, which lags by about a microsecond, catches up. Off, the stack still leaks a few nA at 125 C; op1 carries
* a replica of it on its mirror node, so the two cancel.
XMNPG1 PG  E   NPG1 VSS sg13_lv_nmos w=2u l=1u
XMNPG2 NPG1 UBR NPG2 VSS sg13_lv_nmos w=1u l=4u
XMNPG3 NPG2 UBR VSS VSS sg13_lv_nmos w=1u l=4u

* ---- SG preset ----
* While UP is low, SG is held at the V_GS of a replica of the subtraction-mirror
* unit that carries a PTAT current. The mirror units themselves run at the PTAT
* current V_T*ln(8)/R1, so SG starts 0.55-0.9 of the units' working density, and
* op1's and op2's tails (copies of the units) near their working currents, at every
* corner and temperature. A preset fed from I_ref sat 0.2 V under the working point
* when hot, slow and at 1.08 V, where I_ref is lowest and the units' current highest,
* and both amplifiers then crept for 100 us.
* PTAT reference: a 1:8 pair in weak inversion over RP, its currents equalised by a
* PMOS mirror, so RP carries n*V_T*ln(8)/RP. Its zero state is left by a few nA that
* I_ref injects into N1 from the supply ramp on. It and its copies are powered only
* while UP is low.
XMNP1 PP   NRD  VSS VSS sg13_lv_nmos w=1u l=10u
XMPP1 PP   PP   VDD VDD sg13_lv_pmos w=2u l=1u
XMPI  N1   PP   VDD VDD sg13_lv_pmos w=1u l=4u
XMPCS VC   UPB  VDD VDD sg13_lv_pmos w=4u l=0.5u
XMP1  N2   N2   VC  VDD sg13_lv_pmos w=2u l=4u
XMP2  N1   N2   VC  VDD sg13_lv_pmos w=2u l=4u
XMN1  N1   N1   VSS VSS sg13_lv_nmos w=10u l=4u
XMN2  N2   N1   S2  VSS sg13_lv_nmos w=10u l=4u m=8
* 260 kohm: the cell carries 1.7-1.8 times a mirror unit's working current
XRP   S2   VSS  VSS rppd w=1.5u l=1500u
* Six copies, 1.2-2.5 uA, charge SG's 70 pF within the start-up, into a 6u/10u
* replica that passes 12-19 times a unit's current at the unit's V_GS
XMPP2 RS   N2   VC  VDD sg13_lv_pmos w=2u l=4u m=6
XMPPS R    UPB  RS  VDD sg13_lv_pmos w=4u l=0.5u
XMNR5 RW   R    VSS VSS sg13_lv_nmos w=6u l=10u
XMNRS R    UB   RW  VSS sg13_lv_nmos w=4u l=0.5u
* UPB: UP again, from UB's sharp edge. The preset's current and the replica leave
* SG at the same instant; a current switch on UP itself opened over UP's slow rise
* while the replica still hung on SG, and pulled SG down by up to 40 mV at the release.
XMUBP UPB  UB   VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMUBN UPB  UB   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* Once UP is high, one unit of the mirror's own shape keeps R near SG, so the open
* switch has its gate some 0.3 V under its source and little V_DS. Its current is a
* PG copy, I_P/16: PG is regulated, so R does not follow VDD (R 20 mV under SG at
* ff_hot, 80-90 mV over it at tt and ss_cold; the switch leaks 3.5 pA at ff_hot).
* Fed from I_ref, which falls with VDD, R sat at 0.08-0.16 V at ff_hot and the
* switch leaked 5.2 nA from SG at 1.08 V against 0.5 nA at 1.32 V, a 3.5 mV swing
* of VREF.
* MPRC: an MP's L at 1/16 of its W, I_P/16. MNRC passes it only while UP is high
* (PG is pulled low during the start-up, and the copy would lift the preset); an
* NMOS with UP at VDD on its gate, since R sits near 0.33 V and a PMOS switch with
* its gate at VSS would have only that much V_SG.
XMPRC RC   PG   VDD VDD sg13_lv_pmos w=4u l=32u
XMNRC RC   UP   R   VSS sg13_lv_nmos w=1u l=0.5u
XMNRU R    R    VSS VSS sg13_lv_nmos w=3u l=100u
XMNPS SG   UB   R   VSS sg13_lv_nmos w=2u l=0.5u

* ---- core-up flag ----
* UPR: 16x the sense against 2 I_ref, the pull-down's own threshold: I_ref spreads
* 4.6x over corners (35-140 nA), and at twice the threshold UPR fell near the working
* point at ff_hot
XMPU  U    PT  VDD VDD sg13_lv_pmos w=1u l=2u m=16
XMNU  U    NRD VSS VSS sg13_lv_nmos w=1u l=10u m=2
XMIU1P UBR U   VDD VDD sg13_lv_pmos w=0.3u l=2u
XMIU1N UBR U   VSS VSS sg13_lv_nmos w=0.3u l=2u
* XMIU2 1u long: UPR needs no speed (UP follows it microseconds later), and the
* fast edge of 0.13u devices stopped ngspice (timestep too small) in the line
* bench at ff_hot, 1.14 V, and in the tran bench's DC search at ss_cold
XMIU2P UPR UBR VDD VDD sg13_lv_pmos w=0.5u l=1u
XMIU2N UPR UBR VSS VSS sg13_lv_nmos w=0.3u l=1u
* UP: UPR delayed on its rising edge only. UBD falls at I_ref through a MOS
* capacitor to VDD, which also holds UBD at VDD while the supply ramps (to VSS, it
* held UBD low with the pull-up below threshold, and UP rose at 0.5 V). 1 pF (3-15
* us over corners), time for op1 to settle I_P with SG still preset; SG is then
* released to op2 with tens of mV to close. Released at UPR, op2 met W a volt high
* while I_P overshot, slewed SG past the working point and the core died.
XMDP  UBD  UPR VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMDN  UBD  UPR ND  VSS sg13_lv_nmos w=0.5u l=0.13u
XMDI  ND   NRD VSS VSS sg13_lv_nmos w=1u l=10u
XMDC  VDD  UBD VDD VDD sg13_lv_pmos w=8u l=8u
XMD1P UP   UBD VDD VDD sg13_lv_pmos w=0.3u l=2u
XMD1N UP   UBD VSS VSS sg13_lv_nmos w=0.3u l=2u
XMD2P UB   UP  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMD2N UB   UP  VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- ramp holds ----
* MOS capacitors keep PT at VDD and D, U at VSS while the supply ramps, so the
* sense mirrors cannot pull D or U up before the sinks conduct
XMCC VDD   PT  VDD VDD sg13_lv_pmos w=2u l=2u
XMCS VSS   D   VSS VSS sg13_lv_nmos w=2u l=2u
XMCU VSS   U   VSS VSS sg13_lv_nmos w=2u l=2u
* ---- estimated wire loads of the flag's logic nets ----
* Routes of some 30-50 um inside the cell and the gates' own overlap, about 5 fF a
* net (0.1 fF/um, as the top's estimates); without them UPR and UB were sub-fF
* nets behind high-gain inverters (design notes 58)
Cwubr UBR  VSS 5f
Cwupr UPR  VSS 5f
Cwup  UP   VSS 5f
Cwub  UB   VSS 5f
Cwupb UPB  VSS 5f
* ---- the flag's edges ----
* The kit's smallest MIM capacitor (7u x 7u, about 73 fF) on each net that turns
* a slow ramp into an edge: UPR (after UBR), UP (after UBD) and UB: against the
* inverters' few uA, edges of some 10 to 30 ns (estimate), which UP's microseconds
* of delay do not feel. With 5 fF they swung rail to rail within one time step;
* Newton's iterates then left the rails, a retried step starts from the failed
* one's last iterate, which the kit's PSP devices evaluate as it stands, and the
* iterates ran away into the threshold stack, where PSP returned NaN (design
* notes 59). UPR and UP to VSS, UB to VDD: each holds its net where it starts
* while the supply ramps.
XCupr UPR  VSS cap_cmim w=7u l=7u
XCup  UP   VSS cap_cmim w=7u l=7u
XCub  UB   VDD cap_cmim w=7u l=7u
XCupb UPB  VSS cap_cmim w=7u l=7u
.ends startup
