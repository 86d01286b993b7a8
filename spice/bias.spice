* bias: OCOVA shared bias chain: the reference diode on ibias and the vbp, vbpc diodes, with pd
.subckt bias ibias vbp vbpc pd vdd vss
* NMOS reference diode: W/L = 3 puts V(ibias) near 0.85 V at 9.15 uA (R3: the pin sits low,
* so the bench's 1 Mohm steals only 0.85 uA); L = 2 um for matching and output resistance.
* One diode on the pin however many channels hang on vbp, vbpc (design review R22).
XMR0   ibias ibias vss vss sg13_hv_nmos w=6u l=2u ng=1
* two copies of the reference: one into the PMOS diode, one into the cascode-bias diode
XMR1   vbp   ibias vss vss sg13_hv_nmos w=6u l=2u ng=1
XMR2   vbpc  ibias vss vss sg13_hv_nmos w=6u l=2u ng=1
* PMOS diode unit, L = 2 um: Vov about 0.35 V (strong inversion) so the tails' flicker and
* thermal noise stays small against the input pair's; its cascode matches the tails' VDS.
XMP0   n0    vbp   vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XMP0C  vbp   vbpc  n0  vdd sg13_hv_pmos w=8u l=1u ng=1
* cascode-bias diode at one fifth of a unit: VSG larger by about 1.2 Vov, which leaves
* each mirror device about 0.4 V of VDS (above its 0.35 V Vdsat) under its cascode.
XMPC   vbpc  vbpc  vdd vdd sg13_hv_pmos w=1.6u l=2u ng=1
* POWER-DOWN (pd = vdd): the pin to vss takes the reference current off every NMOS copy, and
* vbp, vbpc at vdd turn off every PMOS mirror of the channels, ctrl and the DAC's neighbours.
* pdb is made here from pd; static CMOS, no current in either state.
XPDP   pdb   pd    vdd vdd sg13_hv_pmos w=1u l=0.4u     $ inverter: pd to pdb; minimum area
XPDN   pdb   pd    vss vss sg13_hv_nmos w=0.5u l=0.45u  $ drives three small gates only
XSIB   ibias pd    vss vss sg13_hv_nmos w=2u l=0.45u    $ the pin to vss: 10 uA at a few mV; off, it leaks pA against 9 uA
XSBP   vbp   pdb   vdd vdd sg13_hv_pmos w=2u l=0.4u     $ vbp to vdd: the PMOS diodes carry nothing once the pin is low
XSBC   vbpc  pdb   vdd vdd sg13_hv_pmos w=2u l=0.4u     $ vbpc to vdd: every cascode off too
.ends bias
