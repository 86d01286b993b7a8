* op2: OCOVA two channels on one bias (design review R22): each channel's tail and load currents against the one-channel vga's, gain_max of both
.include ../spice/tia.spice
.include ../spice/vga.spice
.include ../spice/vga2.spice
* no shared supply resistance here (1 uohm)
.param rsup=1e-6
.include fixture2.inc
.param vctrl=3.3
VIN    vin 0 dc 0 ac 1
VIN2   vin2 0 dc 0 ac 0
* THE ONE-CHANNEL VGA BESIDE IT, on its own bias pin and inputs, for the ratio: the same
* fixture (10 uA through 1 Mohm || 1 pF, inputs at 0.8 V through 200 ohm, 1 pF, vctrl 10 kohm)
IBIAS1 0 ibias1 10u
RBIAS1 ibias1 0 1meg
CBIAS1 ibias1 0 1p
RSP1   cm inp1 200 noisy=0
RSN1   cm inn1 200 noisy=0
CLD1   outp1 outn1 1p
RCTL1  vctl_src vctrl1 10k
VDD1   vdd vdd1 0
XONE   inp1 inn1 outp1 outn1 vctrl1 ibias1 vdd1 0 pd vga
.control
set num_threads=1
op
* currents from vdd into the cells (a probe's current is positive from its + node through it)
let ita = i(v.xdut.vta)*1e6
let itb = i(v.xdut.vtb)*1e6
let ila = i(v.xdut.vla)*1e6
let ilb = i(v.xdut.vlb)*1e6
* the one-channel vga: its tails are M1a + M1b's currents into x with MN || MP (DC: they balance)
let it1 = (i(v.xone.vi1a) + i(v.xone.vi1b))*1e6
let it2a = (i(v.xdut.vi1a) + i(v.xdut.vi1b))*1e6
let it2b = (i(v.xdut.vi1a2) + i(v.xdut.vi1b2))*1e6
let vib2 = v(ibias)
let vib1 = v(ibias1)
let iall1 = i(vdd1)*1e6
let iall2 = -i(vdd)*1e6 - iall1
echo "vga2: tails A $&ita uA, B $&itb uA (from vdd); loads A $&ila uA, B $&ilb uA; M1 drains A $&it2a uA, B $&it2b uA; V(ibias) $&vib2 V; all of vga2 $&iall2 uA"
echo "vga : M1 drains $&it1 uA; V(ibias1) $&vib1 V; all of vga $&iall1 uA"
let ra = it2a/it1
let rb = it2b/it1
let tail_ratio = ra
if abs(rb - 1) > abs(ra - 1)
  let tail_ratio = rb
end
set tr_s = $&tail_ratio
let ycma = (v(outp)+v(outn))/2
let ycmb = (v(outp2)+v(outn2))/2
echo "output common modes: A $&ycma V, B $&ycmb V"
* GAIN AT 1 MHZ, MAXIMUM GAIN (vctrl = 3.3 V): each channel driven alone
ac lin 1 1meg 1meg
let ga = db(v(outp)-v(outn))
let pha = 180/pi*cph(v(outp)-v(outn))
set ga_s = $&ga
set pha_s = $&pha
destroy all
alter vin ac = 0
alter vin2 ac = 1
ac lin 1 1meg 1meg
let gb = db(v(outp2)-v(outn2))
let phb = 180/pi*cph(v(outp2)-v(outn2))
let ga = $ga_s
let pha = $pha_s
let tail_ratio = $tr_s
echo "gain at 1 MHz, vctrl 3.3 V: A $&ga dB ($&pha deg), B $&gb dB ($&phb deg)"
if abs(pha) < 30 & abs(phb) < 30
  let gain_max2_db = ga
  if gb < ga
    let gain_max2_db = gb
  end
  echo "tail_ratio = $&tail_ratio"
  echo "gain_max2_db = $&gain_max2_db"
else
  echo "op2: a channel's sign is inverted (R7): no figure"
end
quit
.endc
.end
