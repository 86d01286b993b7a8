* gain: OCOVA differential gain against vctrl, 0 to 3.3 V in 50 mV steps, at freq (default 1 MHz)
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=0
.param freq=1meg
.csparam fgain={freq}
VIN    vin 0 dc 0 ac 1
.control
set num_threads=1
echo "vctrl gain_db phase_deg" > gain_law.txt
set npt_s = 0
* LAW AT FREQ
echo "gain law at $&fgain Hz"
foreach vc 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50 1.55 1.60 1.65 1.70 1.75 1.80 1.85 1.90 1.95 2.00 2.05 2.10 2.15 2.20 2.25 2.30 2.35 2.40 2.45 2.50 2.55 2.60 2.65 2.70 2.75 2.80 2.85 2.90 2.95 3.00 3.05 3.10 3.15 3.20 3.25 3.30
  alter vctl dc = $vc
  ac lin 1 $&fgain $&fgain
  let gdb = db(v(outp)-v(outn))
  let gph = 180/pi*cph(v(outp)-v(outn))
  echo "$vc $&gdb $&gph" >> gain_law.txt
  let npt = $npt_s + 1
  set npt_s = $&npt
  if $vc = 0
    set gmin_s = $&gdb
  end
  if $vc = 2.60
    set g26_s = $&gdb
  end
  if $vc = 3.30
    set gmax_s = $&gdb
  end
  destroy all
end
* R7: SIGN AT 1 MHZ, MAXIMUM GAIN
alter vctl dc = 3.3
ac lin 1 1meg 1meg
let gmax_ph = 180/pi*cph(v(outp)-v(outn))
* FIGURES: BOTH ENDS, RIGHT SIGN
if $npt_s = 67
  let gmax_db = $gmax_s
  let gmin_db = $gmin_s
  if abs(gmax_ph) < 30
    let grange_db = gmax_db - gmin_db
    echo "gain_max_db = $&gmax_db"
    echo "gain_min_db = $&gmin_db"
    echo "gain_range_db = $&grange_db"
    echo "gain_2v6_db = $g26_s"
  else
    echo "R7: phase of outp - outn at 1 MHz, maximum gain, is $&gmax_ph deg: sign inverted, no figure"
  end
else
  echo "gain: only $npt_s of 67 points simulated: no figure"
end
quit
.endc
.end
