# Blocks

What each block file is, in the words its header comments used to carry (moved here when the
block files took a one-line title). The architecture gives the budgets; each device line carries the
reason for its size. The figures below are the first cut's, from its design runs of
2026-12-23 (gm/ID tables and scratch decks, not kept), as its comments gave them. ctrl is described in "ctrl: the gain-control conditioner".

## bias

bias: the shared bias chain of OCOVA (design review R22). The bench sources 10 uA into ibias through 1 Mohm || 1 pF, so the NMOS diode at ibias (about 0.85 V at tt) takes I_ref = 10 uA - V(ibias)/1 Mohm = 9.15 uA. A copy of it feeds a PMOS diode whose gate is vbp; a second copy feeds the cascode-bias diode vbpc. One PMOS "unit" (W = 8 um, L = 2 um at vbp, W = 8 um, L = 1 um at vbpc) carries about 9.5 uA in every block that takes vbp and vbpc (the NMOS copies run at a larger VDS than the diode, hence 9.5 rather than 9.15). There is one bias cell however many channels hang on vbp and vbpc: a second reference diode on the pin would halve every current. Power-down: pd (vdd) pulls ibias to vss and vbp, vbpc to vdd through three switches and an inverter of its own; in either state the cell draws no current of its own from vdd.

## tailmirror

tailmirror: the two cascoded PMOS tails of one channel, 9.5 units = 90 uA each into sa and sb, copies of the bias cell's diodes. In power-down they are off (vbp, vbpc at vdd).

## inpair

inpair: PMOS input pair of OCOVA with its triode degeneration MN || (MPa + MPb). M1a, M1b at 90 uA each: the HV PMOS reaches gm/ID ~ 25 only deep in weak inversion (27 C, gm/ID tables), so at a usable size it sits in moderate inversion: W = 320 um, L = 0.5 um (ng 16 of 20 um) gives gm1 = 1.34 mS (gm/ID = 14.8) at vs = 1.47 V; W*L = 160 um^2 each. gm1 = 1.6 mS would need W = 640 um and 0.7 pF of gate. Each half is two instances of 160 um (the 2x2 common centroid), each with its own mismatch draw; the n-well of each is tied to its own source (no body effect).

## tiamirror

tiamirror: the two current mirrors of OCOVA's transimpedance stages (drawn cell). M3 is a diode at x carrying I3 = I_L/alpha = 7.5 uA; M4 is alpha = 8 unit copies of M3 at y (60 uA). Unit: HV NMOS W = 8 um, L = 0.5 um: gm/ID = 16.4 at 7.5 uA, gm3 = 0.123 mS, VGS = 0.69 V, Cgg = 7.7 fF, so the nine gates at each x add only ~70 fF to C_x (the x pole sits at gm3/C_x). Each unit is its own instance: copies made with m share one mismatch draw. Dummies (gate, drain, source at vss) close both ends of the interdigitated row.

## cmfb

cmfb: OCOVA's common-mode feedback amplifier, a differential-difference pair. Two PMOS pairs compare ya and yb with vcmref; the ya, yb devices drain into the output side of an NMOS mirror, so when the output common mode rises vcmfb falls (raising vcmfb raises y through the bleeds and the TIA mirror: the DDA must invert). vcmfb drives the bleed gates.

## tia

tia: OCOVA's two current-mirror transimpedance stages (level above tiamirror; the deck .includes this file, signoff supplies tiamirror). Per side: M1's drain current enters x, the tiamirror diode M3 takes I3 = 7.5 uA, M4 (x8) sinks 60 uA at y, a fixed cascoded PMOS load sources I_L = 60 uA into y, and the NMOS bleed at x (gate vcmfb) takes I_T - I3. Rf from y to x closes the loop: Z_T = (alpha Rf - 1/gm3)/(1 + alpha) * T/(1 + T).

## vga

vga: the OCOVA top level, one channel: bias, tailmirror, inpair, tia, cmfb and ctrl. outp = ya, outn = yb (R7: the PMOS pair inverts into x and the current-mirror TIA inverts again, so ya follows inp). Ports: the specification's inp inn outp outn vctrl ibias vdd vss, then pd (0 V awake, vdd power-down). The deck .includes tia.spice and this file; signoff supplies the leaf cells.

## vga2

vga2: two channels, A and B, on one bias cell and one ctrl (the architecture, "Two channels, power-down, the model's level term (phase 5)"). Ports inp inn outp outn (channel A) inp2 inn2 outp2 outn2 (channel B) vctrl ibias vdd vss pd. ctrl's input-pair replica reads channel A's inputs; vn and vp drive both channels' MN and MP gates. Each channel's tails and loads take vdd through a 0 V probe (VTA, VLA, VTB, VLB) so that the op2 bench reads them apart.

## Power-down

pd = vdd turns the VGA off: in bias, ibias to vss and vbp, vbpc to vdd (every PMOS mirror of the channels and of ctrl off); in cmfb, the DDA's output (the bleed gates) to vss; in ctrl, a PMOS in series with the control input XC1 cuts I1, the one branch not fed from vbp, and vn goes to vss (MN off); in rampdac, a PMOS between vref and the string's top cuts the string. The ramp logic drives pd through a level shifter (doc/ramp.md, rule 8). Every node then sits at vdd, at vss or at a diode's level to vss (the pd bench prints them).

## lshift and rampdac

The TGC ramp's level shifter (1.2 V logic to vdd) and 10-bit ramp DAC; described, with their
figures, in "The ramp DAC and the level shifter".
