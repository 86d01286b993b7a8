* power: OCOVA supply power, worst over vctrl 0, 1.65 and 3.3 V, from a settled transient
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=0
VIN    vin 0 dc 0
.control
set num_threads=1
* RUNNING WORST, COUNTS
set pw_s = 0
set npw_s = 0
* SETTLED TRANSIENT, LAST 5 US
foreach vc 0 1.65 3.3
  alter vctl dc = $vc
  tran 20n 20u 0 50n
  let iavg = 1
  let vddv = -1
  let vib = -1
  meas tran iavg avg i(vdd) from=15u to=20u
  meas tran vddv avg v(vdd) from=15u to=20u
  meas tran vib avg v(ibias) from=15u to=20u
  if iavg < 0
    if vddv > 0 & vib > 0
      let pw = -iavg*vddv*1e3
      let iref_ua = 10 - vib
      echo "vctrl $vc V: $&pw mW, V(ibias) $&vib V, reference current $&iref_ua uA"
      let npw = $npw_s + 1
      set npw_s = $&npw
      if pw > $pw_s
        set pw_s = $&pw
      end
    end
  end
  destroy all
end
* FIGURE: ALL THREE SETTINGS
if $npw_s = 3
  let p_mw = $pw_s
  echo "p_mw = $&p_mw"
else
  echo "power: only $npw_s of 3 settings measured: no figure"
end
quit
.endc
.end
