* op: OCOVA operating point (design review R2), at vctrl = 3.3 V and 0 V.
* Prints V(vcmfb); the saturation margin |VDS| - |VDSAT| of every DDA device (inputs,
* references, tails' cascodes and the NMOS mirror), worst as dda_sat_mv; and the output
* common mode against vcmref, worst as ycm_err_mv. The CMFB drives the bleed gates, so
* V(vcmfb) must sit inside the DDA's range at every corner.
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=3.3
VIN    vin 0 dc 0
.control
set num_threads=1
* running worst values start outside any result; counts at 0
set sat_s = 9999
set ycm_s = 0
set nop_s = 0
foreach vc 3.3 0
  alter vctl dc = $vc
  op
  let vcmfb_v = v(xdut.vcmfb)
  let ycm_mv = abs((v(outp)+v(outn))/2 - v(xdut.xcm.vcmref))*1e3
  let m_a = abs(@n.xdut.xcm.xma.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcm.xma.nsg13_hv_pmos[vdss])
  let m_b = abs(@n.xdut.xcm.xmb.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcm.xmb.nsg13_hv_pmos[vdss])
  let m_r1 = abs(@n.xdut.xcm.xmr1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcm.xmr1.nsg13_hv_pmos[vdss])
  let m_r2 = abs(@n.xdut.xcm.xmr2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcm.xmr2.nsg13_hv_pmos[vdss])
  let m_t1 = abs(@n.xdut.xcm.xmt1c.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcm.xmt1c.nsg13_hv_pmos[vdss])
  let m_t2 = abs(@n.xdut.xcm.xmt2c.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcm.xmt2c.nsg13_hv_pmos[vdss])
  let m_n1 = abs(@n.xdut.xcm.xmn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcm.xmn1.nsg13_hv_nmos[vdss])
  let m_n2 = abs(@n.xdut.xcm.xmn2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcm.xmn2.nsg13_hv_nmos[vdss])
  let msat = min(min(min(m_a, m_b), min(m_r1, m_r2)), min(min(m_t1, m_t2), min(m_n1, m_n2)))*1e3
  echo "margins (V): inputs $&m_a $&m_b, references $&m_r1 $&m_r2, tail cascodes $&m_t1 $&m_t2, mirror $&m_n1 $&m_n2"
  let vs = v(xdut.sa)
  echo "vctrl $vc V: V(vcmfb) $&vcmfb_v V, V(sa) $&vs V, DDA saturation margin $&msat mV, |ycm - vcmref| $&ycm_mv mV"
  * counted only when both figures exist (a failed let leaves nop undefined, so the set fails)
  let nop = $nop_s + 1 + 0*msat + 0*ycm_mv
  set nop_s = $&nop
  if msat < $sat_s
    set sat_s = $&msat
  end
  if ycm_mv > $ycm_s
    set ycm_s = $&ycm_mv
  end
  destroy all
end
if $nop_s = 2
  let dda_sat_mv = $sat_s
  let ycm_err_mv = $ycm_s
  echo "dda_sat_mv = $&dda_sat_mv"
  echo "ycm_err_mv = $&ycm_err_mv"
else
  echo "op: only $nop_s of 2 operating points read: no figure"
end
quit
.endc
.end
