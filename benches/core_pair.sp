Wetgap core_pair -- op1_pair's input offset at 0.5 uA a side
* ==============================================================================
* core_pair.sp -- op1_pair's input offset alone
* ==============================================================================
* op1_pair alone: a 1 uA tail from VDD into S; both drains held at vdd/4 (the diode
* loads' level, 0.3 V at 1.2 V) through ammeters VDA, VDB; GB at vdd/5 (a tap's
* level) and GA = GB + VOFF. VOFF is swept over +-20 mV and the offset is where the
* drain currents cross (interpolated between 0.1 mV steps), printed as its size in
* uV; an offset outside the sweep fails the measure and so the run. A bench
* amplifier closing the loop on GA found GA at 1 kV at ss_cold (side A carrying the
* whole tail), so the offset is searched, not servoed.
VDD VDD 0 {vdd}
IT VDD S 1u
EDL DL 0 VDD 0 0.25
VDA DA DL 0
VDB DB DL 0
EGB GB 0 VDD 0 0.2
VOFF GA GB 0
XDUT DA DB GA GB S op1_pair
.control
dc voff -20m 20m 0.1m
let idiff = i(vda) - i(vdb)
meas dc offset_v when idiff=0
let offset_uv = abs(offset_v) * 1e6
echo "offset_uv = $&offset_uv"
.endc
.end
