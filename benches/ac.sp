* ac: OCOVA -3 dB bandwidth at maximum gain (vctrl = 3.3 V) into 1 pF differential
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=3.3
VIN    vin 0 dc 0 ac 1
.control
set num_threads=1
* R4: GM1 AND GM3 FROM THE PROBES, 10 KHZ
* run 1, input drive
ac lin 1 10k 10k
let i1 = real(i(v.xdut.vi1a))
let vg1 = real(v(inp) - v(xdut.sa))
let vd1 = real(v(xdut.xa) - v(xdut.sa))
let gm3_ms = real(i(v.xdut.xtia.vi3a)/v(xdut.xa))*1e3
set p1 = $curplot
* run 2, current into xa alone
alter @vin[acmag] = 0
alter @i.xdut.xtia.ipa[acmag] = 1
ac lin 1 10k 10k
let i2 = real(i(v.xdut.vi1a))
let vg2 = real(v(inp) - v(xdut.sa))
let vd2 = real(v(xdut.xa) - v(xdut.sa))
let i1 = {$p1}.i1
let vg1 = {$p1}.vg1
let vd1 = {$p1}.vd1
let gm3_ms = {$p1}.gm3_ms
* M1a's drain current out of x: i = -gm1*vgs - gds1*vds
let det = vg1*vd2 - vg2*vd1
let gm1_ms = -(i1*vd2 - i2*vd1)/det*1e3
let gds1_us = -(vg1*i2 - vg2*i1)/det*1e6
echo "R4: gm1 = $&gm1_ms mS (M1a, both halves), gds1 = $&gds1_us uS, gm3 = $&gm3_ms mS (M3a diode, gm + gds)"
alter @i.xdut.xtia.ipa[acmag] = 0
alter @vin[acmag] = 1
* BANDWIDTH
ac dec 40 10k 1g
let gdb = db(v(outp)-v(outn))
let g1m = -999
let f3db = -1
meas ac g1m find gdb at=1meg
let glim = g1m - 3
meas ac f3db when gdb=glim fall=1
echo "gain at 1 MHz: $&g1m dB"
if f3db > 0
  let bw_mhz = f3db/1e6
  echo "bw_mhz = $&bw_mhz"
else
  echo "ac: no -3 dB point below 1 GHz: no figure"
end
quit
.endc
.end
