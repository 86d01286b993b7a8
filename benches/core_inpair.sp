* core_inpair: inpair's degeneration conductance between sa and sb at full drive
* Figure: g_deg_ms at vn = vdd, vp = 0.3 V, sa and sb at 1.5 V +- 5 mV. M1 is off (gates
* at vdd), so only MN and MP conduct between the sources. Printed beside it, not bound:
* MP alone (vn = 0) and MN alone (vp = vdd).
VDD    vdd 0 {vdd}
VN     vn 0 {vdd}
VP     vp 0 0.3
VINP   inp 0 {vdd}
VINN   inn 0 {vdd}
VXA    xa 0 0.85
VXB    xb 0 0.85
VSA    sa 0 1.505
VSB    sb 0 1.495
XDUT   inp inn sa sb xa xb vn vp vdd 0 inpair
.control
set num_threads=1
* the common-mode leak cancels in the difference of the two source currents
op
let gd = (i(vsb) - i(vsa))/(2*0.01)*1e3
let vddv = v(vdd)
set gd_s = $&gd
set vdd_s = $&vddv
* MP alone
alter vn dc = 0
op
let gp = (i(vsb) - i(vsa))/(2*0.01)*1e3
set gp_s = $&gp
* MN alone
alter vn dc = $vdd_s
alter vp dc = $vdd_s
op
let gn = (i(vsb) - i(vsa))/(2*0.01)*1e3
set gn_s = $&gn
echo "MP alone: $gp_s mS, MN alone: $gn_s mS (vdd $vdd_s V)"
echo "g_deg_ms = $gd_s"
quit
.endc
.end
