* loop: OCOVA TIA and CMFB loop stability by Tian's double injection, at 7 vctrl points
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=0
VIN    vin 0 dc 0
.control
set num_threads=1
* RUNNING MINIMA, COUNTS
set pmt_s = 360
set pmc_s = 360
set ncase_s = 0
set ncm_s = 0
foreach vc 0 0.55 1.10 1.65 2.20 2.75 3.30
  alter vctl dc = $vc
  * TIA LOOP
  * cases: 1 side a, 2 side b, 3 differential, 4 common mode
  foreach cfg 1 2 3 4
    set ma = 1
    set mb = 1
    set pb = 0
    if $cfg = 1
      set mb = 0
    end
    if $cfg = 2
      set ma = 0
    end
    if $cfg = 3
      set pb = 180
    end
    * voltage injection
    alter @v.xdut.xtia.vpa[acmag] = $ma
    alter @v.xdut.xtia.vpb[acmag] = $mb
    alter @v.xdut.xtia.vpb[acphase] = $pb
    alter @i.xdut.xtia.ipa[acmag] = 0
    alter @i.xdut.xtia.ipb[acmag] = 0
    ac dec 20 10k 10g
    let ksgn = 1 - 2*($pb = 180)
    let vfw = $ma*v(xdut.xa) + ksgn*$mb*v(xdut.xb)
    let vrt = $ma*v(xdut.xtia.fa) + ksgn*$mb*v(xdut.xtia.fb)
    let tv = -vrt/vfw
    set pv = $curplot
    * current injection, return side
    alter @v.xdut.xtia.vpa[acmag] = 0
    alter @v.xdut.xtia.vpb[acmag] = 0
    alter @i.xdut.xtia.ipa[acmag] = $ma
    alter @i.xdut.xtia.ipb[acmag] = $mb
    alter @i.xdut.xtia.ipb[acphase] = $pb
    ac dec 20 10k 10g
    let ksgn = 1 - 2*($pb = 180)
    let ifw = -($ma*i(v.xdut.xtia.vpa) + ksgn*$mb*i(v.xdut.xtia.vpb))
    * return current: injection plus probe; side b weighed by ksgn
    let irt = $ma*(1 + i(v.xdut.xtia.vpa)) + ksgn*$mb*(ksgn + i(v.xdut.xtia.vpb))
    let ti = irt/ifw
    let tv = {$pv}.tv
    let tl = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(tl)
    let tph = 180/pi*cph(tl)
    let t0 = tmag[0]
    let tpk = vecmax(tmag)
    * reset: a failed meas keeps its old value
    let fc = -1
    let phc = -999
    meas ac fc when tmag=1 fall=last
    meas ac phc find tph at=fc
    if tpk < 1
      echo "TIA case $cfg, vctrl $vc V: T0 $&t0, |T| peaks at $&tpk: no crossover"
      let ncase = $ncase_s + 1
      set ncase_s = $&ncase
    else
      if fc > 0
        let pm = 180 + phc
        let fc_mhz = fc/1e6
        echo "TIA case $cfg, vctrl $vc V: T0 $&t0, crossover $&fc_mhz MHz, phase margin $&pm deg"
        let ncase = $ncase_s + 1
        set ncase_s = $&ncase
        if pm < $pmt_s
          set pmt_s = $&pm
        end
      else
        echo "TIA case $cfg, vctrl $vc V: crossover not found"
      end
    end
    alter @i.xdut.xtia.ipa[acmag] = 0
    alter @i.xdut.xtia.ipb[acmag] = 0
    alter @i.xdut.xtia.ipb[acphase] = 0
    alter @v.xdut.xtia.vpb[acphase] = 0
  end
  * CMFB LOOP
  * forward vcmfb, return the DDA output do
  alter @v.xdut.xcm.vpc[acmag] = 1
  ac dec 20 10k 10g
  let tv = -v(xdut.xcm.do)/v(xdut.vcmfb)
  set pv = $curplot
  alter @v.xdut.xcm.vpc[acmag] = 0
  alter @i.xdut.xcm.ipc[acmag] = 1
  ac dec 20 10k 10g
  let ti = (1 + i(v.xdut.xcm.vpc))/(-i(v.xdut.xcm.vpc))
  let tv = {$pv}.tv
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  let t0 = tmag[0]
  let tpk = vecmax(tmag)
  let fc = -1
  let phc = -999
  meas ac fc when tmag=1 fall=last
  meas ac phc find tph at=fc
  if tpk < 1
    echo "CMFB, vctrl $vc V: T0 $&t0, |T| peaks at $&tpk: no crossover"
    let ncm = $ncm_s + 1
    set ncm_s = $&ncm
  else
    if fc > 0
      let pm = 180 + phc
      let fc_mhz = fc/1e6
      echo "CMFB, vctrl $vc V: T0 $&t0, crossover $&fc_mhz MHz, phase margin $&pm deg"
      let ncm = $ncm_s + 1
      set ncm_s = $&ncm
      if pm < $pmc_s
        set pmc_s = $&pm
      end
    else
      echo "CMFB, vctrl $vc V: crossover not found"
    end
  end
  alter @i.xdut.xcm.ipc[acmag] = 0
  destroy all
end
* FIGURES: 28 TIA CASES, 7 CMFB CASES
if $ncase_s = 28
  let pm_tia_deg = $pmt_s
  echo "pm_tia_deg = $&pm_tia_deg"
else
  echo "TIA loop: only $ncase_s of 28 cases measured: no figure"
end
if $ncm_s = 7
  let pm_cmfb_deg = $pmc_s
  echo "pm_cmfb_deg = $&pm_cmfb_deg"
else
  echo "CMFB loop: only $ncm_s of 7 cases measured: no figure"
end
quit
.endc
.end
