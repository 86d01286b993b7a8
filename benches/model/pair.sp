* model pair: inpair's differential drain current against vn and vp, and gm1, at f0
* SUPPLY AND BIAS (the architecture, Bench fixture)
VDD    vdd 0 {vdd}
IBIAS  0 ibias 10u
RBIAS  ibias 0 1meg
CBIAS  ibias 0 1p
XB     ibias vbp vbpc 0 vdd 0 bias
XT     sa sb vbp vbpc vdd 0 tailmirror
* PAIR: 1 V differential at the gates, drains held at the TIA's input level
VCM    cm 0 0.8
VIP    inp cm dc 0 ac 0.5
VIN    inn cm dc 0 ac 0.5 180
VN     vn 0 {vn0}
VP     vp 0 {vp0}
XP     inp inn sa sb xa xb vn vp vdd 0 inpair
VXA    xa 0 {vx}
VXB    xb 0 {vx}
* sources shorted for gm1 alone; 1 Tohm otherwise
RSH    sa sb 1e12
* RUN PARAMETERS: vx, f0, vstep, nstep; vn0 and vp0, ctrl's outputs at vctrl = 0; vnstart and
* vpstart, each sweep's first gate voltage (0, or one vctrl's vn and vp with nstep = 0 for
* the thd bench's point model) (written by ocova.model)
.include params.inc
.csparam f0c={f0}
.csparam vstepc={vstep}
.csparam nstepc={nstep}
.csparam vn0c={vn0}
.csparam vp0c={vp0}
.csparam vnstartc={vnstart}
.csparam vpstartc={vpstart}
.control
set num_threads=1
set numdgt=12
op
let vs_v = (v(sa) + v(sb))/2
echo "vs_v" > pair_op.txt
echo "$&vs_v" >> pair_op.txt
* GM1: SOURCES SHORTED
alter rsh = 1e-3
ac lin 1 $&f0c $&f0c
let id = -(i(vxa) - i(vxb))
let idr = real(id)
let idi = imag(id)
echo "id_re id_im" > pair_short.txt
echo "$&idr $&idi" >> pair_short.txt
alter rsh = 1e12
* OFF STATE: MN AND MP AT THE LAW'S START (vctrl = 0)
ac lin 1 $&f0c $&f0c
let id = -(i(vxa) - i(vxb))
let idr = real(id)
let idi = imag(id)
echo "id_re id_im" > pair_off.txt
echo "$&idr $&idi" >> pair_off.txt
destroy all
* MN: vn from vnstart in nstep steps, vp at its start
echo "vn id_re id_im" > pair_vn.txt
set k_s = 0
dowhile $k_s <= $&nstepc
  let vg = $&vnstartc + $k_s*$&vstepc
  alter vn dc = $&vg
  ac lin 1 $&f0c $&f0c
  let id = -(i(vxa) - i(vxb))
  let idr = real(id)
  let idi = imag(id)
  echo "$&vg $&idr $&idi" >> pair_vn.txt
  let kn = $k_s + 1
  set k_s = "$&kn"
  destroy all
end
alter vn dc = $&vn0c
* MP: vp from vpstart in nstep steps, vn at its start
echo "vp id_re id_im" > pair_vp.txt
set k_s = 0
dowhile $k_s <= $&nstepc
  let vg = $&vpstartc + $k_s*$&vstepc
  alter vp dc = $&vg
  ac lin 1 $&f0c $&f0c
  let id = -(i(vxa) - i(vxb))
  let idr = real(id)
  let idi = imag(id)
  echo "$&vg $&idr $&idi" >> pair_vp.txt
  let kn = $k_s + 1
  set k_s = "$&kn"
  destroy all
end
quit
.endc
.end
