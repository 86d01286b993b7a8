* model tia: transimpedance Z_T of the TIA level with tiamirror, cmfb and the pair's drains as load
.include ../../spice/tia.spice
* SUPPLY AND BIAS (the architecture, Bench fixture)
VDD    vdd 0 {vdd}
IBIAS  0 ibias 10u
RBIAS  ibias 0 1meg
CBIAS  ibias 0 1p
XB     ibias vbp vbpc 0 vdd 0 bias
XT     sa sb vbp vbpc vdd 0 tailmirror
* PAIR: gates at the input common mode, MN and MP off; its drains load x
VCM    cm 0 0.8
VN     vn 0 0
VP     vp 0 {vdd}
XP     cm cm sa sb xa xb vn vp vdd 0 inpair
* TIA, CMFB AND THE FIXTURE'S LOAD
XTIA   xa xb ya yb vcmfb vbp vbpc vdd 0 tia
XCM    ya yb vcmfb vbp vbpc 0 vdd 0 cmfb
CLOAD  ya yb 1p
* 1 A differential: into xa, out of xb
IZA    0 xa dc 0 ac 1
IZB    0 xb dc 0 ac 1 180
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
op
let vx_v = (v(xa) + v(xb))/2
let vy_v = (v(ya) + v(yb))/2
echo "vx_v vy_v" > tia_op.txt
echo "$&vx_v $&vy_v" >> tia_op.txt
ac dec 20 100k 200meg
* Z_T per unit current drawn out of xa (the pair's signal current for a positive input)
let zt = -(v(ya) - v(yb))/2
let zt_re = real(zt)
let zt_im = imag(zt)
let f = real(frequency)
wrdata tia_zt.txt zt_re zt_im
quit
.endc
.end
