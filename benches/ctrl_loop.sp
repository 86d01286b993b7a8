* ctrl_loop: OCOVA control conditioner buffers B1 and B2, loop gain and phase margin
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=0
VIN    vin 0 dc 0
.control
set num_threads=1
* RUNNING MINIMA AND COUNTS
set pm1_s = 360
set pm2_s = 360
set n1_s = 0
set n2_s = 0
foreach vc 0 1.1 2.2 2.75 3.0 3.3
  alter vctl dc = $vc
  * B1: VS BUFFER, BROKEN AT ITS FEEDBACK GATE
  alter @v.xdut.xctl.vb1f[acmag] = 1
  ac dec 20 1k 1g
  let tl = -v(xdut.xctl.vsb)/v(xdut.xctl.vsbf)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  let t0 = tmag[0]
  let fc = -1
  let phc = -999
  meas ac fc when tmag=1 fall=last
  meas ac phc find tph at=fc
  if fc > 0
    let pm = 180 + phc
    let fc_mhz = fc/1e6
    echo "B1, vctrl $vc V: T0 $&t0, crossover $&fc_mhz MHz, phase margin $&pm deg"
    let n1 = $n1_s + 1
    set n1_s = $&n1
    if pm < $pm1_s
      set pm1_s = $&pm
    end
  else
    echo "B1, vctrl $vc V: T0 $&t0, crossover not found"
  end
  alter @v.xdut.xctl.vb1f[acmag] = 0
  destroy all
  * B2: START BUFFER
  alter @v.xdut.xctl.vb2f[acmag] = 1
  ac dec 20 1k 1g
  let tl = -v(xdut.xctl.prb)/v(xdut.xctl.prbf)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  let t0 = tmag[0]
  let fc = -1
  let phc = -999
  meas ac fc when tmag=1 fall=last
  meas ac phc find tph at=fc
  if fc > 0
    let pm = 180 + phc
    let fc_mhz = fc/1e6
    echo "B2, vctrl $vc V: T0 $&t0, crossover $&fc_mhz MHz, phase margin $&pm deg"
    let n2 = $n2_s + 1
    set n2_s = $&n2
    if pm < $pm2_s
      set pm2_s = $&pm
    end
  else
    echo "B2, vctrl $vc V: T0 $&t0, crossover not found"
  end
  alter @v.xdut.xctl.vb2f[acmag] = 0
  destroy all
end
* FIGURES ONLY WHEN EVERY SETTING WAS MEASURED
if $n1_s = 6
  let pm_b1_deg = $pm1_s
  echo "pm_b1_deg = $&pm_b1_deg"
else
  echo "B1: only $n1_s of 6 settings measured: no figure"
end
if $n2_s = 6
  let pm_b2_deg = $pm2_s
  echo "pm_b2_deg = $&pm_b2_deg"
else
  echo "B2: only $n2_s of 6 settings measured: no figure"
end
quit
.endc
.end
