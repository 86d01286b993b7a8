* dac_sweep: OCOVA ramp DAC linearity, full scale, supply current and decoding through the level shifters
.include ../spice/lshift.spice
.include ../spice/rampdac.spice
.include dac_fixture.inc
* CODES, through the ten level shifters: code 33k for k = 0 (the operating point), 1, ... 31
* (1023), one every H from t1, then back to 0 at tr1 = t1 + 31 H. Code 33k has coarse code k and
* fine code k, so the walk selects every coarse line and every path of the tree once, turns every
* bit both ways, and ends with the full-scale return. Bit b (fine) is bit b of k, a square
* wave of period 2^(b+1) H; the coarse bit b+5 carries k in Gray code as tgc_ramp sends it,
* bit b of k xor k/2, period 2^(b+2) H (bit 9 is bit 4 of k). A hold of 400 ns settles vout to about 0.01 LSB
* after a 33-code step at ss_hot (tau up to 36 ns); the return holds 390 ns (fine code 0: the
* tap's resistance is the coarse string's and the switch's alone).
.param t1=200n hh=400n tr=0.3n tr1={200n + 31*400n} te={200n + 31*400n + 390n}
VA0    a0_src 0 pulse(0 {vddl} {t1} {tr} {tr} {hh-tr} {2*hh})
VA5    a5_src 0 pulse(0 {vddl} {t1} {tr} {tr} {2*hh-tr} {4*hh})
VA1    a1_src 0 pulse(0 {vddl} {t1+hh} {tr} {tr} {2*hh-tr} {4*hh})
VA6    a6_src 0 pulse(0 {vddl} {t1+hh} {tr} {tr} {4*hh-tr} {8*hh})
VA2    a2_src 0 pulse(0 {vddl} {t1+3*hh} {tr} {tr} {4*hh-tr} {8*hh})
VA7    a7_src 0 pulse(0 {vddl} {t1+3*hh} {tr} {tr} {8*hh-tr} {16*hh})
VA3    a3_src 0 pulse(0 {vddl} {t1+7*hh} {tr} {tr} {8*hh-tr} {16*hh})
VA8    a8_src 0 pulse(0 {vddl} {t1+7*hh} {tr} {tr} {16*hh-tr} {32*hh})
VA4    a4_src 0 pulse(0 {vddl} {t1+15*hh} {tr} {tr} {16*hh-tr} {32*hh})
VA9    a9_src 0 pulse(0 {vddl} {t1+15*hh} {tr} {tr} {16*hh-tr} {32*hh})
.control
set num_threads=1
* SAVED: the fine string's nodes (f0 = FB, f32 = FT), the coarse nodes, vout and the two
* supply currents
save vout vref i(vidac) i(vref) xdut.f32 xdut.vrt
foreach f 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  save xdut.f{$f}
  if $f > 0
    save xdut.nc{$f}
  end
end
tran 0.1n 12990n 0 10n
let lsb0 = 2.7/1024
let ok = 1
let t1v = 200n
let hv = 400n
let tev = 12990n
* EACH HOLD, settled (its last 40 ns): coarse code k, fine code k. Hold 0 is read after the
* return from 1023; the hold before t1 (code 0 from the operating point) is checked too.
let tap = vector(1024)*0
let perr = 0
let derr = 0
let imax = 0
let irmin = 1
let irmax = 0
let vtop = -1
let nread = 0
let k = 0
while k < 33
  if k = 0
    let tb = tev - 40n
    let tt = tev
    let kc = 0
  end
  if k > 0 & k < 32
    let tt = t1v + k*hv
    let tb = tt - 40n
    let kc = k
  end
  if k = 32
    let tb = t1v - 40n
    let tt = t1v
    let kc = 0
  end
  let vo = -1
  let iv = 1
  let ir = 1
  let vlo = -1
  let vhi = -1
  meas tran vo avg v(vout) from=$&tb to=$&tt
  meas tran iv avg i(vidac) from=$&tb to=$&tt
  meas tran ir avg i(vref) from=$&tb to=$&tt
  meas tran vlo avg v(xdut.f0) from=$&tb to=$&tt
  meas tran vhi avg v(xdut.f32) from=$&tb to=$&tt
  * the coarse unit's nodes N_k and N_k+1
  let nlo = 0
  if kc > 0
    let nlo = -1
    meas tran nlo avg v(xdut.nc{$&kc}) from=$&tb to=$&tt
  end
  let kc1 = kc + 1
  let nhi = -1
  if kc < 31
    meas tran nhi avg v(xdut.nc{$&kc1}) from=$&tb to=$&tt
  else
    meas tran nhi avg v(xdut.vrt) from=$&tb to=$&tt
  end
  if vo < 0 | vlo < 0 | vhi < 0 | nlo < 0 | nhi < 0 | abs(iv) > 1m | abs(ir) > 1m
    echo "dac_sweep: a level or a supply current was not measured at coarse code $&kc"
    let ok = 0
  end
  let e1 = abs(vlo - nlo)/lsb0
  let e2 = abs(vhi - nhi)/lsb0
  if e1 > derr
    let derr = e1
  end
  if e2 > derr
    let derr = e2
  end
  * the fine string's nodes: every code of this coarse unit (not again for the code-0 hold)
  let vt = -1
  if k < 32
    foreach f 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      let vf = -1
      meas tran vf avg v(xdut.f{$f}) from=$&tb to=$&tt
      if vf < 0
        let ok = 0
      end
      let tap[32*kc + $f] = vf
      let nread = nread + 1
      if $f = kc
        let vt = vf
      end
    end
  else
    let vt = vlo
  end
  * vout against the tap of its code (fine code kc, or 0 in the code-0 hold)
  let e = abs(vo - vt)/lsb0
  if e > perr
    let perr = e
  end
  let itot = (iv - ir)*1e6
  if itot > imax
    let imax = itot
  end
  if abs(ir) < irmin
    let irmin = abs(ir)
  end
  if abs(ir) > irmax
    let irmax = abs(ir)
  end
  if kc = 31
    let vtop = vo
  end
  let cd = 33*kc
  echo "code $&cd: vout $&vo V, from its tap $&e LSB; FB, FT from N_k, N_k+1 $&e1, $&e2 LSB; vdd + vref $&itot uA"
  let k = k + 1
end
let irspread = (irmax - irmin)/irmax*1e6
echo "worst vout against its tap $&perr LSB; worst end of the fine string against its coarse node $&derr LSB; vref current spread over the codes $&irspread ppm"
* DECODING: at every coarse code the fine string must sit on its own unit (its ends within
* 1 LSB of N_k, N_k+1: the end switches drop a fraction of an LSB), else the figures mean nothing
if derr > 1
  echo "dac_sweep: a coarse line did not put the fine string on its unit: no figure"
  let ok = 0
end
if nread < 1024 | vtop < 0
  echo "dac_sweep: not every code or the top code was read: no figure"
  let ok = 0
end
let lsbe = (tap[1023] - tap[0])/1023
if lsbe < 0.9*lsb0
  echo "dac_sweep: the codes were not read ($&lsbe V a step): no figure"
  let ok = 0
end
if ok = 1
  let dnl = (tap[1,1023] - tap[0,1022])/lsbe - 1
  let idx = vector(1024)
  let inl = (tap - tap[0])/lsbe - idx
  let dnl_min_lsb = vecmin(dnl)
  let dnl_max = vecmax(dnl)
  let inl_max_lsb = vecmax(abs(inl))
  let fs_err_pct = (vtop - 1023*lsb0)/2.7*100
  let i_total_ua = imax
  let path_err_lsb = perr
  echo "end-point LSB $&lsbe V; DNL up to $&dnl_max"
  echo "dnl_min_lsb = $&dnl_min_lsb"
  echo "inl_max_lsb = $&inl_max_lsb"
  echo "fs_err_pct = $&fs_err_pct"
  echo "i_total_ua = $&i_total_ua"
  echo "path_err_lsb = $&path_err_lsb"
end
quit
.endc
.end
