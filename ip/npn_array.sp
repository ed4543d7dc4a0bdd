* ==============================================================================
* npn_array.sp -- the core's 1:8 npn13G2 pair and leakage balance
* ==============================================================================
* K1 = 36: sigma(dV_BE) of one unit pair is 3.9 mV (study run), so the K1 : 8 K1
* ratio errs by 10 % * sqrt(9/(8 K1)) = 1.8 %, about 0.5 % of VREF. Every unit is
* its own instance (copies made with m share one mismatch draw), Nx = 1, selft = 0
* (nW a unit, and self-heating stalls the solver at zero current when cold).

* ---- four units ----
.subckt npn_array_u4 C B E S
XQa C B E S npn13G2 Nx=1 selft=0
XQb C B E S npn13G2 Nx=1 selft=0
XQc C B E S npn13G2 Nx=1 selft=0
XQd C B E S npn13G2 Nx=1 selft=0
.ends npn_array_u4

* ---- K1 = 36 units ----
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

* ---- Q1: K1 units, diode-connected at X ----
XQ1 X X VSS VSS npn_array_k1

* ---- Q2: 8 K1 units, diode-connected at YB ----
XQ2a YB YB VSS VSS npn_array_k1
XQ2b YB YB VSS VSS npn_array_k1
XQ2c YB YB VSS VSS npn_array_k1
XQ2d YB YB VSS VSS npn_array_k1
XQ2e YB YB VSS VSS npn_array_k1
XQ2f YB YB VSS VSS npn_array_k1
XQ2g YB YB VSS VSS npn_array_k1
XQ2h YB YB VSS VSS npn_array_k1

* ---- leakage balance ----
* units with C = B = E = X, whose collector-substrate leakage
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
