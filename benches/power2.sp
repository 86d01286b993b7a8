* power2: OCOVA power of vga2 with the ramp DAC on vctrl (the ten level shifters and pd's included), worst over codes 0, 512, 1023, from a settled transient
.include ../spice/tia.spice
.include ../spice/vga2.spice
* no shared supply resistance here (1 uohm)
.param rsup=1e-6
.param vddl=1.2
.include fixture_pd.inc
VIN    vin 0 dc 0
VIN2   vin2 0 dc 0
.option gmin=1e-15
.control
set num_threads=1
set pw_s = 0
set npw_s = 0
* codes as the logic sends them: d9..d5 in Gray code. 0: all 0; 512: b9..b5 = 10000, Gray 11000;
* 1023: b9..b5 = 11111, Gray 10000, d4..d0 = 11111
foreach cd 0 512 1023
  let b9 = 0
  let b8 = 0
  let bf = 0
  if $cd = 512
    let b9 = 1
    let b8 = 1
  end
  if $cd = 1023
    let b9 = 1
    let bf = 1
  end
  op
  let vl = v(vddl)
  let h9 = b9*vl
  let h8 = b8*vl
  let hf = bf*vl
  alter va9 dc = $&h9
  alter va8 dc = $&h8
  alter va4 dc = $&hf
  alter va3 dc = $&hf
  alter va2 dc = $&hf
  alter va1 dc = $&hf
  alter va0 dc = $&hf
  tran 20n 20u 0 50n
  let iavg = 1
  let ivr = 1
  let vddv = -1
  let vct = -1
  meas tran iavg avg i(vdd) from=15u to=20u
  meas tran ivr avg i(vrefs) from=15u to=20u
  meas tran vddv avg v(vdd) from=15u to=20u
  meas tran vct avg v(vctrl) from=15u to=20u
  if iavg < 0 & ivr < 0 & vddv > 0
    let pw = (-iavg*vddv - ivr*2.7)*1e3
    let ivdd = -iavg*1e6
    let iref = -ivr*1e6
    echo "code $cd: vctrl $&vct V; vdd $&ivdd uA, vref $&iref uA: $&pw mW"
    let npw = $npw_s + 1
    set npw_s = $&npw
    if pw > $pw_s
      set pw_s = $&pw
    end
  else
    echo "code $cd: a current or the supply was not measured"
  end
  destroy all
end
if $npw_s = 3
  let p2_mw = $pw_s
  echo "p2_mw = $&p2_mw"
else
  echo "power2: only $npw_s of 3 codes measured: no figure"
end
quit
.endc
.end
