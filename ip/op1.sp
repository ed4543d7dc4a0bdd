* ==============================================================================
* op1.sp -- Wetgap main amplifier and calibration comparator
* ==============================================================================
* YT above XT -> less current in DA -> O2 and PG rise -> less core current.
* PG is the only high-impedance node: the first stage drives diode loads (gain
* near 1, the trim DAC steers into them), the second stage copies DA and DB four
* times into a cascoded output. In CAL the inputs are shorted at XT, O2 is opened
* from the held PG except while CMPRST is high, and the comparator is powered.
.subckt op1 VDD VSS INP INN PG SG CAL CMPRST T5 T4 T3 T2 T1 T0 CMP

* ---- control logic ----
XMI1P CALB CAL    VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMI1N CALB CAL    VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI2P CRB  CMPRST VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMI2N CRB  CMPRST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* EN = NAND(CAL, CRB): O2 drives PG unless CAL is high and CMPRST low
XMG1P EN   CAL    VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMG2P EN   CRB    VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMG1N EN   CAL    NG  VSS sg13_lv_nmos w=0.6u l=0.13u
XMG2N NG   CRB    VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMI3P ENB  EN     VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMI3N ENB  EN     VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- input switches ----
* NMOS: the taps sit at 0.15-0.32 V, so V_GS >= 0.75 V when on
XMSY INP  CALB GA VSS sg13_lv_nmos w=1u l=0.13u
XMSX INN  CAL  GA VSS sg13_lv_nmos w=1u l=0.13u

* ---- bias ----
* PTAT part: two copies of the subtraction mirror's unit (gate SG, same W/L)
* carry twice the bipolar unit current; the tail is three times that, so gm1 and
* the trim unit (from PG) keep their ratio over temperature. A tail from the
* bipolar sense died with the bipolars and left op1 no authority to recover.
XMNB1 PB   SG   VSS VSS sg13_lv_nmos w=1.5u l=50u
XMNB2 PB   SG   VSS VSS sg13_lv_nmos w=1.5u l=50u
XMPB  PB   PB   VDD VDD sg13_lv_pmos w=2u l=2u
XMPT  S    PB   VDD VDD sg13_lv_pmos w=3u l=2u
* floor from PG (W/L 1/8 of the core's PMOS, about 0.3 uA): op1 keeps its authority
* while SG is low at start-up
XMPF  S    PG   VDD VDD sg13_lv_pmos w=8u l=32u
* VCN: a unit of MNOC's shape on RV, fed by a PG copy (0.62-0.65 uA over corners).
* MNOC's units run near that unit's density, so NO and NC sit near I*RV, read 0.25 /
* 0.27 / 0.28 V at ff_hot / tt / ss_cold: V_DS,sat of MNO (0.19 V hot) plus 60 mV,
* and 0.15 V for MNOC under O2 = PG = 0.44 V at ss_cold. NO must not rise in the
* cold, where the V_DS,sat of MNO falls and PG is lowest; a diode of MNO's shape in
* place of RV rose 0.13 V from ff_hot to ss_cold, left MNOC 0.04 V of V_DS at
* ss_cold and cost op1 25 dB of loop gain there.
XMPVC VCN  PG   VDD VDD sg13_lv_pmos w=8u l=32u
XMNV1 VCN  VCN  NV  VSS sg13_lv_nmos w=1.25u l=1u
* 375 kohm at 260 ohm/sq
XRV   NV   VSS  VSS rppd w=0.5u l=720u
* VCP: a local reference (three 0.15u/50u in series, gate at VDD, 20-80 nA) into
* a narrow, long PMOS diode in strong inversion: VDD - 0.6..0.75 V, which leaves
* MPD and MPO 0.2-0.35 V of V_SD (a 1u/20u diode sat at VDD - 0.48 and put MPO
* in triode). It does not depend on SG, which is low at start-up.
XMNR1 VDD  VDD  NR1 VSS sg13_lv_nmos w=0.15u l=50u
XMNR2 NR1  VDD  NR2 VSS sg13_lv_nmos w=0.15u l=50u
XMNR3 NR2  VDD  VR  VSS sg13_lv_nmos w=0.15u l=50u
XMNRD VR   VR   VSS VSS sg13_lv_nmos w=0.15u l=30u
XMNCP VCP  VR   VSS VSS sg13_lv_nmos w=0.15u l=30u
XMPCP VCP  VCP  VDD VDD sg13_lv_pmos w=0.15u l=20u

* ---- first stage ----
XP DA DB GA INN S op1_pair
* diode loads, W/L 0.4: at least 0.15 V under the pair's source when hot
XMLA DA   DA   VSS VSS sg13_lv_nmos w=2u l=10u m=2
XMLB DB   DB   VSS VSS sg13_lv_nmos w=2u l=10u m=2
XT VDD VSS PG DA DB T5 T4 T3 T2 T1 T0 trim_dac

* ---- second stage ----
* unit NMOS of the loads' shape, so MLA:MNO = MLB:MNC = 2:12 at equal V_DS. The
* ratio sets the input offset that the core PMOS's gate current on PG needs, which
* CAL does not see (O2 is off PG there)
XMNO  NO   DA   VSS VSS sg13_lv_nmos w=2u l=10u m=12
XMNOC O2   VCN  NO  VSS sg13_lv_nmos w=1.25u l=1u m=12
XMNC  NC   DB   VSS VSS sg13_lv_nmos w=2u l=10u m=12
XMNCC PDC  VCN  NC  VSS sg13_lv_nmos w=1.25u l=1u m=12
* PMOS mirror 1:1 with low-voltage cascodes (MPD's gate at its cascode's drain):
* O2 sees cascoded devices on both sides, for the DC gain that line regulation
* and PSRR need
XMPD  PD   PDC  VDD VDD sg13_lv_pmos w=36u l=16u
XMPDC PDC  VCP  PD  VDD sg13_lv_pmos w=18u l=1u
XMPO  PO   PDC  VDD VDD sg13_lv_pmos w=36u l=16u
XMPOC O2   VCP  PO  VDD sg13_lv_pmos w=18u l=1u
* replica of the start-up's PG pull-down, always off: its leakage at 125 C on PDC
* makes MPO source what the real one draws from PG
XMRL1 PDC  VSS  NRL1 VSS sg13_lv_nmos w=2u l=1u
XMRL2 NRL1 VSS  NRL2 VSS sg13_lv_nmos w=1u l=4u
XMRL3 NRL2 VSS  VSS  VSS sg13_lv_nmos w=1u l=4u

* ---- compensation ----
* Rc-Cc lag network from PG to VDD, zero near the Q2 array's pole
XRc PG   NCC  VSS rppd w=1.5u l=115u
XCc NCC  VDD  cap_cmim w=115u l=115u
* 60 pF on PG, for the core PMOS's gate capacitance that their halved area no
* longer gives
XCp1 PG   VDD  cap_cmim w=115u l=115u
XCp2 PG   VDD  cap_cmim w=115u l=115u
XCp3 PG   VDD  cap_cmim w=115u l=115u

* ---- output switch ----
XMTN O2   EN   PG  VSS sg13_lv_nmos w=1u l=0.13u
XMTP O2   ENB  PG  VDD sg13_lv_pmos w=2u l=0.13u

* ---- comparator, powered in CAL only ----
* MCA/MCB 16 um2: sigma(Vt) 0.55 mV against the 50 mV that O2 moves a bit
XMCH  VC   CALB VDD VDD sg13_lv_pmos w=2u l=0.13u
XMCA  CO   O2   VC  VDD sg13_lv_pmos w=2u l=8u
XMCB  CN   PG   VC  VDD sg13_lv_pmos w=2u l=8u
XMCN1 CN   CN   VSS VSS sg13_lv_nmos w=2u l=8u
XMCN2 CO   CN   VSS VSS sg13_lv_nmos w=2u l=8u
XMCOF CO   CALB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMC1P COB  CO   VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMC1N COB  CO   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMC2P CMP  COB  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMC2N CMP  COB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* ---- estimated wire loads of the logic nets ----
* about 5 fF a net (some 50 um of route at 0.1 fF/um, as the top's estimates);
* without them these were sub-fF nets behind 0.13u inverters (design notes 58)
Cwcalb CALB VSS 5f
Cwcrb  CRB  VSS 5f
Cwen   EN   VSS 5f
Cwenb  ENB  VSS 5f
Cwcob  COB  VSS 5f
.ends op1
