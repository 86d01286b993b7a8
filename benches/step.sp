* step: OCOVA vctrl step response, 0 -> 3.3 V and back through the fixture's 10 kohm, 5 MHz tone
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=0
VIN    vin 0 dc 0 sin(0 4m 5meg)
.control
set num_threads=1
* STEPS: UP AT 1 US, DOWN AT 9 US, 10 NS EDGES
alter @vctl[pwl] = [ 0 0 1u 0 1.01u 3.3 9u 3.3 9.01u 0 ]
set tstp_s = ( 1u 9u )
set tnxt_s = ( 9u 17u )
set name_s = ( up down )

* TONE OFF: DC EXCURSIONS, VN AND VP
alter @vin[sin] = [ 0 0 5meg ]
tran 5n 17u 0 5n
let voc = (v(outp)+v(outn))/2
let vod = v(outp)-v(outn)
let vnn = v(xdut.vn)
let vpp = v(xdut.vp)
let vsb = v(xdut.xctl.vsb)
let prb = v(xdut.xctl.prb)
set ncm_s = 0
set cm_s = 0
set dm_s = 0
set k = 1
foreach ts $tstp_s
  set tn = $tnxt_s[$k]
  set nm = $name_s[$k]
  let inw = (time gt $ts) * (time lt $tn)
  let fw = (time gt $tn - 0.5u) * (time lt $tn)
  let pw = (time gt $ts - 0.5u) * (time lt $ts)
  let cm0 = mean(voc*pw)/mean(pw)
  let dm0 = mean(vod*pw)/mean(pw)
  let dcm = vecmax(abs(voc - cm0)*inw)*1e3
  let ddm = vecmax(abs(vod - dm0)*inw)*1e3
  echo "step $nm: output common mode from $&cm0 V, largest excursion $&dcm mV; differential DC from $&dm0 V, largest excursion $&ddm mV"
  if dcm > $cm_s
    set cm_s = $&dcm
  end
  if ddm > $dm_s
    set dm_s = $&ddm
  end
  foreach nd vnn vpp
    let fin = mean({$nd}*fw)/mean(fw)
    let ini = mean({$nd}*pw)/mean(pw)
    let outb = (abs({$nd} - fin) gt 2m) * inw
    let tl = (vecmax(outb*time) - $ts)*1e6
    echo "step $nm: $nd from $&ini V to $&fin V, within 2 mV of final after $&tl us"
  end
  foreach nd vsb prb
    let ini = mean({$nd}*pw)/mean(pw)
    let dx = vecmax(abs({$nd} - ini)*inw)*1e3
    echo "step $nm: ctrl $nd at $&ini V, largest excursion $&dx mV"
  end
  let ncm = $ncm_s + 1
  set ncm_s = $&ncm
  let k = $k + 1
  set k = $&k
end
* ONE-PERIOD MEANS: WHAT REACHES THE ECHO BAND
linearize voc vod
let nw = 40
let n = length(time)
let cmc = avg(voc)*(vector(n)+1)
let dmc = avg(vod)*(vector(n)+1)
let cm1 = (cmc[nw,n-1] - cmc[0,n-1-nw])/nw
let dm1 = (dmc[nw,n-1] - dmc[0,n-1-nw])/nw
let tc = time[nw,n-1] - 97.5n
set k = 1
foreach ts $tstp_s
  set tn = $tnxt_s[$k]
  set nm = $name_s[$k]
  let inc = (tc gt $ts) * (tc lt $tn)
  let pc = (tc gt $ts - 0.5u) * (tc lt $ts - 0.1u)
  let cm0 = mean(cm1*pc)/mean(pc)
  let dm0 = mean(dm1*pc)/mean(pc)
  let dcm1 = vecmax(abs(cm1 - cm0)*inc)*1e3
  let ddm1 = vecmax(abs(dm1 - dm0)*inc)*1e3
  echo "step $nm: one-period means (5 MHz), largest excursion: common mode $&dcm1 mV, differential $&ddm1 mV"
  let k = $k + 1
  set k = $&k
end
destroy all

* TONE ON: ENVELOPE, SLIDING ONE-PERIOD DEMODULATION
alter @vin[sin] = [ 0 4m 5meg ]
tran 2n 17u 0 2n
let vod = v(outp)-v(outn)
linearize vod
* 100 samples of 2 ns: one period
let nw = 100
let n = length(time)
let ph = 2*pi*5meg*time
let cc = avg(vod*cos(ph))*(vector(n)+1)
let cs = avg(vod*sin(ph))*(vector(n)+1)
let ii = cc[nw,n-1] - cc[0,n-1-nw]
let qq = cs[nw,n-1] - cs[0,n-1-nw]
let env = 2*sqrt(ii^2 + qq^2)/nw
* time at the window's centre
let tc = time[nw,n-1] - 99n
set nset_s = 0
set k = 1
foreach ts $tstp_s
  set tn = $tnxt_s[$k]
  set nm = $name_s[$k]
  let fw = (tc gt $tn - 1.2u) * (tc lt $tn - 0.2u)
  let ew = (tc gt $tn - 2.2u) * (tc lt $tn - 1.2u)
  let pw = (tc gt $ts - 0.7u) * (tc lt $ts - 0.2u)
  let fin = mean(env*fw)/mean(fw)
  let ear = mean(env*ew)/mean(ew)
  let ini = mean(env*pw)/mean(pw)
  let drift = abs(db(ear/fin))
  let gi = db(ini/4m)
  let gf = db(fin/4m)
  let swf = 2*fin*1e3
  let outb = (abs(db(env/fin)) gt 1) * (tc gt $ts) * (tc lt $tn - 0.2u)
  let tl = vecmax(outb*tc)
  echo "step $nm: gain at 5 MHz from $&gi dB to $&gf dB ($&swf mVppd out); drift of the last 2 us $&drift dB"
  if drift < 0.1 & tl > $ts
    let tset = (tl + 2n - $ts)*1e6
    set t_{$nm}_s = $&tset
    let nset = $nset_s + 1
    set nset_s = $&nset
  else
    echo "step $nm: envelope not settled or no 1 dB crossing"
  end
  let k = $k + 1
  set k = $&k
end

* FIGURES: BOTH STEPS OF BOTH RUNS
if $nset_s = 2 & $ncm_s = 2
  let t_up_us = $t_up_s
  let t_down_us = $t_down_s
  let step_glitch_mv = $cm_s
  if $dm_s > $cm_s
    let step_glitch_mv = $dm_s
  end
  echo "t_up_us = $&t_up_us"
  echo "t_down_us = $&t_down_us"
  echo "step_glitch_mv = $&step_glitch_mv"
else
  echo "step: $nset_s of 2 steps settled: no figure"
end
quit
.endc
.end
