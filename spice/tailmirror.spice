* tailmirror: OCOVA bias chain and input-pair tails
.subckt tailmirror ibias sa sb vbp vbpc vdd vss
* NMOS reference diode: W/L = 3 puts V(ibias) near 0.85 V at 9.15 uA (R3: the pin sits low,
* so the bench's 1 Mohm steals only 0.85 uA); L = 2 um for matching and output resistance.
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
* tails: 9.5 units each = 90 uA into sa and sb; cascoded, output resistance > 100 Mohm,
* 1.4 V of headroom at 3.0 V for two 0.35 V saturation voltages.
XMTA   ta    vbp   vdd vdd sg13_hv_pmos w=76u l=2u ng=4
XMTAC  sa    vbpc  ta  vdd sg13_hv_pmos w=76u l=1u ng=4
XMTB   tb    vbp   vdd vdd sg13_hv_pmos w=76u l=2u ng=4
XMTBC  sb    vbpc  tb  vdd sg13_hv_pmos w=76u l=1u ng=4
.ends tailmirror
