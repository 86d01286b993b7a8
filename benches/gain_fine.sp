* gain_fine: OCOVA differential gain against vctrl, 0 to 3.3 V in 1 mV steps, at freq (default 1 MHz)
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=0
.param freq=1meg
.csparam fgain={freq}
VIN    vin 0 dc 0 ac 1
.control
set num_threads=1
echo "vctrl gain_db phase_deg" > gain_fine_law.txt
* LAW AT FREQ, 3301 POINTS
echo "fine gain law at $&fgain Hz"
set npt_s = 0
let k = 0
while k < 3301
  let vc = k/1000
  alter vctl dc = $&vc
  ac lin 1 $&fgain $&fgain
  let gdb = db(v(outp)-v(outn))
  let gph = 180/pi*cph(v(outp)-v(outn))
  echo "$&vc $&gdb $&gph" >> gain_fine_law.txt
  if k = 0
    set gmin_s = $&gdb
  end
  if k = 3300
    set gmax_s = $&gdb
  end
  let npt = $npt_s + 1
  set npt_s = $&npt
  let k = k + 1
  destroy all
end
* R7: SIGN AT 1 MHZ, MAXIMUM GAIN
alter vctl dc = 3.3
ac lin 1 1meg 1meg
let gmax_ph = 180/pi*cph(v(outp)-v(outn))
* FIGURES: BOTH ENDS, RIGHT SIGN
if $npt_s = 3301
  let gmax_db = $gmax_s
  let gmin_db = $gmin_s
  if abs(gmax_ph) < 30
    let grange_db = gmax_db - gmin_db
    echo "gain_max_db = $&gmax_db"
    echo "gain_min_db = $&gmin_db"
    echo "gain_range_db = $&grange_db"
  else
    echo "R7: phase of outp - outn at 1 MHz, maximum gain, is $&gmax_ph deg: sign inverted, no figure"
  end
else
  echo "gain_fine: only $npt_s of 3301 points simulated: no figure"
end
quit
.endc
.end
