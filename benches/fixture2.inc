* OCOVA two-channel bench fixture: fixture2_io.inc (supply, bias, both channels' inputs and
* loads, pd, vga2) with the control pin's source (10 kohm)
.include fixture2_io.inc
* POWER-DOWN: pd at 0 (awake)
VPD    pd 0 0
* CONTROL
VCTL   vctl_src 0 {vctrl}
RCTL   vctl_src vctrl 10k
