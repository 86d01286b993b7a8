* ctrl: OCOVA gain-control conditioner
.subckt ctrl vctrl inp inn vn vp vbp vbpc pd vdd vss

* NMOS BIAS LINE
XPB1  pb1   vbp   vdd  vdd  sg13_hv_pmos w=1u l=2u      $ 1/8 tail-mirror unit
XPB2  nbias vbpc  pb1  vdd  sg13_hv_pmos w=1u l=1u      $ cascode: copies the unit
XNB   nbias nbias vss  vss  sg13_hv_nmos w=1u l=2u      $ 1.3 uA; L like its copies

* INPUT-PAIR REPLICA: VS
XTA1  ta    vbp   vdd  vdd  sg13_hv_pmos w=2u l=2u      $ quarter unit, 2.4 uA
XTA2  sra   vbpc  ta   vdd  sg13_hv_pmos w=2u l=1u      $ cascode: tail independent of vs
XTB1  tb    vbp   vdd  vdd  sg13_hv_pmos w=2u l=2u      $ as XTA1
XTB2  srb   vbpc  tb   vdd  sg13_hv_pmos w=2u l=1u      $ as XTA2
XM1RA xr    inp   sra  sra  sg13_hv_pmos w=8u l=0.5u    $ 1/40 of M1, M1's density
XM1RB xr    inn   srb  srb  sg13_hv_pmos w=8u l=0.5u    $ as XM1RA
XNXR  xr    xr    vss  vss  sg13_hv_nmos w=2u l=1u      $ drains near x: M1's VSD
* averaging: 196 k each; the signal current between the replicas stays ~20 % of their bias, so they do not rectify (second review, case 1)
XRSA  sra   vsm   vss  rsil w=0.5u l=14000u             $ 14 mm: 196 k
XRSB  srb   vsm   vss  rsil w=0.5u l=14000u             $ matched to XRSA

* VS BUFFER: vsb = vsm, sinks the law's return currents (design review R12)
* vsm sees gates only; every current of the law and of the markers returns into vsb.
XB1T  b1t   vbp   vdd  vdd  sg13_hv_pmos w=1u l=2u      $ 1.2 uA tail, no cascode: headroom at 3.0 V
XB1P  b1d   vsbf  b1t  b1t  sg13_hv_pmos w=16u l=2u     $ feedback side; 32 um^2: offset
XB1M  b1o   vsm   b1t  b1t  sg13_hv_pmos w=16u l=2u     $ matched to XB1P
XB1D  b1d   b1d   vss  vss  sg13_hv_nmos w=4u l=4u      $ 16 um^2 load: offset
XB1L  b1o   b1d   vss  vss  sg13_hv_nmos w=4u l=4u      $ matched to XB1D
XB1O  vsb   b1o   vss  vss  sg13_hv_nmos w=8u l=2u      $ sinks up to ~10 uA; small gate: B1 second pole
XB1K1 b1k   vbp   vdd  vdd  sg13_hv_pmos w=2u l=2u      $ 2.4 uA: XB1O's gm, B1's second pole
XB1K2 vsb   vbpc  b1k  vdd  sg13_hv_pmos w=2u l=1u      $ cascode: keep-alive independent of vsb
XB1C  vsb   b1o   cap_cmim w=34u l=34u                  $ 1.7 pF Miller: crossover ~1 MHz
VB1F  vsbf  vsb   dc 0 ac 0                             $ loop probe: feedback wire to a gate

* MN AND MP REPLICAS: WINDOW EDGES, START OF VP
XPNR1 nr    vbp   vdd  vdd  sg13_hv_pmos w=0.5u l=2u    $ 0.6 uA; no cascode: nr at 2.56 V, ss_cold
XMNR  nr    nr    vsb  vss  sg13_hv_nmos w=4u l=0.5u    $ nr = vs + Vtn(VSB); limiter gate
XMPR1 pr    pr    vsb  vsb  sg13_hv_pmos w=120u l=0.5u ng=8  $ MP half's geometry
XMPR2 pr    pr    vsb  vsb  sg13_hv_pmos w=120u l=0.5u ng=8  $ four copies: 0.275 uA at MP density
XMPR3 pr    pr    vsb  vsb  sg13_hv_pmos w=120u l=0.5u ng=8  $ as XMPR2
XMPR4 pr    pr    vsb  vsb  sg13_hv_pmos w=120u l=0.5u ng=8  $ as XMPR2
XSPR  pr    nbias vss  vss  sg13_hv_nmos w=1u l=8.5u    $ 0.275 uA: 0.57 nA/um, start of vp
XMPT  pt    pt    vsb  vsb  sg13_hv_pmos w=4u l=0.5u    $ pt = vs - |Vtp| marker, 0.1 uA/um
XSPT  pt    nbias vss  vss  sg13_hv_nmos w=1u l=5.6u    $ 0.42 uA: 0.1 uA/um in XMPT

* START BUFFER: prb = pr, sources the law current (design review R12)
XB2T  b2t   vbp   vdd  vdd  sg13_hv_pmos w=1u l=2u      $ 1.2 uA tail
XB2P  b2d   prbf  b2t  b2t  sg13_hv_pmos w=16u l=2u     $ feedback side; 32 um^2: offset
XB2M  b2o   pr    b2t  b2t  sg13_hv_pmos w=16u l=2u     $ matched to XB2P
XB2D  b2d   b2d   vss  vss  sg13_hv_nmos w=4u l=4u      $ 16 um^2 load: offset
XB2L  b2o   b2d   vss  vss  sg13_hv_nmos w=4u l=4u      $ matched to XB2D
XB2O  prb   b2o   vss  vss  sg13_hv_nmos w=8u l=2u      $ sinks what the law leaves
XB2K1 b2k   vbp   vdd  vdd  sg13_hv_pmos w=2.5u l=2u    $ 3 uA: XB2O keeps at least ~3 uA; the push's I2 now returns into prb too
XB2K2 prb   vbpc  b2k  vdd  sg13_hv_pmos w=2.5u l=1u    $ cascode: ceiling independent of prb
XB2C  prb   z2    cap_cmim w=34u l=34u                  $ 1.7 pF Miller
XB2Z  z2    b2o   vss  rsil w=0.5u l=5000u              $ 70 k nulling: zero under XB2O's pole
VB2F  prbf  prb   dc 0 ac 0                             $ loop probe

* LAW: VP = PRB - R_P (2/7) I1
XC1   d1c   vctrl s1   vss  sg13_hv_nmos w=4u l=1u      $ gate-only control input
XC1S  d1    pd    d1c  vdd  sg13_hv_pmos w=4u l=0.4u    $ power-down: cuts I1, the one current not taken from vbp; on, a cascode on XC1
XRS1  s1    vss   vss  rsil w=0.5u l=35700u             $ 500 k: I1 0 to 4.5 uA
XD1   d1    d1    vdd  vdd  sg13_hv_pmos w=56u l=2u ng=7  $ 8u/2u units: low VSG, XC1 saturated at 3.0 V
XD1N  nd1   d1    vdd  vdd  sg13_hv_pmos w=8u l=2u      $ I1/7; 16 um^2 for matching
XND1  nd1   nd1   vss  vss  sg13_hv_nmos w=4u l=4u      $ 16 um^2: law mirror matching
XNS1  vp    nd1   vss  vss  sg13_hv_nmos w=8u l=4u ng=2  $ 2 I1/7 through R_P
XD1F  prb   d1    vdd  vdd  sg13_hv_pmos w=16u l=2u ng=2  $ 2 I1/7 fed into prb: B2 carries only the difference
XRP   prb   vp    vss  rsil w=0.5u l=25000u             $ 350 k: 0.2 V/V by value; the law reaches +11 to +18 dB by 2.0 V (R21)

* SPRINT: MORE VP SLOPE ONCE VP PASSES PT, WHERE MP LEAVES WEAK INVERSION
* loop gain 0.5 R_P / (R_D + 2/gm) = 0.5 x 350 k / (264 k + ~28 k), about 0.6, mostly a ratio
* of rsil: never regenerative; R_D scales with R_P
XST1  st1   vbp   vdd  vdd  sg13_hv_pmos w=4u l=4u      $ 2.4 uA each side; matched to XSQ
XST2  st2   vbp   vdd  vdd  sg13_hv_pmos w=4u l=4u      $ matched to XST1
XSA   na    vp    st1  st1  sg13_hv_pmos w=16u l=2u     $ weak inversion; 32 um^2: knee offset
XSB   vss   pt    st2  st2  sg13_hv_pmos w=16u l=2u     $ matched to XSA
XRD   st1   st2   vss  rsil w=0.5u l=18800u             $ R_D 264 k: sprint loop gain 0.6 with R_P = 350 k
XSQ   na    nbias vss  vss  sg13_hv_nmos w=4u l=4u      $ takes ~2.6 uA: knee at vp = pt
XNA   na    na    vss  vss  sg13_hv_nmos w=12u l=2u ng=6  $ I_S = I_A - 2.6 uA
XNSA  vp    na    vss  vss  sg13_hv_nmos w=6u l=2u ng=3  $ I_S/2 through R_P
XNAU  pa    na    vss  vss  sg13_hv_nmos w=4u l=2u ng=2  $ I_S/3
XPA   pa    pa    vdd  vdd  sg13_hv_pmos w=2u l=1u      $ diode: I_S/3 to vn
XPAU  vn    pa    vdd  vdd  sg13_hv_pmos w=2u l=1u      $ I_S/3 into vn: MN enters

* PUSH: FULL DRIVE BY VCTRL 2.6 V, WHATEVER VDD (design review R13, R21)
* referenced to prb (the start of vp, vs less MP's weak-inversion VSG), not to vdd: onset near
* prb + Vtn(VSB), 2.1 V (ff_cold) to 2.35 V (ss_hot), full gain by 2.25 to 2.55 V
XC2   d2    vctrl s2   vss  sg13_hv_nmos w=0.5u l=4u    $ small K: square-law onset, 0.1 V earlier than L = 8 um
XRS2  s2    prb   vss  rsil w=0.5u l=14000u             $ 196 k into prb (B2 sinks it): push at <= 0.16 dB a DAC code
XD2S  d2s   vbp   vdd  vdd  sg13_hv_pmos w=2u l=2u      $ two bias units: I2 at most ~2.6 uA, what both push sinks can take (ctrl budget)
XD2   d2    d2    d2s  vdd  sg13_hv_pmos w=4u l=1u ng=2 $ diode, 2 units: I2
XD2PS m3s   vbp   vdd  vdd  sg13_hv_pmos w=2u l=2u      $ matched to XD2S: the copy caps with it
XD2P  m3    d2    m3s  vdd  sg13_hv_pmos w=4u l=1u ng=2  $ I2
XS3   m3    nbias vss  vss  sg13_hv_nmos w=1u l=12u     $ ~0.22 uA threshold: the push starts gently, before the law flattens
XN3   m3    m3    vss  vss  sg13_hv_nmos w=1u l=1u      $ takes I2 - 0.45 uA
XNS3  n3c   m3    vss  vss  sg13_hv_nmos w=1u l=1u      $ 1x: a gentle onset at the hot corners (R1 slope)
XNS3L vp    nbias n3c  vss  sg13_hv_nmos w=1.5u l=2u    $ caps the vp push at 2 uA (vp's own headroom stops it near 1 uA)
XN3U  n3l   m3    vss  vss  sg13_hv_nmos w=1u l=1u      $ 1x copy for the vn push
XN3L  p3    nbias n3l  vss  sg13_hv_nmos w=1u l=2u      $ caps the vn push at 1.3 uA
XP3   p3    p3    vdd  vdd  sg13_hv_pmos w=2u l=1u      $ diode for the vn push
XP3U  vn    p3    vdd  vdd  sg13_hv_pmos w=4u l=1u ng=2  $ 2x into vn

* VN GENERATOR: VN = VS + VGS(MN REPLICA)
XMNGA vn    vn    gn   vss  sg13_hv_nmos w=1u l=0.5u    $ MN's L and body
XMNGB vn    vn    gn   vss  sg13_hv_nmos w=1u l=0.5u    $ second replica, same size
XNL   gn    nr    vsb  vss  sg13_hv_nmos w=12u l=0.5u   $ limiter: vn to the rail past ~2 uA
XSNG  vn    nbias vss  vss  sg13_hv_nmos w=1u l=40u     $ ~30 nA: defines vn, no dead band
* POWER-DOWN: every other branch is a copy of vbp, which the bias cell puts at vdd; vn, the
* MN gates of every channel, would then float: held at vss (MN off)
XVNP  vn    pd    vss  vss  sg13_hv_nmos w=1u l=0.45u   $ pulls vn low; off, ~2 fF on vn
.ends ctrl
