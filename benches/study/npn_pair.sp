Study: sigma(dVBE) of one npn13G2 unit pair at the core's current density
* ==============================================================================
* npn_pair.sp -- sigma of one npn13G2 pair's delta-VBE
* ==============================================================================
* Two separate npn13G2 units (Nx = 1, selft = 0), each diode-connected and fed
* 4.5 nA: the current per unit of Q1 and Q2 at tt, 27 C (I_Q = 8*V_T*ln8/R1 / 8
* = 0.16 uA over K1 = 36 units). Run with fixed-seed mismatch samples; the
* spread of dvbe is sigma(dVBE) of one pair.
Ia 0 A 4.5n
Ib 0 B 4.5n
XQa A A 0 0 npn13G2 Nx=1 selft=0
XQb B B 0 0 npn13G2 Nx=1 selft=0
.control
op
let dvbe_mv = (v(a)-v(b))*1000
echo "dvbe_mv = $&dvbe_mv"
let vbe_mv = v(a)*1000
echo "vbe_mv = $&vbe_mv"
.endc
.end
