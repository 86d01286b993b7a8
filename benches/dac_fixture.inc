* OCOVA ramp DAC bench fixture (the architecture, TGC ramp): supplies, reference, the ten
* level shifters in front of rampdac, and vctrl's load. Each deck adds the ten logic sources
* VA0 to VA9 (a0_src to a9_src, 0 to vddl, 0.3 ns edges).
* SUPPLIES
VDD    vdd  0 {vdd}
VDDL   vddl 0 {vddl}
* the DAC's own vdd through a 0 V probe, so its current is read apart from the shifters'
VIDAC  vdd  vdd_dac 0
* REFERENCE: 2.7 V from a buffered reference, 100 ohm source impedance
VREF   vref_src 0 2.7
RREF   vref_src vref 100
* LOGIC OUTPUTS: a 1.2 V standard cell's output resistance, about 200 ohm, into each shifter
RA0    a0_src a0 200
RA1    a1_src a1 200
RA2    a2_src a2 200
RA3    a3_src a3 200
RA4    a4_src a4 200
RA5    a5_src a5 200
RA6    a6_src a6 200
RA7    a7_src a7 200
RA8    a8_src a8 200
RA9    a9_src a9 200
* LEVEL SHIFTERS: vddl to vdd, one a bit
XLS0   a0 d0 vddl vdd 0 lshift
XLS1   a1 d1 vddl vdd 0 lshift
XLS2   a2 d2 vddl vdd 0 lshift
XLS3   a3 d3 vddl vdd 0 lshift
XLS4   a4 d4 vddl vdd 0 lshift
XLS5   a5 d5 vddl vdd 0 lshift
XLS6   a6 d6 vddl vdd 0 lshift
XLS7   a7 d7 vddl vdd 0 lshift
XLS8   a8 d8 vddl vdd 0 lshift
XLS9   a9 d9 vddl vdd 0 lshift
* power-down off (awake); the pd bench drives it
XDUT   d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vout 0 vdd_dac 0 rampdac
* LOAD: vctrl is a gate-only input of ctrl: the gates of its two control NMOS (w=4u l=1u and
* w=0.5u l=8u), here with channel and body at ground, so that above threshold the whole
* gate-to-channel capacitance loads vout (the largest it can be)
XLC1   0 vout 0 0 sg13_hv_nmos w=4u l=1u
XLC2   0 vout 0 0 sg13_hv_nmos w=0.5u l=8u
