* startup: OCOVA start-up from a supply ramp, 0 to vdd in 1 us, at maximum gain (vctrl = 3.3 V)
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=3.3
VIN    vin 0 dc 0
.control
set num_threads=1
* RAMP 0 TO VDD, 1 US
op
let vddv = v(vdd)
set tramp = 1u
alter @vdd[pwl] = [ 0 0 $tramp $&vddv ]
tran 5n 60u 0 10n
* FINAL VALUES, SETTLED CHECK
let yp50 = -1
let yn50 = -1
let ypf = -1
let ynf = -1
meas tran yp50 find v(outp) at=50u
meas tran yn50 find v(outn) at=50u
meas tran ypf find v(outp) at=60u
meas tran ynf find v(outn) at=60u
let drift = max(abs(ypf-yp50), abs(ynf-yn50))
* LAST EXIT FROM THE 20 MV BAND
let err = max(abs(v(outp)-ypf), abs(v(outn)-ynf))
let tlast = -1
meas tran tlast when err=0.02 cross=last
echo "final outputs: $&ypf V, $&ynf V; drift over the last 10 us $&drift V; last 20 mV crossing at $&tlast s"
if ypf > 0
  if drift < 1m
    if tlast > 0
      let t_settle_us = (tlast - $tramp)*1e6
      * inside the band before the ramp ends: settled at its end
      if t_settle_us < 0
        let t_settle_us = 0
      end
      echo "t_settle_us = $&t_settle_us"
    else
      echo "startup: no crossing of the 20 mV band found: no figure"
    end
  else
    echo "startup: outputs not settled at 60 us: no figure"
  end
else
  echo "startup: final values not measured: no figure"
end
quit
.endc
.end
