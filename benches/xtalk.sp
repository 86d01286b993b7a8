* xtalk: OCOVA crosstalk between vga2's channels: aggressor A at 400 mVppd out (maximum gain), 5 MHz; victim B's input at 0.8 V through 200 ohm
.include ../spice/tia.spice
.include ../spice/vga2.spice
* 1 ohm shared by both channels in vdd and in vss: a bond wire and pad (0.1 to 0.3 ohm) and
* the on-chip rails, rounded up; at 5 MHz a 1.5 nH wire adds 0.05 ohm
.param rsup=1
.include fixture2.inc
.param vctrl=3.3
VIN    vin 0 dc 0 ac 1 sin(0 1m 5meg)
VIN2   vin2 0 dc 0
.control
set num_threads=1
* AGGRESSOR'S INPUT: 400 mVppd out at maximum gain, 5 MHz, at this corner
alter vctl dc = 3.3
ac lin 1 5meg 5meg
let g5 = abs(v(outp)-v(outn))
let amp = 0.2/g5
set amp_s = $&amp
let g5db = db(g5)
echo "gain A at 5 MHz, vctrl 3.3 V: $&g5db dB; aggressor input $&amp V peak differential"
destroy all
* TWO SETTINGS, THE SAME INPUT: victim at maximum and at minimum gain (one ctrl sets both)
set xt_s = -999
set nxt_s = 0
foreach vc 3.3 0
  alter vctl dc = $vc
  alter @vin[sin] = [ 0 $amp_s 5meg ]
  tran 2n 4u 0 2n
  let va = v(outp)-v(outn)
  let vb = v(outp2)-v(outn2)
  linearize va vb
  * one-bin I/Q over the last 2 us (10 periods)
  let w = (time ge 2u) * (time lt 4u)
  let ph = 2*pi*5meg*time
  let ia = mean(va*cos(ph)*w)/mean(w)
  let qa = mean(va*sin(ph)*w)/mean(w)
  let ib = mean(vb*cos(ph)*w)/mean(w)
  let qb = mean(vb*sin(ph)*w)/mean(w)
  let aa = 2*sqrt(ia^2 + qa^2)
  let ab = 2*sqrt(ib^2 + qb^2)
  let xt = db(ab/aa)
  let aapp = 2*aa*1e3
  let abpp = 2*ab*1e6
  echo "vctrl $vc V: aggressor out $&aapp mVppd, victim out $&abpp uVppd at 5 MHz: $&xt dB"
  if aa > 0
    let nxt = $nxt_s + 1
    set nxt_s = $&nxt
    if xt > $xt_s
      set xt_s = $&xt
    end
  end
  destroy all
end
if $nxt_s = 2
  let xtalk_db = $xt_s
  echo "xtalk_db = $&xtalk_db"
else
  echo "xtalk: only $nxt_s of 2 settings measured: no figure"
end
quit
.endc
.end
