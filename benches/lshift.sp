* lshift: OCOVA level shifter, delay of both edges and static current in both states
.include ../spice/lshift.spice
* SUPPLIES: the shifter's own, so its currents are read alone
VDD    vdd  0 {vdd}
VDDL   vddl 0 {vddl}
* INPUT: a 1.2 V standard cell's edge, 0.3 ns, through 200 ohm; a rises at 20 ns, falls at 60 ns
VA     a_src 0 pwl(0 0 20n 0 20.3n {vddl} 60n {vddl} 60.3n 0)
RA     a_src a 200
* LOAD: rampdac's bit input (one inverter, about 8 fF of gate) and its wire
CL     y 0 20f
XDUT   a y vddl vdd 0 lshift
.control
set num_threads=1
tran 10p 100n 0 100p
* DELAY: a at vddl/2 to y at vdd/2, each edge
let vhl = 1
let vhh = 1
let tr = -1
let tf = -1
meas tran vhl find v(vddl) at=1n
meas tran vhh find v(vdd) at=1n
let hl = vhl/2
let hh = vhh/2
meas tran tr trig v(a) val=$&hl rise=1 targ v(y) val=$&hh rise=1
meas tran tf trig v(a) val=$&hl fall=1 targ v(y) val=$&hh fall=1
* STATIC CURRENT: settled states, a high (45 to 58 ns) and a low (85 to 98 ns); both supplies;
* 1 A until measured, so a failed measure gives no figure
let ih1 = 1
let il1 = 1
let ih0 = 1
let il0 = 1
meas tran ih1 avg i(vdd) from=45n to=58n
meas tran il1 avg i(vddl) from=45n to=58n
meas tran ih0 avg i(vdd) from=85n to=98n
meas tran il0 avg i(vddl) from=85n to=98n
* STATES: y must sit at its rail in each window, else the figures mean nothing
let yhi = 0
let ylo = 1
meas tran yhi min v(y) from=45n to=58n
meas tran ylo max v(y) from=85n to=98n
let ok = 1
if yhi < 0.9*vhh
  echo "lshift: y not high with a high ($&yhi V): no figure"
  let ok = 0
end
if ylo > 0.1*vhh
  echo "lshift: y not low with a low ($&ylo V): no figure"
  let ok = 0
end
if abs(ih1) > 1m | abs(il1) > 1m | abs(ih0) > 1m | abs(il0) > 1m
  echo "lshift: a supply current was not measured: no figure"
  let ok = 0
end
if tr <= 0 | tf <= 0
  echo "lshift: an edge was not measured: no figure"
  let ok = 0
end
if ok = 1
  let t_delay_ns = max(tr, tf)*1e9
  let tr_ns = tr*1e9
  let tf_ns = tf*1e9
  let s1 = (abs(ih1) + abs(il1))*1e9
  let s0 = (abs(ih0) + abs(il0))*1e9
  let i_static_na = max(s1, s0)
  echo "rise $&tr_ns ns, fall $&tf_ns ns; static a high $&s1 nA, a low $&s0 nA"
  echo "t_delay_ns = $&t_delay_ns"
  echo "i_static_na = $&i_static_na"
end
quit
.endc
.end
