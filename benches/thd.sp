* thd: OCOVA THD at 400 mVppd differential output, 2 MHz, at vctrl (default 3.3 V, maximum gain)
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=3.3
.csparam vct={vctrl}
VIN    vin 0 dc 0 ac 1 sin(0 1m 2meg)
.control
set num_threads=1
* FIRST INPUT FROM THE 2 MHZ GAIN
ac lin 1 2meg 2meg
let a2m = mag(v(outp)-v(outn))
let vpk = 0.2/a2m
echo "vctrl $&vct V: gain at 2 MHz $&a2m V/V"
set vpk_s = $&vpk
set nit_s = 0
set ok_s = 0
set wr_singlescale
set wr_vecnames
* INPUT SCALED TO 400 MVPPD OUT
* fundamental of the last 8 of 12 periods; secant on log swing against log input
dowhile $ok_s = 0 & $nit_s < 6
  alter @vin[sin] = [ 0 $vpk_s 2meg ]
  tran 0.5n 6u 1.8u 0.5n
  let vod = v(outp)-v(outn)
  let cw = vod*cos(2*pi*2meg*time)
  let sw = vod*sin(2*pi*2meg*time)
  let ca = 0
  let sa = 0
  meas tran ca integ cw from=2u to=6u
  meas tran sa integ sw from=2u to=6u
  let swing = 4*sqrt(ca^2 + sa^2)/4u
  echo "input $vpk_s V peak differential: $&swing Vppd out"
  wrdata thd_wave.txt vod
  let nit = $nit_s + 1
  set nit_s = $&nit
  if swing > 0
    if abs(swing/0.4 - 1) < 0.01
      set ok_s = 1
    else
      let k = 1
      if $nit_s > 1
        let k = ln(swing/$sw0_s)/ln($vpk_s/$vp0_s)
      end
      if k < 0.5
        let k = 0.5
      end
      if k > 4
        let k = 4
      end
      let vnew = $vpk_s*exp(ln(0.4/swing)/k)
      set vp0_s = $vpk_s
      set sw0_s = $&swing
      set vpk_s = $&vnew
    end
  else
    * no fundamental: stop
    set nit_s = 6
  end
  destroy all
end
if $ok_s = 1
  echo "input scaled to 400 mVppd out in $nit_s transient runs"
else
  echo "thd: output not brought within 1 % of 400 mVppd in $nit_s runs"
end
quit
.endc
.end
