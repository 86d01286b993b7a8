* wake: OCOVA wake from power-down: vga2 with the ramp DAC, pd released through its level shifter; time until both gains are within 1 dB and every output within 20 mV of final, and the loops' final states
.include ../spice/tia.spice
.include ../spice/vga2.spice
* no shared supply resistance here (1 uohm)
.param rsup=1e-6
.param vddl=1.2
.include fixture_pd.inc
* a small 5 MHz tone on both channels (4 mV peak differential: 0.1 V peak out at maximum gain)
VIN    vin 0 dc 0 sin(0 4m 5meg)
VIN2   vin2 0 dc 0 sin(0 4m 5meg)
.option gmin=1e-15
.control
set num_threads=1
set tw_s = 0
set nok_s = 0
* codes as the logic sends them (d9..d5 in Gray code): 0, the lowest start code of a line, and
* 512, a start code at mid-law (1.35 V), where vp and vn both move on release
foreach cd 0 512
  let b9 = 0
  let b8 = 0
  let bf = 0
  if $cd = 512
    let b9 = 1
    let b8 = 1
  end
  if $cd = 1023
    let b9 = 1
    let bf = 1
  end
  op
  let vl = v(vddl)
  let h9 = b9*vl
  let h8 = b8*vl
  let hf = bf*vl
  alter va9 dc = $&h9
  alter va8 dc = $&h8
  alter va4 dc = $&hf
  alter va3 dc = $&hf
  alter va2 dc = $&hf
  alter va1 dc = $&hf
  alter va0 dc = $&hf
  * pd set at the operating point (the state of a long power-down), released at 1 us
  let vpd1 = vl
  alter @vapd[pwl] = [ 0 $&vpd1 1u $&vpd1 1.0003u 0 ]
  tran 2n 10u 0 2n
  set ok_s = 1
  * THE LOOPS' FINAL STATES: ctrl's buffers B1 (vsb on vsm) and B2 (prb on pr), each CMFB
  * (output common mode on vcmref), the DAC's output on its code
  let ne = length(time) - 1
  let eb1 = abs(v(xdut.xctl.vsb)[ne] - v(xdut.xctl.vsm)[ne])*1e3
  let eb2 = abs(v(xdut.xctl.prb)[ne] - v(xdut.xctl.pr)[ne])*1e3
  let eca = abs((v(outp)[ne] + v(outn)[ne])/2 - v(xdut.xcm.vcmref)[ne])*1e3
  let ecb = abs((v(outp2)[ne] + v(outn2)[ne])/2 - v(xdut.xcm2.vcmref)[ne])*1e3
  let vct = v(vctrl)[ne]
  echo "code $cd: final |vsb - vsm| $&eb1 mV, |prb - pr| $&eb2 mV, |ycm - vcmref| A $&eca mV, B $&ecb mV; vctrl $&vct V"
  if eb1 > 20 | eb2 > 20 | eca > 15 | ecb > 15
    echo "code $cd: a loop settled in a wrong state"
    set ok_s = 0
  end
  let va = v(outp)-v(outn)
  let vb = v(outp2)-v(outn2)
  let yap = v(outp)
  let yan = v(outn)
  let ybp = v(outp2)
  let ybn = v(outn2)
  linearize va vb yap yan ybp ybn
  * one-period (100 samples of 2 ns) sliding means and I/Q
  let nw = 100
  let n = length(time)
  let ph = 2*pi*5meg*time
  let tc = time[nw,n-1] - 99n
  let fw = (tc gt 8.5u) * (tc lt 9.8u)
  let ew = (tc gt 7.2u) * (tc lt 8.5u)
  let rel = (tc gt 1u)
  set tl_s = 0
  foreach sg va vb
    let cc = avg({$sg}*cos(ph))*(vector(n)+1)
    let cs = avg({$sg}*sin(ph))*(vector(n)+1)
    let ii = cc[nw,n-1] - cc[0,n-1-nw]
    let qq = cs[nw,n-1] - cs[0,n-1-nw]
    let env = 2*sqrt(ii^2 + qq^2)/nw
    let fin = mean(env*fw)/mean(fw)
    let ear = mean(env*ew)/mean(ew)
    let drift = abs(db(ear/fin))
    let gf = db(fin/4m)
    let outb = (abs(db(env/fin)) gt 1) * rel
    let tl = (vecmax(outb*tc) - 1u)*1e6
    echo "code $cd: $sg gain at 5 MHz settles to $&gf dB (drift of the last 1.3 us $&drift dB); last outside 1 dB at $&tl us after release"
    if drift > 0.1
      set ok_s = 0
    end
    if tl > $tl_s
      set tl_s = $&tl
    end
  end
  foreach sg yap yan ybp ybn
    let mc = avg({$sg})*(vector(n)+1)
    let m1 = (mc[nw,n-1] - mc[0,n-1-nw])/nw
    let fin = mean(m1*fw)/mean(fw)
    let ear = mean(m1*ew)/mean(ew)
    let drift = abs(ear - fin)*1e3
    let outb = (abs(m1 - fin) gt 20m) * rel
    let tl = (vecmax(outb*tc) - 1u)*1e6
    echo "code $cd: $sg one-period mean settles to $&fin V (drift $&drift mV); last outside 20 mV at $&tl us after release"
    if drift > 2
      set ok_s = 0
    end
    if tl > $tl_s
      set tl_s = $&tl
    end
  end
  echo "code $cd: wake $tl_s us"
  if $ok_s = 1
    let nok = $nok_s + 1
    set nok_s = $&nok
    if $tl_s > $tw_s
      set tw_s = $tl_s
    end
  end
  destroy all
end
if $nok_s = 2
  let t_wake_us = $tw_s
  echo "t_wake_us = $&t_wake_us"
else
  echo "wake: $nok_s of 2 codes settled in the right state: no figure"
end
quit
.endc
.end
