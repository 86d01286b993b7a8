* tia: OCOVA transimpedance stages (level above tiamirror)
.subckt tia xa xb ya yb vcmfb vbp vbpc vdd vss
XMIR   xma ya xmb yb vss tiamirror
* probes: I3a, I3b into the M3 diodes (0 V, R16)
VI3A   xa xma 0
VI3B   xb xmb 0
* Rf: 29 kohm of rsil (7 ohm/sq: W = 0.5 um, L = 2071 um, folded); Z_T ~ 24 kohm with alpha = 8.
* Its distributed capacitance (~0.2 pF) goes to the substrate node vss.
XRFA   ya fa vss rsil w=0.5u l=2071u
XRFB   yb fb vss rsil w=0.5u l=2071u
* Cf: 80 fF of MIM (7.3 x 7.3 um) across each Rf; its zero Rf*Cf (~69 MHz) sits on the x pole
* and gives the common-mode TIA loop its phase margin (R5).
XCFA   ya fa cap_cmim w=7.3u l=7.3u
XCFB   yb fb cap_cmim w=7.3u l=7.3u
* loop probes (0 V, 0 A; the loop bench sets their AC values for Tian's double injection):
* the feedback wire from Rf || Cf (return side f) into x (forward side) is the TIA loop's
* only path, so it is broken there. They carry no DC and change nothing else.
VPA    xa fa dc 0 ac 0
VPB    xb fb dc 0 ac 0
IPA    vss fa dc 0 ac 0
IPB    vss fb dc 0 ac 0
* fixed loads: 6.3 bias units (W = 50.4 um) = 60 uA each, cascoded for R_oy >> Rf (loop gain
* T close to alpha); Vov ~ 0.35 V keeps their noise current small.
XMLA   la vbp  vdd vdd sg13_hv_pmos w=50.4u l=2u ng=2
XMLAC  ya vbpc la  vdd sg13_hv_pmos w=50.4u l=1u ng=2
XMLB   lb vbp  vdd vdd sg13_hv_pmos w=50.4u l=2u ng=2
XMLBC  yb vbpc lb  vdd sg13_hv_pmos w=50.4u l=1u ng=2
* bleeds: 82.5 uA each, W/L = 15 at L = 4 um (240 um^2 of gate, more than the input pair's
* 160, for flicker: R11); W/L = 15 rather than 10 lowers vcmfb by ~80 mV, into the DDA's range
* at ff_hot. 2 kohm of rsil source degeneration halves their noise current and the gain from
* vcmfb into x (the CMFB loop gain), at 0.17 V of the 0.69 V at x.
XMBA   xa vcmfb ba vss sg13_hv_nmos w=60u l=4u ng=3
XMBB   xb vcmfb bb vss sg13_hv_nmos w=60u l=4u ng=3
XRBA   ba vss vss rsil w=1u l=285u
XRBB   bb vss vss rsil w=1u l=285u
.ends tia
