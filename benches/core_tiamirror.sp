* core_tiamirror: tiamirror's current ratio I(M4)/I(M3) on each side
* I3 = 7.5 uA into each diode; each y held at its own x level, as the CMFB holds y at
* vcmref, a diode unit of M3 at the same current. Figure: ratio, the side farther from 8.
VDD    vdd 0 {vdd}
IXA    vdd xa 7.5u
IXB    vdd xb 7.5u
* y copies x through a zero-volt probe
EYA    yas 0 xa 0 1
VYA    yas ya 0
EYB    ybs 0 xb 0 1
VYB    ybs yb 0
XDUT   xa ya xb yb 0 tiamirror
.control
set num_threads=1
op
let ra = i(vya)/7.5u
let rb = i(vyb)/7.5u
let vxa = v(xa)
echo "side a: $&ra, side b: $&rb, V(xa) $&vxa V"
if abs(ra - 8) > abs(rb - 8)
  let ratio = ra
else
  let ratio = rb
end
echo "ratio = $&ratio"
quit
.endc
.end
