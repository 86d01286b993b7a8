* ctrl_dc: OCOVA control conditioner DC sweep with the replica window edges (design review R1)
.include ../spice/bias.spice
.include ../spice/tailmirror.spice
.include ../spice/inpair.spice
.include ../spice/ctrl.spice
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
ib 0 ibx 10u
rb ibx 0 1meg
cb ibx 0 1p
vsrc ibx ibias 0
xb ibias vbp vbpc 0 vdd 0 bias
xt sa sb vbp vbpc vdd 0 tailmirror
xp inp inn sa sb xa xb vn vp vdd 0 inpair
vxa xa 0 0.85
vxb xb 0 0.85
vcm cm 0 0.8
rip cm inp 200 noisy=0
rin cm inn 200 noisy=0
vx vx 0 0
rx vx vctrl 10k
xc vctrl inp inn vn vp vbp vbpc 0 vddc 0 ctrl
.control
set num_threads=1
set width=300
set height=10000
* SWEEP AND WINDOW MARKERS
dc vx 0 3.3 0.05
let vctrl = v(vx)
let vs_rep = v(xc.vsm)
let vn_on = v(xc.nr)
let vp_on = v(xc.pt)
let vp_start = v(xc.pr)
let vs_buf = v(xc.vsb)
let vp_top = v(xc.prb)
let vs_main = v(sa)
let ictrl_ua = -i(vddc)*1e6
print vctrl v(vn) v(vp) vs_rep vs_buf vn_on vp_on vp_start vp_top vs_main ictrl_ua
let n = length(vctrl) - 1
let vn_lo = v(vn)[0]
let vn_hi = v(vn)[n]
let vp_lo = v(vp)[n]
let vp_hi = v(vp)[0]
let vs_rep0 = vs_rep[0]
let vs_main0 = vs_main[0]
let vn_on0 = vn_on[0]
let vp_on0 = vp_on[0]
let vp_start0 = vp_start[0]
let imax = vecmax(ictrl_ua)
echo "vn_at_0v_v = $&vn_lo"
echo "vn_at_3v3_v = $&vn_hi"
echo "vp_at_0v_v = $&vp_hi"
echo "vp_at_3v3_v = $&vp_lo"
echo "vs_rep_v = $&vs_rep0"
echo "vs_main_v = $&vs_main0"
echo "vn_on_v = $&vn_on0"
echo "vp_on_v = $&vp_on0"
echo "vp_start_v = $&vp_start0"
echo "ictrl_max_ua = $&imax"
.endc
.end
