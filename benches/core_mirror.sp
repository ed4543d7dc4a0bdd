Wetgap core_mirror -- sub_mirror's MN6/MN5 and MN7/MN5 current ratios at equal drains
* ==============================================================================
* core_mirror.sp -- sub_mirror's current ratios alone
* ==============================================================================
* sub_mirror alone: MN5 sinks 1.4 uA (the middle of its 1.1-1.65 uA) at W; a bench
* amplifier (BSG, clipped to 0..VDD) sets the common gate SG so that W sits at DR,
* and X and Y are held at DR through ammeters, so all three drains are at one
* voltage, vdd/4 (0.3 V at 1.2 V, near X at ff_hot). ratio_x = I(MN6)/I(MN5), 7/8 =
* 0.875 for matched units. Unclipped, the operating point found SG at -3 MV with
* W's drain junction carrying the 1.4 uA.
VDD VDD 0 {vdd}
EDR DR 0 VDD 0 0.25
IW VDD W 1.4u
BSG SG 0 V=min(max(1e4*(v(w)-v(dr)), 0), v(vdd))
VX DR X 0
VY DR Y 0
XDUT W X Y SG 0 sub_mirror
.control
op
let ratio_x = i(vx) / 1.4e-6
let ratio_y = i(vy) / 1.4e-6
let vsg_mv = v(sg) * 1000
echo "ratio_x = $&ratio_x"
echo "ratio_y = $&ratio_y"
echo "vsg_mv = $&vsg_mv"
.endc
.end
