* tailmirror: OCOVA input-pair tails, cascoded PMOS copies of the shared bias (vbp, vbpc)
.subckt tailmirror sa sb vbp vbpc vdd vss
* tails: 9.5 units of the bias cell's 8 um / 2 um diode each = 90 uA into sa and sb;
* cascoded, output resistance > 100 Mohm, 1.4 V of headroom at 3.0 V for two 0.35 V
* saturation voltages. Off in power-down: the bias cell puts vbp and vbpc at vdd.
XMTA   ta    vbp   vdd vdd sg13_hv_pmos w=76u l=2u ng=4
XMTAC  sa    vbpc  ta  vdd sg13_hv_pmos w=76u l=1u ng=4
XMTB   tb    vbp   vdd vdd sg13_hv_pmos w=76u l=2u ng=4
XMTBC  sb    vbpc  tb  vdd sg13_hv_pmos w=76u l=1u ng=4
.ends tailmirror
