* model ctrl: vn and vp against vctrl in 1 mV steps, ctrl with the tail mirror and the pair as load
* SUPPLY AND BIAS (the architecture, Bench fixture)
VDD    vdd 0 {vdd}
IBIAS  0 ibias 10u
RBIAS  ibias 0 1meg
CBIAS  ibias 0 1p
XB     ibias vbp vbpc 0 vdd 0 bias
XT     sa sb vbp vbpc vdd 0 tailmirror
* PAIR AS LOAD: vn, vp on MN and MP; drains at the TIA's input level
XP     inp inn sa sb xa xb vn vp vdd 0 inpair
VXA    xa 0 {vx}
VXB    xb 0 {vx}
* INPUTS AND CONTROL, as the fixture feeds them
VCM    cm 0 0.8
RIP    cm inp 200
RIN    cm inn 200
VCTL   vctl_src 0 0
RCTL   vctl_src vctrl 10k
* RUN PARAMETERS: vx (written by ocova.model)
.include params.inc
XC     vctrl inp inn vn vp vbp vbpc 0 vdd 0 ctrl
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vctl 0 3.3 0.001
let vctrl = v(vctl_src)
let vn = v(vn)
let vp = v(vp)
wrdata ctrl_law.txt vctrl vn vp
quit
.endc
.end
