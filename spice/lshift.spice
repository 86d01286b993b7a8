* lshift: OCOVA level shifter, 1.2 V logic (vddl) to vdd, cross-coupled, y follows a
.subckt lshift a y vddl vdd vss
* INPUT INVERTER ON VDDL: ab = not a, the second pull-down's gate
* HV PMOS gives only 5.5 uA/um at VSG 1.08 V (ss_cold): 2 um charges MNB's 7 fF in ~0.5 ns
XPI    ab  a   vddl vddl sg13_hv_pmos w=2u l=0.4u     $ 11 uA at ss_cold, vddl 1.08 V
XNI    ab  a   vss  vss  sg13_hv_nmos w=0.5u l=0.45u  $ 25 uA/um at VGS 1.08 V: as fast as XPI
* CROSS-COUPLED PAIR: the pull-down at VGS = vddl must beat the PMOS at VSG = vdd
* ss_cold: HV NMOS 25 to 30 uA/um at VGS 1.08 V; HV PMOS 141 uA/um at VSG 3.0 V and
* L = 0.4 um, so the PMOS gets L = 1 um and W = 0.5 um (about 30 uA) against 110 uA here
XNA    yb  a   vss  vss  sg13_hv_nmos w=4u l=0.45u    $ 4 x the PMOS current at ss_cold: flips
XNB    yt  ab  vss  vss  sg13_hv_nmos w=4u l=0.45u    $ matched to XNA: both edges alike
XPA    yb  yt  vdd  vdd  sg13_hv_pmos w=0.5u l=1u     $ weak: loses to XNA; long L halves its current
XPB    yt  yb  vdd  vdd  sg13_hv_pmos w=0.5u l=1u     $ matched to XPA
* OUTPUT BUFFER ON VDD, from yt: each edge then passes one fast pull-down and one slow step
* (a rising: XNA, then XPB charges yt; a falling: the vddl inverter, then XNB), so both edges
* take about the same time and the ten bits of a code change land together in rampdac
XNO1   yo  yt  vss  vss  sg13_hv_nmos w=0.5u l=0.45u  $ small: light load on the latch node
XPO1   yo  yt  vdd  vdd  sg13_hv_pmos w=1u l=0.4u     $ twice the NMOS: rise like fall
XNO2   y   yo  vss  vss  sg13_hv_nmos w=1u l=0.45u    $ drives rampdac's input gate and wire
XPO2   y   yo  vdd  vdd  sg13_hv_pmos w=2u l=0.4u     $ twice the NMOS: rise like fall
* the buffer's gate on yt is matched on yb, so both latch nodes carry the same load
XNOD   vss yb  vss  vss  sg13_hv_nmos w=0.5u l=0.45u  $ dummy gate load, as XNO1
XPOD   vdd yb  vdd  vdd  sg13_hv_pmos w=1u l=0.4u     $ dummy gate load, as XPO1
.ends lshift
