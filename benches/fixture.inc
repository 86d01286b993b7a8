* OCOVA bench fixture (the architecture, Bench fixture)
.include fixture_io.inc
* POWER-DOWN: pd at 0 (awake)
VPD    pd 0 0
* CONTROL
VCTL   vctl_src 0 {vctrl}
RCTL   vctl_src vctrl 10k
XDUT   inp inn outp outn vctrl ibias vdd 0 pd vga
