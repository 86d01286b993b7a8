* chain: OCOVA TGC chain: ramp logic (RTL in Icarus through d_cosim), eleven level shifters (code and pd), rampdac and vga2 as transistors, 5 MHz tone on both channels
.include ../spice/tia.spice
.include ../spice/vga2.spice
* no shared supply resistance here (1 uohm)
.param rsup=1e-6
.include fixture2_io.inc
.param vddl=1.2
VIN    vin 0 dc 0 sin(0 5m 5meg)
* channel B carries the same tone, so that both channels work on one vn, vp (design review R23)
VIN2   vin2 0 dc 0 sin(0 5m 5meg)

* LOGIC SUPPLY AND REFERENCE
VDDL   vddl 0 {vddl}
* vref 2.7 V from a buffered reference: 100 ohm of source impedance
VREFS  vref_s 0 2.7
RREF   vref_s vref 100

* RAMP LOGIC: the RTL (compiled into this run's folder by the control block) under d_cosim.
* d_cosim takes the module's inputs, then its outputs, in port order, each vector MSB first.
.model ramp_rtl d_cosim simulation="ivlng" sim_args=["tgc_ramp.vvp"]
ARAMP  [dclk drst dfire dwen da3 da2 da1 da0 dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6
+       dd5 dd4 dd3 dd2 dd1 dd0]
+      [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dramp dpd] ramp_rtl

* CLOCK: 20 MHz at vddl, rising edges (vddl/2) at 10 ns + k 50 ns. An analog clock: a
* digital oscillator straight into d_cosim stopped the run with "time reversal in Icarus Shim
* VPI" when ngspice rejected a time point after a clock edge (Design failures). It drives
* only the bridge into the logic, so its edges take 2 ns: with 0.3 ns edges the solver spent
* about 20 time points a clock on them, the idle run's largest cost
VCLK   clk 0 pulse(0 {vddl} 9n 2n 2n 23n 50n)
* WRITE PORT, FIRE AND RESET: the stimulus (benches/chain.vec, made by ocova/chain.py) as
* real edges at vddl (0.3 ns, 500 ohm of drive, like a standard cell), read back by bridges;
* an unknown bit (before the logic has run, at the operating point) drives 0 V, not vddl/2,
* so the level shifters start from a settled state
.model stim d_source input_file="$ROOT/benches/chain.vec"
ASTIM  [srst sfire swen sa3 sa2 sa1 sa0 sd15 sd14 sd13 sd12 sd11 sd10 sd9 sd8 sd7 sd6 sd5
+       sd4 sd3 sd2 sd1 sd0] stim
.model to_vddl dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=0.3n t_fall=0.3n
.model from_vddl adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=10p fall_delay=10p
AWD    [srst sfire swen sa3 sa2 sa1 sa0 sd15 sd14 sd13 sd12 sd11 sd10 sd9 sd8 sd7 sd6 sd5
+       sd4 sd3 sd2 sd1 sd0]
+      [wrst_d wfire_d wwen_d wa3_d wa2_d wa1_d wa0_d wd15_d wd14_d wd13_d wd12_d wd11_d
+       wd10_d wd9_d wd8_d wd7_d wd6_d wd5_d wd4_d wd3_d wd2_d wd1_d wd0_d] to_vddl
RWRST  wrst_d  wrst  500
RWFIRE wfire_d wfire 500
RWWEN  wwen_d  wwen  500
RWA3   wa3_d wa3 500
RWA2   wa2_d wa2 500
RWA1   wa1_d wa1 500
RWA0   wa0_d wa0 500
RWD15  wd15_d wd15 500
RWD14  wd14_d wd14 500
RWD13  wd13_d wd13 500
RWD12  wd12_d wd12 500
RWD11  wd11_d wd11 500
RWD10  wd10_d wd10 500
RWD9   wd9_d wd9 500
RWD8   wd8_d wd8 500
RWD7   wd7_d wd7 500
RWD6   wd6_d wd6 500
RWD5   wd5_d wd5 500
RWD4   wd4_d wd4 500
RWD3   wd3_d wd3 500
RWD2   wd2_d wd2 500
RWD1   wd1_d wd1 500
RWD0   wd0_d wd0 500
AWA    [clk wrst wfire wwen wa3 wa2 wa1 wa0 wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6
+       wd5 wd4 wd3 wd2 wd1 wd0]
+      [dclk drst dfire dwen da3 da2 da1 da0 dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6
+       dd5 dd4 dd3 dd2 dd1 dd0] from_vddl

* CODE AND PD: the logic's outputs as a standard cell drives them (0.3 ns edges, 500 ohm) into
* the eleven level shifters; ramping is only observed
ACODE  [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dramp dpd]
+      [c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d ramping pdl_d] to_vddl
RC9    c9_d c9 500
RC8    c8_d c8 500
RC7    c7_d c7 500
RC6    c6_d c6 500
RC5    c5_d c5 500
RC4    c4_d c4 500
RC3    c3_d c3 500
RC2    c2_d c2 500
RC1    c1_d c1 500
RC0    c0_d c0 500
RRAMP  ramping 0 1meg
RPDL   pdl_d pdl 500
XLS9   c9 y9 vddl vdd 0 lshift
XLS8   c8 y8 vddl vdd 0 lshift
XLS7   c7 y7 vddl vdd 0 lshift
XLS6   c6 y6 vddl vdd 0 lshift
XLS5   c5 y5 vddl vdd 0 lshift
XLS4   c4 y4 vddl vdd 0 lshift
XLS3   c3 y3 vddl vdd 0 lshift
XLS2   c2 y2 vddl vdd 0 lshift
XLS1   c1 y1 vddl vdd 0 lshift
XLS0   c0 y0 vddl vdd 0 lshift
* pd: the logic's power-down output to vdd level, into vga2 and rampdac
XLSPD  pdl pd vddl vdd 0 lshift

* DAC INTO THE CONTROL PIN OF VGA2 (fixture2_io.inc)
XDAC   y9 y8 y7 y6 y5 y4 y3 y2 y1 y0 vref vctrl pd vdd 0 rampdac

* OPERATING POINT: gmin 1e-15 S. At ff_hot, with the DAC's 0.5 Mohm fine string on vctrl and
* ctrl's nanoampere branches at code 0, gmin stepping and source stepping failed at the
* default 1e-12 S and the transient operating point that ngspice fell back on left the logic
* idle for the whole run (no fire; a CI run of this bench, 2026-12-24); at 1e-15 S the
* operating point converges directly
.option gmin=1e-15
.control
set num_threads=1
shell iverilog -g2012 -o tgc_ramp.vvp $ROOT/rtl/tgc_ramp.sv
* 11.46 us: reset, writes, code 0, fire, ramp, hold at 1023, return, second fire
tran 2n 11.46u 0 10n
let vod = v(outp) - v(outn)
let vod2 = v(outp2) - v(outn2)
let vin_d = v(vin)
let vramp = v(ramping)
let vctl = v(vctrl)
let vpd = v(pd)
let cb0 = v(y0)
let cb1 = v(y1)
let cb2 = v(y2)
let cb3 = v(y3)
let cb4 = v(y4)
let cb5 = v(y5)
let cb6 = v(y6)
let cb7 = v(y7)
let cb8 = v(y8)
let cb9 = v(y9)
set wr_singlescale
set wr_vecnames
wrdata chain_wave.txt vod vod2 vin_d vramp vctl vpd cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9
quit
.endc
.end
