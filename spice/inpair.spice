* inpair: OCOVA PMOS input pair with MN || MP triode degeneration (drawn)
.subckt inpair inp inn sa sb xa xb vn vp vdd vss
* M1: 320 um / 0.5 um a side at 90 uA, gm1 1.34 mS (gm/ID 14.8, moderate inversion; 1.6 mS
* needs 640 um); two 160 um instances a side for the 2x2 centroid, each its own mismatch draw
XM1A1  xa inp sa sa sg13_hv_pmos w=160u l=0.5u ng=8
XM1A2  xa inp sa sa sg13_hv_pmos w=160u l=0.5u ng=8
XM1B1  xb inn sb sb sg13_hv_pmos w=160u l=0.5u ng=8
XM1B2  xb inn sb sb sg13_hv_pmos w=160u l=0.5u ng=8
* MN: HV NMOS in triode between sa and sb, body at vss. W/L = 40 gives 3.5 mS at vn = 3.0 V
* (tt, vs = 1.5 V) and still 1.06 mS at ss_cold with vn = 2.7 V.
XMN    sa vn sb vss sg13_hv_nmos w=20u l=0.5u ng=4
* MP: two series halves, drains joined at the middle, each in its own n-well tied to its
* outer source (sa or sb). A well at vdd (VSB = 1.8 V) raised |Vtp| to about 1.2 V and left
* MP at 8 uS for vp = 0.3 V (Design failures). Each half W/L = 240: 3.1 mS for the pair at
* vp = 0.3 V (tt), 2.8 mS at ss_cold, so MP alone nearly holds G_deg at ss_cold.
XMPA   mp vp sa sa sg13_hv_pmos w=120u l=0.5u ng=8
XMPB   mp vp sb sb sg13_hv_pmos w=120u l=0.5u ng=8
.ends inpair
