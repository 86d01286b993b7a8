* rectify: OCOVA replica rectification at mid gain, second review case 1
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=1.8
VIN    vin 0 dc 0 sin(0 2m 2meg)
.control
set num_threads=1
* SMALL AND LARGE SIGNAL, SETTLED AVERAGE OF VSM
set nrun_s = 0
foreach amp 2m 200m
  alter @vin[sin] = [ 0 $amp 2meg ]
  tran 2n 6u 0 2n
  let vsavg = -99
  meas tran vsavg avg v(xdut.xctl.vsm) from=2u to=6u
  if vsavg > 0
    let nrun = $nrun_s + 1
    set nrun_s = $&nrun
    if $amp = 2m
      set vsmall_s = $&vsavg
    else
      set vlarge_s = $&vsavg
    end
  end
  destroy all
end
if $nrun_s = 2
  let vs_shift_mv = ($vlarge_s - $vsmall_s)*1e3
  echo "average of vsm: $vsmall_s V at +-1 mV per gate, $vlarge_s V at +-100 mV per gate"
  echo "vs_shift_mv = $&vs_shift_mv"
else
  echo "rectify: only $nrun_s of 2 runs measured: no figure"
end
quit
.endc
.end
