* OCOVA two-channel bench fixture: the one-channel fixture (supply, bias, channel A's inputs
* and load, pd) with channel B's inputs from vin2 through the same 200 ohm a side at 0.8 V
* common mode, its own 1 pF load, the control source, and vga2
.include fixture_io.inc
* CHANNEL B INPUTS AND LOAD
EINP2  inp2_s cm vin2 0 0.5
EINN2  inn2_s cm vin2 0 -0.5
RSRCP2 inp2_s inp2 200 noisy=0
RSRCN2 inn2_s inn2 200 noisy=0
CLOAD2 outp2 outn2 1p
* CONTROL
VCTL   vctl_src 0 {vctrl}
RCTL   vctl_src vctrl 10k
XDUT   inp inn outp outn inp2 inn2 outp2 outn2 vctrl ibias vdd 0 pd vga2
