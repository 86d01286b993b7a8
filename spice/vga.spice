* vga: OCOVA top level, one channel: the specification's ports, then pd (vdd: power-down)
.subckt vga inp inn outp outn vctrl ibias vdd vss pd
XBIAS  ibias vbp vbpc pd vdd vss bias
XTAIL  sa sb vbp vbpc vdd vss tailmirror
XIN    inp inn sa sb xia xib vn vp vdd vss inpair
* probes: M1a, M1b drain currents into x (0 V, R16)
VI1A   xia xa 0
VI1B   xib xb 0
XTIA   xa xb outp outn vcmfb vbp vbpc vdd vss tia
XCM    outp outn vcmfb vbp vbpc pd vdd vss cmfb
XCTL   vctrl inp inn vn vp vbp vbpc pd vdd vss ctrl
.ends vga
