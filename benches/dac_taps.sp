* dac_taps: OCOVA ramp DAC, every code's voltage from the fine string on each coarse unit (the mismatch run)
.include ../spice/rampdac.spice
* Code 32k + f is the fine string's node f while coarse unit k is selected: the tree and the
* output carry no DC current (checked at every corner by dac_sweep), so the 32 operating
* points of a DC sweep over k (d9..d5) give all 1024 codes with the decoder, every coarse
* switch and the loading of the fine string in place. No level shifters (no latch): ideal
* code bits at 0 or vdd; the fine bits stay at 0.
VDD    vdd 0 {vdd}
VREF   vref_src 0 2.7
RREF   vref_src vref 100
* COARSE CODE k from one swept source, in Gray code as tgc_ramp sends it: bit b of k xor k/2
* on d<5+b> (the difference of bits b and b+1 of k), at vdd or 0
VK     kc 0 0
BD5    d5 0 v = {vdd}*abs((floor((v(kc)+0.5)/1) - 2*floor((v(kc)+0.5)/2)) - (floor((v(kc)+0.5)/2) - 2*floor((v(kc)+0.5)/4)))
BD6    d6 0 v = {vdd}*abs((floor((v(kc)+0.5)/2) - 2*floor((v(kc)+0.5)/4)) - (floor((v(kc)+0.5)/4) - 2*floor((v(kc)+0.5)/8)))
BD7    d7 0 v = {vdd}*abs((floor((v(kc)+0.5)/4) - 2*floor((v(kc)+0.5)/8)) - (floor((v(kc)+0.5)/8) - 2*floor((v(kc)+0.5)/16)))
BD8    d8 0 v = {vdd}*abs((floor((v(kc)+0.5)/8) - 2*floor((v(kc)+0.5)/16)) - (floor((v(kc)+0.5)/16) - 2*floor((v(kc)+0.5)/32)))
BD9    d9 0 v = {vdd}*(floor((v(kc)+0.5)/16) - 2*floor((v(kc)+0.5)/32))
XDUT   d9 d8 d7 d6 d5 0 0 0 0 0 vref vout 0 vdd 0 rampdac
XLC1   0 vout 0 0 sg13_hv_nmos w=4u l=1u
XLC2   0 vout 0 0 sg13_hv_nmos w=0.5u l=8u
.control
set num_threads=1
* SAVED: the fine string's nodes (f0 is FB, f32 is FT), the coarse nodes, vref and its current
save vref i(vref) xdut.f32 xdut.vrt
foreach f 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  save xdut.f{$f}
  if $f > 0
    save xdut.nc{$f}
  end
end
dc VK 0 31 1
let lsb0 = 2.7/1024
let ok = 1
if length(v(xdut.f0)) <> 32
  echo "dac_taps: the sweep did not reach all 32 coarse codes: no figure"
  let ok = 0
  quit
end
* DECODING: at coarse code k, FB must sit on N_k and FT on N_k+1 (within 1 LSB: the end
* switches drop a fraction of an LSB); a wrong or missing line puts the string elsewhere
let derr = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let nlo = 0
  if $k > 0
    let nlo = v(xdut.nc{$k})[$k]
  end
  let k1 = $k + 1
  if $k < 31
    let nhi = v(xdut.nc{$&k1})[$k]
  else
    let nhi = v(xdut.vrt)[$k]
  end
  let e1 = abs(v(xdut.f0)[$k] - nlo)/lsb0
  let e2 = abs(v(xdut.f32)[$k] - nhi)/lsb0
  if e1 > derr
    let derr = e1
  end
  if e2 > derr
    let derr = e2
  end
end
echo "ends of the fine string against their coarse nodes: worst $&derr LSB"
if derr > 1
  echo "dac_taps: a coarse code did not put the fine string on its unit: no figure"
  let ok = 0
end
* EVERY CODE: tap[32k + f] = node f at coarse code k
let tap = vector(1024)*0
foreach f 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let k = 0
  while k < 32
    let tap[32*k + $f] = v(xdut.f{$f})[k]
    let k = k + 1
  end
end
* LOAD ON VREF: its current over the 32 coarse codes
let ivr = abs(i(vref))
let ivspread = (vecmax(ivr) - vecmin(ivr))/vecmax(ivr)*1e6
let iv0 = ivr[0]*1e6
echo "vref current $&iv0 uA at coarse code 0; spread over the 32 coarse codes $&ivspread ppm"
let lsbe = (tap[1023] - tap[0])/1023
if lsbe < 0.9*lsb0
  echo "dac_taps: the codes were not read ($&lsbe V a step): no figure"
  let ok = 0
end
if ok = 1
  let dnl = (tap[1,1023] - tap[0,1022])/lsbe - 1
  let idx = vector(1024)
  let inl = (tap - tap[0])/lsbe - idx
  let dnl_min_lsb = vecmin(dnl)
  let dnl_max = vecmax(dnl)
  let inl_max_lsb = vecmax(abs(inl))
  echo "end-point LSB $&lsbe V; DNL up to $&dnl_max"
  echo "dnl_min_lsb = $&dnl_min_lsb"
  echo "inl_max_lsb = $&inl_max_lsb"
end
quit
.endc
.end
