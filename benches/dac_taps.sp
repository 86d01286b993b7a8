* dac_taps: OCOVA ramp DAC, linearity of the string from its 1024 taps (the mismatch run)
.include ../spice/rampdac.spice
* The taps carry the DAC's output at every code: the string's load is code-independent and the
* output path carries no DC current (checked at every corner by dac_sweep). No level shifters,
* so no latch: the inputs sit at code 0 and the operating point is the settled state.
VDD    vdd 0 {vdd}
VREF   vref_src 0 2.7
RREF   vref_src vref 100
XDUT   0 0 0 0 0 0 0 0 0 0 vref vout vdd 0 rampdac
XLC1   0 vout 0 0 sg13_hv_nmos w=4u l=1u
XLC2   0 vout 0 0 sg13_hv_nmos w=0.5u l=8u
.control
set num_threads=1
* source stepping first: dynamic gmin stepping takes about 5 times the iterations here
option gminsteps=0
* SAVED: the taps only; looking each up among all 17000 nodes costs 5 ms
foreach g 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  if $g > 0
    let k0 = 32*$g
    save xdut.r{$&k0}
  end
  foreach f 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    save xdut.xs{$g}.t{$f}
  end
end
op
let tap = vector(1024)*0
foreach g 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let k0 = 32*$g
  if $g > 0
    let tap[k0] = v(xdut.r{$&k0})
  end
  foreach f 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let tap[k0+$f] = v(xdut.xs{$g}.t{$f})
  end
end
let lsbe = (tap[1023] - tap[0])/1023
if lsbe > 0.9*2.7/1024
  let dnl = (tap[1,1023] - tap[0,1022])/lsbe - 1
  let idx = vector(1024)
  let inl = (tap - tap[0])/lsbe - idx
  let dnl_min_lsb = vecmin(dnl)
  let dnl_max = vecmax(dnl)
  let inl_max_lsb = vecmax(abs(inl))
  echo "end-point LSB $&lsbe V; DNL up to $&dnl_max"
  echo "dnl_min_lsb = $&dnl_min_lsb"
  echo "inl_max_lsb = $&inl_max_lsb"
else
  echo "dac_taps: the string was not read ($&lsbe V a step): no figure"
end
quit
.endc
.end
