* pd: OCOVA power-down current of vga2 with the ramp DAC, the ten level shifters and pd's: vdd and vref together, pd set, settled transient; the levels every node has reached
.include ../spice/tia.spice
.include ../spice/vga2.spice
* no shared supply resistance here (1 uohm)
.param rsup=1e-6
.param vddl=1.2
.include fixture_pd.inc
* the inputs stay at 0.8 V from the LNA; the code at the start code 0, as the logic holds it
VIN    vin 0 dc 0
VIN2   vin2 0 dc 0
.option gmin=1e-15
.control
set num_threads=1
* pd set from the start: the operating point is the power-down state
op
let vl = v(vddl)
alter vapd dc = $&vl
* settle 50 us: the nodes held by switches move at once; the ones left on leakage drift
tran 50n 50u 0 100n
let ivdd = 1
let ivr = 1
let ivdl = 1
meas tran ivdd avg i(vdd) from=40u to=50u
meas tran ivr avg i(vrefs) from=40u to=50u
meas tran ivdl avg i(vddl) from=40u to=50u
* LEVELS AT THE END OF THE POWER-DOWN (a node left to leakage is printed, not judged)
foreach nd ibias xdut.vbp xdut.vbpc xdut.vn xdut.vp xdut.vcmfb xdut.vcmfb2 xdut.sa xdut.sb xdut.xa xdut.xb outp outn outp2 outn2 xdut.xctl.vsb xdut.xctl.vsm xdut.xctl.prb xdut.xctl.pr xdut.xctl.nbias xdut.xcm.vcmref vctrl pd
  let vx = v({$nd})[length(time)-1]
  echo "power-down level: $nd $&vx V"
end
* the total as the sum of magnitudes: an upper bound whatever the direction of each leakage
let itot_na = (abs(ivdd) + abs(ivr))*1e9
let ivdd_na = -ivdd*1e9
let ivr_na = -ivr*1e9
let ivdl_na = -ivdl*1e9
echo "pd set: vdd $&ivdd_na nA, vref $&ivr_na nA (vddl $&ivdl_na nA, the logic supply, not counted)"
let vpd = v(pd)[length(time)-1]
let vdv = v(vdd)[length(time)-1]
if vpd > 0.95*vdv & abs(ivdd) < 1m & abs(ivr) < 1m
  let i_pd_ua = itot_na*1e-3
  echo "i_pd_ua = $&i_pd_ua"
else
  echo "pd: pd not at vdd or a current not measured: no figure"
end
quit
.endc
.end
