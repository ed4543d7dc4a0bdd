Study: collector-substrate leakage of one npn13G2 unit at 125 C
* ==============================================================================
* npn_leak.sp -- npn13G2 collector-substrate leakage at 125 C
* ==============================================================================
* One unit with C = B = E held at 0.33 V (X at 125 C) and its substrate at 0 V:
* the current into the substrate terminal is what each balance unit, and each
* Q2 unit, leaks from its node (design review DR2). Printed in pA per unit.
Vx X 0 0.33
Vs S 0 0
XQ X X X S npn13G2 Nx=1 selft=0
.control
op
let leak_pa = i(vs)*1e12
echo "leak_pa = $&leak_pa"
.endc
.end
