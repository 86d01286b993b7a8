* inpair: PMOS input pair of OCOVA with its triode degeneration MN || (MPa + MPb).
* M1a, M1b at 90 uA each: the HV PMOS reaches gm/ID ~ 25 only deep in weak inversion (27 C,
* gm/ID tables), so at a usable size it sits in moderate inversion: W = 320 um, L = 0.5 um
* (ng 16 of 20 um) gives gm1 = 1.34 mS (gm/ID = 14.8) at vs = 1.47 V; W*L = 160 um^2 each.
* gm1 = 1.6 mS would need W = 640 um and 0.7 pF of gate.
* Each half is two instances of 160 um (the 2x2 common centroid), each with its own
* mismatch draw; the n-well of each is tied to its own source (no body effect).
.subckt inpair inp inn sa sb xa xb vn vp vdd vss
XM1A1  xa inp sa sa sg13_hv_pmos w=160u l=0.5u ng=8
XM1A2  xa inp sa sa sg13_hv_pmos w=160u l=0.5u ng=8
XM1B1  xb inn sb sb sg13_hv_pmos w=160u l=0.5u ng=8
XM1B2  xb inn sb sb sg13_hv_pmos w=160u l=0.5u ng=8
* MN: HV NMOS in triode between sa and sb, body at vss. W/L = 40 gives 3.5 mS at vn = 3.0 V
* (tt, vs = 1.5 V) and still 1.06 mS at ss_cold with vn = 2.7 V.
XMN    sa vn sb vss sg13_hv_nmos w=20u l=0.5u ng=4
* MP: two series halves, drains joined at the middle, each in its own n-well tied to its
* outer source (sa or sb). A well at vdd (VSB = 1.8 V) raised |Vtp| to about 1.2 V and left
* MP at 8 uS for vp = 0.3 V (docs failures). Each half W/L = 240: 3.1 mS for the pair at
* vp = 0.3 V (tt), 2.8 mS at ss_cold, so MP alone nearly holds G_deg at ss_cold.
XMPA   mp vp sa sa sg13_hv_pmos w=120u l=0.5u ng=8
XMPB   mp vp sb sb sg13_hv_pmos w=120u l=0.5u ng=8
.ends inpair
