* model deg: the degeneration's large-signal current against the voltage across it, DC, at each control point
* SUPPLY AND BIAS (the architecture, Bench fixture)
VDD    vdd 0 {vdd}
IBIAS  0 ibias 10u
RBIAS  ibias 0 1meg
CBIAS  ibias 0 1p
XB     ibias vbp vbpc 0 vdd 0 bias
XT     ta tb vbp vbpc vdd 0 tailmirror
* tails into the sources through 0 V probes
VTA    ta sa 0
VTB    tb sb 0
* PAIR: gates at the input common mode, drains at the TIA's input level
VCM    cm 0 0.8
RIP    cm inp 200
RIN    cm inn 200
XP     inp inn sa sb xa xb vn vp vdd 0 inpair
VXA    xa 0 {vx}
VXB    xb 0 {vx}
* SOURCES: sa = vs + vd/2, sb = vs - vd/2 about the pair's own source level, each through a 0 V probe
VSC    sc 0 {vs}
VD     vd 0 0
ESA    sfa sc vd 0 0.5
ESB    sfb sc vd 0 -0.5
VMA    sfa sa 0
VMB    sfb sb 0
* RUN PARAMETERS: vx (params.inc); vs, vdmax, vdstep, npts, and vn, vp against the point index vk
* (B sources, a table of ctrl's law at the control points) (deg_points.inc; both written by ocova.model)
VK     vk 0 0
.include params.inc
.include deg_points.inc
.csparam vdmaxc={vdmax}
.csparam vdstepc={vdstep}
.csparam nlastc={npts-1}
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
* vd swept inside, the control point outside
dc vd -$&vdmaxc $&vdmaxc $&vdstepc vk 0 $&nlastc 1
let k = v(vk)
let vdeg = v(sa) - v(sb)
* current into the pair's source ports beyond what leaves its drains: the degeneration's (and
* its leakage), side a and side b
let ia = i(vma) + i(vta) - i(vxa)
let ib = i(vmb) + i(vtb) - i(vxb)
let vng = v(vn)
let vpg = v(vp)
wrdata deg_iv.txt k vdeg ia ib vng vpg
quit
.endc
.end
