* ac: OCOVA -3 dB bandwidth at maximum gain (vctrl = 3.3 V) into 1 pF differential
* Figure: bw_mhz. Design review R4: the TIA loop gain T0 is printed by the loop bench.
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=3.3
VIN    vin 0 dc 0 ac 1
.control
set num_threads=1
ac dec 40 10k 1g
let gdb = db(v(outp)-v(outn))
meas ac g1m find gdb at=1meg
let glim = g1m - 3
meas ac f3db when gdb=glim fall=1
let bw_mhz = f3db/1e6
echo "gain at 1 MHz: $&g1m dB"
echo "bw_mhz = $&bw_mhz"
quit
.endc
.end
