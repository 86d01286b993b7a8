* dac_sweep: OCOVA ramp DAC linearity, full scale, supply current and decoding through the level shifters
.include ../spice/lshift.spice
.include ../spice/rampdac.spice
.include dac_fixture.inc
* CODES, through the ten level shifters: 341 (from the operating point), then 682, 1023, 511
* and 512 at t1 ... t4. Every bit rises and falls at least once, and the last step is the
* mid-scale carry. Held 600, 600, 600 and 450 ns: a step of half the scale settles to about
* 0.005 LSB in 600 ns at ss_hot, where the string's own recovery (about 55 ns) is slowest.
* Even bits d0 to d8: 1 0 1 1 0; odd bits d1 to d7: 0 1 1 1 0; d9: 0 1 1 0 1.
.param t1=100n t2=700n t3=1300n t4=1900n te=2350n tr=0.3n
VA0    a0_src 0 pwl(0 {vddl} {t1} {vddl} {t1+tr} 0 {t2} 0 {t2+tr} {vddl} {t4} {vddl} {t4+tr} 0)
VA2    a2_src 0 pwl(0 {vddl} {t1} {vddl} {t1+tr} 0 {t2} 0 {t2+tr} {vddl} {t4} {vddl} {t4+tr} 0)
VA4    a4_src 0 pwl(0 {vddl} {t1} {vddl} {t1+tr} 0 {t2} 0 {t2+tr} {vddl} {t4} {vddl} {t4+tr} 0)
VA6    a6_src 0 pwl(0 {vddl} {t1} {vddl} {t1+tr} 0 {t2} 0 {t2+tr} {vddl} {t4} {vddl} {t4+tr} 0)
VA8    a8_src 0 pwl(0 {vddl} {t1} {vddl} {t1+tr} 0 {t2} 0 {t2+tr} {vddl} {t4} {vddl} {t4+tr} 0)
VA1    a1_src 0 pwl(0 0 {t1} 0 {t1+tr} {vddl} {t4} {vddl} {t4+tr} 0)
VA3    a3_src 0 pwl(0 0 {t1} 0 {t1+tr} {vddl} {t4} {vddl} {t4+tr} 0)
VA5    a5_src 0 pwl(0 0 {t1} 0 {t1+tr} {vddl} {t4} {vddl} {t4+tr} 0)
VA7    a7_src 0 pwl(0 0 {t1} 0 {t1+tr} {vddl} {t4} {vddl} {t4+tr} 0)
VA9    a9_src 0 pwl(0 0 {t1} 0 {t1+tr} {vddl} {t3} {vddl} {t3+tr} 0 {t4} 0 {t4+tr} {vddl})
.control
set num_threads=1
* SAVED: the taps, the group buses, vout and the two supply currents (not all 17000 nodes)
save vout i(vidac) i(vref)
foreach g 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  save xdut.gb{$g}
  if $g > 0
    let k0 = 32*$g
    save xdut.r{$&k0}
  end
  foreach f 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    save xdut.xs{$g}.t{$f}
  end
end
tran 0.1n 2350n 0 10n
let lsb0 = 2.7/1024
let ok = 1
let nt = length(time) - 1
* THE STRING: tap 32g+f is xs<g>.t<f> (f > 0) or r<32g> (f = 0); tap 0 is vss. Read at the end,
* code 512 settled, with every switch and the decoder attached.
let tap = vector(1024)*0
foreach g 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let k0 = 32*$g
  if $g > 0
    let tap[k0] = v(xdut.r{$&k0})[nt]
  end
  foreach f 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let tap[k0+$f] = v(xdut.xs{$g}.t{$f})[nt]
  end
end
let lsbe = (tap[1023] - tap[0])/1023
let dnl = (tap[1,1023] - tap[0,1022])/lsbe - 1
let idx = vector(1024)
let inl = (tap - tap[0])/lsbe - idx
let dnl_min = vecmin(dnl)
let dnl_max = vecmax(dnl)
let inl_max = vecmax(abs(inl))
let lsb_ratio = lsbe/lsb0
echo "string: end-point LSB $&lsbe V ($&lsb_ratio of vref/1024), DNL $&dnl_min to $&dnl_max, INL max $&inl_max"
* EACH CODE, settled (the last 40 ns of its hold): vout and every group bus against the taps,
* and the current from vdd (the DAC's own probe) and vref together
compose codes values 341 682 1023 511 512
compose tend values 100n 700n 1300n 1900n 2350n
let perr = 0
let berr = 0
let imax = 0
let vtop = -1
let i = 0
while i < 5
  let cd = codes[i]
  let te_i = tend[i]
  let tb_i = te_i - 40n
  let vo = -1
  let iv = 1
  let ir = 1
  meas tran vo avg v(vout) from=$&tb_i to=$&te_i
  meas tran iv avg i(vidac) from=$&tb_i to=$&te_i
  meas tran ir avg i(vref) from=$&tb_i to=$&te_i
  let gc = floor(cd/32)
  let fcode = cd - 32*gc
  let vt = -1
  if fcode = 0
    let kc = 32*gc
    meas tran vt avg v(xdut.r{$&kc}) from=$&tb_i to=$&te_i
  else
    meas tran vt avg v(xdut.xs{$&gc}.t{$&fcode}) from=$&tb_i to=$&te_i
  end
  let e = abs(vo - vt)/lsb0
  if e > perr
    let perr = e
  end
  if abs(iv) > 1m | abs(ir) > 1m
    echo "dac_sweep: a supply current was not measured at code $&cd"
    let ok = 0
  end
  let itot = (iv - ir)*1e6
  if itot > imax
    let imax = itot
  end
  if cd = 1023
    let vtop = vo
  end
  foreach g 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let vb = -1
    meas tran vb avg v(xdut.gb{$g}) from=$&tb_i to=$&te_i
    let eb = abs(vb - tap[32*$g + fcode])/lsb0
    if eb > berr
      let berr = eb
    end
  end
  echo "code $&cd: vout $&vo V, from the tap $&e LSB; vdd + vref $&itot uA"
  let i = i + 1
end
echo "worst vout against its tap $&perr LSB, worst group bus against its tap $&berr LSB"
* DECODING: vout and every bus must sit on their own taps (0.05 LSB), else the figures mean nothing
if perr > 0.05 | berr > 0.05
  echo "dac_sweep: a code did not reach its tap: no figure"
  let ok = 0
end
if vtop < 0 | lsbe <= 0
  echo "dac_sweep: the top code or the string was not read: no figure"
  let ok = 0
end
if ok = 1
  let dnl_min_lsb = dnl_min
  let inl_max_lsb = inl_max
  let fs_err_pct = (vtop - 1023*lsb0)/2.7*100
  let i_total_ua = imax
  let path_err_lsb = perr
  echo "dnl_min_lsb = $&dnl_min_lsb"
  echo "inl_max_lsb = $&inl_max_lsb"
  echo "fs_err_pct = $&fs_err_pct"
  echo "i_total_ua = $&i_total_ua"
  echo "path_err_lsb = $&path_err_lsb"
end
quit
.endc
.end
