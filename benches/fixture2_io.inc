* OCOVA two-channel bench fixture without the control source: the one-channel fixture (supply,
* bias, channel A's inputs and load, pd) with channel B's inputs from vin2 through the same
* 200 ohm a side at 0.8 V common mode, its own 1 pF load, and vga2. vga2's vdd and vss meet the
* bench's through rsup each (a .param of the deck): the supply and ground resistance that both
* channels share (bond wire, pad and on-chip rail), for the crosstalk bench
.include fixture_io.inc
* CHANNEL B INPUTS AND LOAD
EINP2  inp2_s cm vin2 0 0.5
EINN2  inn2_s cm vin2 0 -0.5
RSRCP2 inp2_s inp2 200 noisy=0
RSRCN2 inn2_s inn2 200 noisy=0
CLOAD2 outp2 outn2 1p
RSUP   vdd vddc {rsup}
RGND   vssc 0 {rsup}
XDUT   inp inn outp outn inp2 inn2 outp2 outn2 vctrl ibias vddc vssc pd vga2
