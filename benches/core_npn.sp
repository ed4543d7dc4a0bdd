Wetgap core_npn -- Delta-VBE of npn_array's Q1 against Q2 at the core's current
* ==============================================================================
* core_npn.sp -- npn_array's delta-VBE alone
* ==============================================================================
* npn_array alone: Q1 (K1 = 36 units at X) and Q2 (8*K1 units at YB) each fed 0.175 uA
* from VDD, the core's current a side. dvbe = V(X) - V(YB) is V_T*ln(8) for ideal
* units (53.8 mV at 27 C); dvbe27_mv scales it to 27 C by absolute temperature, so
* one pair of limits serves every corner. The 252 balance units at X leak with Q2's.
VDD VDD 0 {vdd}
IQ1 VDD X 175n
IQ2 VDD YB 175n
XDUT X YB 0 npn_array
* absolute temperature of the run, as a voltage
BTK TK 0 V=temper+273.15
.control
op
let dvbe_mv = (v(x) - v(yb)) * 1000
let dvbe27_mv = dvbe_mv * 300.15 / v(tk)
let temp_k = v(tk)
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe27_mv = $&dvbe27_mv"
echo "temp_k = $&temp_k"
.endc
.end
