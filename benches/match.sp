* match: OCOVA channel match of vga2, |gain A - gain B| at 1 MHz at maximum gain and over a short law inside the linear span
.include ../spice/tia.spice
.include ../spice/vga2.spice
* no shared supply resistance here (1 uohm)
.param rsup=1e-6
.include fixture2.inc
.param vctrl=3.3
VIN    vin 0 dc 0 ac 1
VIN2   vin2 0 dc 0 ac 0
.control
set num_threads=1
* the short law: vctrl 0.8 to 2.2 V lies inside the linear span at every corner and sample of
* the gain bench (-18 to +21 dB at tt); 3.3 V is maximum gain. Each channel is driven alone.
set dmax_s = 0
set dspan_s = 0
set npt_s = 0
foreach vc 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2 3.3
  alter vctl dc = $vc
  alter vin ac = 1
  alter vin2 ac = 0
  ac lin 1 1meg 1meg
  let ga = db(v(outp)-v(outn))
  set ga_s = $&ga
  destroy all
  alter vin ac = 0
  alter vin2 ac = 1
  ac lin 1 1meg 1meg
  let gb = db(v(outp2)-v(outn2))
  let ga = $ga_s
  let dg = abs(ga - gb)
  echo "vctrl $vc V: gain A $&ga dB, B $&gb dB, |A - B| $&dg dB"
  if $vc = 3.3
    set dmax_s = $&dg
  else
    if dg > $dspan_s
      set dspan_s = $&dg
    end
  end
  let npt = $npt_s + 1 + 0*dg
  set npt_s = $&npt
  destroy all
end
if $npt_s = 9
  let match_max_db = $dmax_s
  let match_span_db = $dspan_s
  echo "match_max_db = $&match_max_db"
  echo "match_span_db = $&match_span_db"
else
  echo "match: only $npt_s of 9 points simulated: no figure"
end
quit
.endc
.end
