* cmfb: OCOVA common-mode feedback, differential-difference pair
.subckt cmfb ya yb vcmfb vbp vbpc pd vdd vss
* vcmref: a diode unit of M3 (W = 8u, L = 0.5u) fed at I_L/alpha = 7.5 uA (0.79 bias units,
* W = 6.3 um), so it sits where x sits and Rf carries no DC (R2, R6).
XMRP   rp   vbp  vdd vdd sg13_hv_pmos w=6.3u l=2u ng=1
XMRPC  vcmref vbpc rp vdd sg13_hv_pmos w=6.3u l=1u ng=1
XMREF  vcmref vcmref vss vss sg13_hv_nmos w=8u l=0.5u ng=1
* DDA tails: 0.25 unit each (W = 2 um), ~2.4 uA: low gm keeps the CMFB crossover below a
* quarter of the TIA common-mode crossover with a small compensation capacitor.
XMT1   t1   vbp  vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XMT1C  s1   vbpc t1  vdd sg13_hv_pmos w=2u l=1u ng=1
XMT2   t2   vbp  vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XMT2C  s2   vbpc t2  vdd sg13_hv_pmos w=2u l=1u ng=1
* input pairs: W = 1 um, L = 3 um at 1.2 uA (moderate inversion): VSG ~ 1.1 V lifts s1, s2 so
* the y-side devices keep VSD above their saturation voltage with vcmfb at 1.15 to 1.25 V at
* every corner (worst margin 0.15 V, ff_hot); W = 4u/1u and then 2u/2u left them in triode at
* ss_hot and ff_hot (docs failures).
XMA    do    ya     s1 s1 sg13_hv_pmos w=1u l=3u ng=1
XMR1   dp    vcmref s1 s1 sg13_hv_pmos w=1u l=3u ng=1
XMB    do    yb     s2 s2 sg13_hv_pmos w=1u l=3u ng=1
XMR2   dp    vcmref s2 s2 sg13_hv_pmos w=1u l=3u ng=1
* NMOS mirror load, L = 2 um for output resistance (DDA gain ~ 100)
XMN1   dp    dp  vss vss sg13_hv_nmos w=2u l=2u ng=1
XMN2   do    dp  vss vss sg13_hv_nmos w=2u l=2u ng=1
* power-down: the DDA's tails are off (vbp at vdd) and its output would float; holding it at
* vss turns the bleeds off and gives the loop one defined state to start from on release
XSPD   do    pd   vss vss sg13_hv_nmos w=1u l=0.45u  $ small: pulls 1.9 pF down in ~0.1 us; off, its drain adds ~2 fF to vcmfb's 1.9 pF
* loop probe (0 V, 0 A; the loop bench sets their AC values): the DDA output do drives the
* bleed gates through this wire only, so the CMFB loop is broken here
VPC    vcmfb do dc 0 ac 0
IPC    vss do dc 0 ac 0
* compensation at vcmfb: 1.5 pF of MIM (32 x 32 um) with the bleed gates (~0.45 pF) sets the
* CMFB loop's dominant pole
XCC    vcmfb vss cap_cmim w=32u l=32u
.ends cmfb
