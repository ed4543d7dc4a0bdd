* npn_array -- the bipolar pair of the Wetgap core (leaf block).
*   Q1 = K1 diode-connected npn13G2 units at X (emitters to VSS),
*   Q2 = 8*K1 diode-connected units at YB,
*   plus 7*K1 units with C = B = E = X that only balance the collector-to-substrate
*   leakage (design review DR2): X and YB then each carry 8*K1 collector junctions.
* K1 = 36: sigma(dVBE) of one unit pair measured 4.0 mV (study run, see the design
*   notes); sigma of the pair ratio is 10 % * sqrt(9/(8*K1)) = 1.8 %, i.e.
*   0.85 % of the PTAT term, about 0.47 % of VREF at a PTAT share of 0.55.
* Every unit is its own instance (no m: copies made with m share one mismatch
*   draw), Nx = 1, selft = 0 (no self-heating: nW per unit, and the HBT
*   self-heating stalls the solver at zero current and cold, DR10).
* Ports: X (Q1 collector/base), YB (Q2 collector/base), VSS (emitters, substrate).

* four separate units in parallel (a row of the array)
.subckt npn_array_u4 C B E S
XQa C B E S npn13G2 Nx=1 selft=0
XQb C B E S npn13G2 Nx=1 selft=0
XQc C B E S npn13G2 Nx=1 selft=0
XQd C B E S npn13G2 Nx=1 selft=0
.ends npn_array_u4

* K1 = 36 separate units (nine rows of four)
.subckt npn_array_k1 C B E S
X1 C B E S npn_array_u4
X2 C B E S npn_array_u4
X3 C B E S npn_array_u4
X4 C B E S npn_array_u4
X5 C B E S npn_array_u4
X6 C B E S npn_array_u4
X7 C B E S npn_array_u4
X8 C B E S npn_array_u4
X9 C B E S npn_array_u4
.ends npn_array_k1

.subckt npn_array X YB VSS
* Q1: K1 units, diode-connected at X
XQ1 X X VSS VSS npn_array_k1
* Q2: 8*K1 units, diode-connected at YB (density ratio n = 8)
XQ2a YB YB VSS VSS npn_array_k1
XQ2b YB YB VSS VSS npn_array_k1
XQ2c YB YB VSS VSS npn_array_k1
XQ2d YB YB VSS VSS npn_array_k1
XQ2e YB YB VSS VSS npn_array_k1
XQ2f YB YB VSS VSS npn_array_k1
XQ2g YB YB VSS VSS npn_array_k1
XQ2h YB YB VSS VSS npn_array_k1
* leakage balance: units with C = B = E = X, whose collector-substrate leakage
* matches most of YB's. 224 and not 7*K1 = 252: the leakage diverted from Q1 also
* lowers V_BE (and VREF through R2); 28 units fewer raise the PTAT term by as much.
XQBa X X X VSS npn_array_k1
XQBb X X X VSS npn_array_k1
XQBc X X X VSS npn_array_k1
XQBd X X X VSS npn_array_k1
XQBe X X X VSS npn_array_k1
XQBf X X X VSS npn_array_k1
XQBg X X X VSS npn_array_u4
XQBh X X X VSS npn_array_u4
.ends npn_array
