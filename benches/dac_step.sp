* dac_step: OCOVA ramp DAC, code 504 -> 520 -> 504 -> 528, settling of vout to 1/2 LSB (design review R25) and its time constant
.include ../spice/lshift.spice
.include ../spice/rampdac.spice
.include dac_fixture.inc
* CODES, the coarse field d9..d5 in Gray code as tgc_ramp sends it: 504 = 01000 11000 (coarse
* 15, fine 24), 520 = 11000 01000 (coarse 16, fine 8), 528 = 11000 10000 (coarse 16, fine 16).
* d9 rises and d4 falls at tu, back at td; d8 stays high, d7..d5 low; at tw the
* code steps from 504 to 528: across the same coarse boundary onto the worst tap (fine code 16,
* R_f/4 of the fine string, at the middle of the coarse string)
.param tu=100n td=450n tw=800n te=1150n tr=0.3n
VA9    a9_src 0 pwl(0 0 {tu} 0 {tu+tr} {vddl} {td} {vddl} {td+tr} 0 {tw} 0 {tw+tr} {vddl})
VA8    a8_src 0 dc {vddl}
VA7    a7_src 0 dc 0
VA6    a6_src 0 dc 0
VA5    a5_src 0 dc 0
VA4    a4_src 0 pwl(0 {vddl} {tu} {vddl} {tu+tr} 0 {td} 0 {td+tr} {vddl})
VA3    a3_src 0 pwl(0 {vddl} {tw} {vddl} {tw+tr} 0)
VA2    a2_src 0 dc 0
VA1    a1_src 0 dc 0
VA0    a0_src 0 dc 0
.control
set num_threads=1
save vout d9 d4
tran 0.1n 1150n 0 5n
* the waveform for doc/plot_dac.py, in the run's own folder
wrdata dac_step_wave.txt v(vout)
let lsb = 2.7/1024
let h = lsb/2
* SETTLED LEVELS: 504 before the step, 520 before the return, 504 again before the step to 528
let v504 = 0
let v520 = 0
let v504e = 0
meas tran v504 avg v(vout) from=60n to=100n
meas tran v520 avg v(vout) from=410n to=450n
meas tran v504e avg v(vout) from=760n to=800n
let ok = 1
let nstep = (v520 - v504)/lsb
let nback = (v504e - v504)/lsb
echo "step $&nstep LSB, return $&nback LSB; v504 $&v504 V, v520 $&v520 V"
if abs(nstep - 16) > 0.5
  echo "dac_step: the step is not 16 LSB: no figure"
  let ok = 0
end
if abs(nback) > 0.1
  echo "dac_step: the return does not come back to code 504: no figure"
  let ok = 0
end
* SETTLING: the last time vout is outside final +- 1/2 LSB after each edge's midpoint
let t0u = 100n + 0.15n
let t0d = 450n + 0.15n
let vl = v520 - h
let vh = v520 + h
let tlo = -1
let thi = -1
* a failed max or min keeps these, which force the crossing measures (and their checks)
let vmx = 99
let vmn = -99
meas tran vmx max v(vout) from=$&t0u to=450n
meas tran vmn min v(vout) from=$&t0u to=450n
meas tran tlo when v(vout)=$&vl cross=last from=$&t0u to=450n
let tsu = tlo - t0u
if vmx > vh
  meas tran thi when v(vout)=$&vh cross=last from=$&t0u to=450n
  if thi - t0u > tsu
    let tsu = thi - t0u
  end
  if thi < 0
    let ok = 0
  end
end
if tlo < 0
  let ok = 0
end
let vl = v504e - h
let vh = v504e + h
let tlo = -1
let thi = -1
let vmx = 99
let vmn = -99
meas tran vmx max v(vout) from=$&t0d to=800n
meas tran vmn min v(vout) from=$&t0d to=800n
meas tran thi when v(vout)=$&vh cross=last from=$&t0d to=800n
let tsd = thi - t0d
if vmn < vl
  meas tran tlo when v(vout)=$&vl cross=last from=$&t0d to=800n
  if tlo - t0d > tsd
    let tsd = tlo - t0d
  end
  if tlo < 0
    let ok = 0
  end
end
if thi < 0
  let ok = 0
end
* TAU: from the rising step's error at 1/e and 1/e^3 of the step
let e1 = v520 - (v520 - v504)*exp(-1)
let e3 = v520 - (v520 - v504)*exp(-3)
let t1 = -1
let t3 = -1
meas tran t1 when v(vout)=$&e1 cross=last from=$&t0u to=450n
meas tran t3 when v(vout)=$&e3 cross=last from=$&t0u to=450n
if t1 < 0 | t3 < 0
  let ok = 0
end
* TAU ON THE WORST TAP: the same from the 504 to 528 step (528 settled over its last 40 ns)
let v528 = 0
meas tran v528 avg v(vout) from=1110n to=1150n
let nw = (v528 - v504e)/lsb
if abs(nw - 24) > 0.5
  echo "dac_step: the step to 528 is not 24 LSB ($&nw): no figure"
  let ok = 0
end
let t0w = 800n + 0.15n
let e1w = v528 - (v528 - v504e)*exp(-1)
let e3w = v528 - (v528 - v504e)*exp(-3)
let t1w = -1
let t3w = -1
meas tran t1w when v(vout)=$&e1w cross=last from=$&t0w to=1150n
meas tran t3w when v(vout)=$&e3w cross=last from=$&t0w to=1150n
if t1w < 0 | t3w < 0
  let ok = 0
end
if ok = 1
  let tsu_ns = tsu*1e9
  let tsd_ns = tsd*1e9
  let t_settle_ns = max(tsu_ns, tsd_ns)
  let tau520 = (t3 - t1)/2*1e9
  let tau528 = (t3w - t1w)/2*1e9
  let tau_ns = max(tau520, tau528)
  echo "settling up $&tsu_ns ns, down $&tsd_ns ns; tau to 520 $&tau520 ns, to 528 (worst tap) $&tau528 ns"
  echo "t_settle_ns = $&t_settle_ns"
  echo "tau_ns = $&tau_ns"
else
  echo "dac_step: a level or crossing was not measured: no figure"
end
quit
.endc
.end
