* vga2: OCOVA two channels, A and B, on one bias chain and one ctrl (design review R22)
* Channel A keeps the one-channel names (sa, xa, outp, ...) and carries ctrl's replica on its
* inputs; channel B's nodes end in 2. vn and vp drive both channels' MN and MP gates. Each
* channel's tails and loads take vdd through a 0 V probe (VTA, VLA, VTB, VLB), so a bench reads
* their currents apart.
.subckt vga2 inp inn outp outn inp2 inn2 outp2 outn2 vctrl ibias vdd vss pd
XBIAS  ibias vbp vbpc pd vdd vss bias
XCTL   vctrl inp inn vn vp vbp vbpc pd vdd vss ctrl
* CHANNEL A
VTA    vdd vdd_ta 0
VLA    vdd vdd_la 0
XTAIL  sa sb vbp vbpc vdd_ta vss tailmirror
XIN    inp inn sa sb xia xib vn vp vdd vss inpair
VI1A   xia xa 0
VI1B   xib xb 0
XTIA   xa xb outp outn vcmfb vbp vbpc vdd_la vss tia
XCM    outp outn vcmfb vbp vbpc pd vdd vss cmfb
* CHANNEL B
VTB    vdd vdd_tb 0
VLB    vdd vdd_lb 0
XTAIL2 sa2 sb2 vbp vbpc vdd_tb vss tailmirror
XIN2   inp2 inn2 sa2 sb2 xia2 xib2 vn vp vdd vss inpair
VI1A2  xia2 xa2 0
VI1B2  xib2 xb2 0
XTIA2  xa2 xb2 outp2 outn2 vcmfb2 vbp vbpc vdd_lb vss tia
XCM2   outp2 outn2 vcmfb2 vbp vbpc pd vdd vss cmfb
.ends vga2
