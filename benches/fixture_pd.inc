* OCOVA two-channel fixture with the ramp DAC on the control pin (power and power-down
* benches): fixture2_io.inc (supply, bias, both channels' inputs and loads, vga2), the logic
* supply vddl, vref 2.7 V through 100 ohm, the ten code bits and pd as 1.2 V logic outputs
* (200 ohm) through level shifters, and rampdac driving vctrl. The deck sets the code's bits
* (VA0 to VA9, 0 or vddl; the coarse field d9..d5 in Gray code) and pd (VAPD).
.include fixture2_io.inc
VDDL   vddl 0 {vddl}
VREFS  vref_s 0 2.7
RREF   vref_s vref 100
VA0    a0_src 0 0
VA1    a1_src 0 0
VA2    a2_src 0 0
VA3    a3_src 0 0
VA4    a4_src 0 0
VA5    a5_src 0 0
VA6    a6_src 0 0
VA7    a7_src 0 0
VA8    a8_src 0 0
VA9    a9_src 0 0
VAPD   apd_src 0 0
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
RAPD   apd_src apd 200
XLS0   a0 d0 vddl vddc vssc lshift
XLS1   a1 d1 vddl vddc vssc lshift
XLS2   a2 d2 vddl vddc vssc lshift
XLS3   a3 d3 vddl vddc vssc lshift
XLS4   a4 d4 vddl vddc vssc lshift
XLS5   a5 d5 vddl vddc vssc lshift
XLS6   a6 d6 vddl vddc vssc lshift
XLS7   a7 d7 vddl vddc vssc lshift
XLS8   a8 d8 vddl vddc vssc lshift
XLS9   a9 d9 vddl vddc vssc lshift
XLSPD  apd pd vddl vddc vssc lshift
XDAC   d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vctrl pd vddc vssc rampdac
