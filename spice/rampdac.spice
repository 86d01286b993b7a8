* rampdac: OCOVA 10-bit ramp DAC: a two-step loaded resistor string. A coarse string of 32
* rppd units from vss (N0) to N32 (vref through the power-down switch); a fine string of 32 rhigh units switched across coarse
* unit k (d9..d5 = k in Gray code, as tgc_ramp sends it) by the one-hot line of k (bottom
* switch N_k -> FB, top switch N_k+1 -> FT); the
* fine node f = d4..d0 (F0 = FB) through a 5-level binary transmission-gate tree; an RC into
* vctrl. Ports in order: d9 (MSB) ... d0 (LSB), vref, vout, pd, vdd, vss. pd = vdd cuts vref from the
* string (power-down): the string falls to vss and vout with it.

* LOGIC CELLS (vdd domain, HV devices, minimum lengths unless noted); what each drives is
* given where it is placed
.subckt rampdac_inv a y vdd vss
XN     y  a  vss vss sg13_hv_nmos w=0.5u l=0.45u   $ least width: about 3 fF on a level shifter
XP     y  a  vdd vdd sg13_hv_pmos w=1u l=0.4u      $ twice the NMOS: rise like fall
.ends rampdac_inv
* PREDECODE OF d6 d5 (four lines a polarity, each on 8 pass gates and 3 to 5 pull devices):
* the NAND2 falls (selects) through its series NMOS, rises (deselects) through one PMOS; the
* NOR2 rises (selects) through its series PMOS, falls through one NMOS: both select slowly and
* deselect fast, the first half of the break-before-make. All four predecode cells have
* L = 0.6 um: the coarse lines then move after the fine tree's levels have settled, before the
* fine string floats (at minimum length, ff_hot: the tree's gate edges
* landed on the floating fine string and 511 to 512 dipped 21 LSB; see "Design failures")
.subckt rampdac_nand2 a b y vdd vss
XNA    y  a  m   vss sg13_hv_nmos w=1u l=0.6u      $ two in series: about one 0.5 um NMOS
XNB    m  b  vss vss sg13_hv_nmos w=1u l=0.6u      $ as XNA
XPA    y  a  vdd vdd sg13_hv_pmos w=1u l=0.6u      $ one alone deselects: fast
XPB    y  b  vdd vdd sg13_hv_pmos w=1u l=0.6u      $ as XPA
.ends rampdac_nand2
.subckt rampdac_nor2 a b y vdd vss
XPA    m  a  vdd vdd sg13_hv_pmos w=1u l=0.6u      $ two in series: the slow select
XPB    y  b  m   vdd sg13_hv_pmos w=1u l=0.6u      $ as XPA
XNA    y  a  vss vss sg13_hv_nmos w=1u l=0.6u      $ one alone deselects: fast
XNB    y  b  vss vss sg13_hv_nmos w=1u l=0.6u      $ as XNA
.ends rampdac_nor2
* PREDECODE OF d9 d8 d7 (one gate a line, each passed to four coarse lines, one at a time):
* NOR3 active high for the NMOS lines (j = 0, 1, 3, 2, 6), NAND3 active low for the PMOS lines
* (j = 7, 5, 4; j is the Gray-coded coarse field's upper three bits); both select through
* their three-device stack, slowly
.subckt rampdac_nor3 a b c y vdd vss
XPA    m1 a  vdd vdd sg13_hv_pmos w=1.5u l=0.6u    $ three in series: the slow select
XPB    m2 b  m1  vdd sg13_hv_pmos w=1.5u l=0.6u    $ as XPA
XPC    y  c  m2  vdd sg13_hv_pmos w=1.5u l=0.6u    $ as XPA
XNA    y  a  vss vss sg13_hv_nmos w=0.5u l=0.6u    $ one alone deselects: fast
XNB    y  b  vss vss sg13_hv_nmos w=0.5u l=0.6u    $ as XNA
XNC    y  c  vss vss sg13_hv_nmos w=0.5u l=0.6u    $ as XNA
.ends rampdac_nor3
.subckt rampdac_nand3 a b c y vdd vss
XNA    y  a  m1  vss sg13_hv_nmos w=1u l=0.6u      $ three in series: the slow select
XNB    m1 b  m2  vss sg13_hv_nmos w=1u l=0.6u      $ as XNA
XNC    m2 c  vss vss sg13_hv_nmos w=1u l=0.6u      $ as XNA
XPA    y  a  vdd vdd sg13_hv_pmos w=0.5u l=0.6u    $ one alone deselects: fast
XPB    y  b  vdd vdd sg13_hv_pmos w=0.5u l=0.6u    $ as XPA
XPC    y  c  vdd vdd sg13_hv_pmos w=0.5u l=0.6u    $ as XPA
.ends rampdac_nand3
* TRANSMISSION GATE of the fine tree, on when en is high and enb low. The fine string sits
* anywhere from 0 to 2.7 V, so every gate passes both ways. Least size everywhere: each
* level's 31 ON gates hang on the fine string (about 2 fF each), which with R_f = 0.5 Mohm sets
* the string's own settling; about 10 k a level at 1.35 V (ss_hot), 12 k at 1.8 V (ss_cold),
* against the tap's own 124 k at f = 16
.subckt rampdac_tg x y en enb vdd vss
XN     x  en  y  vss sg13_hv_nmos w=0.5u l=0.45u   $ passes the low side, up to about 1.8 V
XP     x  enb y  vdd sg13_hv_pmos w=0.5u l=0.4u    $ passes the high side, from about 1.5 V
.ends rampdac_tg

.subckt rampdac d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vout pd vdd vss
* INPUTS: one small inverter a bit, the only load on each level shifter (n<k> = not d<k>); on
* the fine bits it also drives one polarity of its tree level (32 gates at the leaves, 35 fF)
XI0   d0 n0 vdd vss rampdac_inv  $ about 3 fF on the shifter; drives t0 and tree level 0
XI1   d1 n1 vdd vss rampdac_inv  $ about 3 fF on the shifter; drives t1 and tree level 1
XI2   d2 n2 vdd vss rampdac_inv  $ about 3 fF on the shifter; drives t2 and tree level 2
XI3   d3 n3 vdd vss rampdac_inv  $ about 3 fF on the shifter; drives t3 and tree level 3
XI4   d4 n4 vdd vss rampdac_inv  $ about 3 fF on the shifter; drives t4 and tree level 4
XI5   d5 n5 vdd vss rampdac_inv  $ about 3 fF on the shifter; drives t5 and 4 predecode inputs
XI6   d6 n6 vdd vss rampdac_inv  $ about 3 fF on the shifter; drives t6 and 4 predecode inputs
XI7   d7 n7 vdd vss rampdac_inv  $ about 3 fF on the shifter; drives t7 and 4 predecode inputs
XI8   d8 n8 vdd vss rampdac_inv  $ about 3 fF on the shifter; drives t8 and 4 predecode inputs
XI9   d9 n9 vdd vss rampdac_inv  $ about 3 fF on the shifter; drives t9 and 4 predecode inputs
* TRUE COPIES t<k>: the other polarity, one stage later (the tree's enable pairs, the predecoders)
XT0   n0 t0 vdd vss rampdac_inv  $ the other side of tree level 0
XT1   n1 t1 vdd vss rampdac_inv  $ the other side of tree level 1
XT2   n2 t2 vdd vss rampdac_inv  $ the other side of tree level 2
XT3   n3 t3 vdd vss rampdac_inv  $ the other side of tree level 3
XT4   n4 t4 vdd vss rampdac_inv  $ the other side of tree level 4
XT5   n5 t5 vdd vss rampdac_inv  $ 4 predecode inputs
XT6   n6 t6 vdd vss rampdac_inv  $ 4 predecode inputs
XT7   n7 t7 vdd vss rampdac_inv  $ 4 predecode inputs
XT8   n8 t8 vdd vss rampdac_inv  $ 4 predecode inputs
XT9   n9 t9 vdd vss rampdac_inv  $ 4 predecode inputs
* COARSE PREDECODE of the Gray-coded coarse field g = d9..d5 (g = k xor k/2): i = d6 d5
* (pab<i> low, pa<i> high when selected), j = d9 d8 d7
* (pb<j> high for the NMOS lines, j = 0, 1, 3, 2, 6; pbb<j> low for the PMOS lines, j = 7, 5, 4)
XPA0  n6 n5 pab0 vdd vss rampdac_nand2  $ 8 pass PMOS, 5 pull-downs
XQA0  t6 t5 pa0 vdd vss rampdac_nor2  $ 8 pass NMOS, 3 pull-ups
XPA1  n6 t5 pab1 vdd vss rampdac_nand2  $ 8 pass PMOS, 5 pull-downs
XQA1  t6 n5 pa1 vdd vss rampdac_nor2  $ 8 pass NMOS, 3 pull-ups
XPA2  t6 n5 pab2 vdd vss rampdac_nand2  $ 8 pass PMOS, 5 pull-downs
XQA2  n6 t5 pa2 vdd vss rampdac_nor2  $ 8 pass NMOS, 3 pull-ups
XPA3  t6 t5 pab3 vdd vss rampdac_nand2  $ 8 pass PMOS, 5 pull-downs
XQA3  n6 n5 pa3 vdd vss rampdac_nor2  $ 8 pass NMOS, 3 pull-ups
XPB0  t9 t8 t7 pb0 vdd vss rampdac_nor3  $ lines 0 to 3
XPB1  t9 t8 n7 pb1 vdd vss rampdac_nor3  $ lines 4 to 7
XPB2  t9 n8 t7 pb2 vdd vss rampdac_nor3  $ lines 12 to 15
XPB3  t9 n8 n7 pb3 vdd vss rampdac_nor3  $ lines 8 to 11
XPB4  t9 n8 n7 pbb4 vdd vss rampdac_nand3  $ lines 28 to 31
XPB5  t9 n8 t7 pbb5 vdd vss rampdac_nand3  $ lines 24 to 27
XPB6  n9 n8 t7 pb6 vdd vss rampdac_nor3  $ lines 16 to 19
XPB7  t9 t8 t7 pbb7 vdd vss rampdac_nand3  $ lines 20 to 23
* COARSE LINES k, selected when g = k xor (k >> 1), that is j = g >> 2 and i = g & 3 (so four
* neighbouring lines share one j, and a ramp's step turns one predecoder at most): the j
* predecode passed by a transmission gate that i enables, and
* a pull device that holds the line off when i is not selected (3 devices a line). Lines 0 to
* 19 (s<k>, high = on) drive NMOS end switches, lines 20 to 31 (sb<k>, low = on) PMOS ones.
* Break-before-make: a line turns off when either predecode deselects (one fast device) and
* on only after both have selected (series stacks): the new line crosses vdd/2 0.23 ns
* (ff_cold) to 0.50 ns (ss_hot) after the old one, 0.35 to 0.63 ns on the return 1023 to 0; the
* fine string floats for about that long. Charge passed between two coarse nodes through FB
* while both switches conduct: at most 0.4 fC (5 fC on the return), against the 12 fC the
* fine string takes on each coarse step anyway
XSN0  pb0 pa0 s0 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb0 up; two NMOS gates of 2 um load s0
XSP0  pb0 pab0 s0 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s0
XSD0  s0 pab0 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s0 low while i is deselected
XSN1  pb0 pa1 s1 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb0 up; two NMOS gates of 2 um load s1
XSP1  pb0 pab1 s1 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s1
XSD1  s1 pab1 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s1 low while i is deselected
XSN2  pb0 pa3 s2 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb0 up; two NMOS gates of 2 um load s2
XSP2  pb0 pab3 s2 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s2
XSD2  s2 pab3 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s2 low while i is deselected
XSN3  pb0 pa2 s3 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb0 up; two NMOS gates of 2 um load s3
XSP3  pb0 pab2 s3 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s3
XSD3  s3 pab2 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s3 low while i is deselected
XSN4  pb1 pa2 s4 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb1 up; two NMOS gates of 2 um load s4
XSP4  pb1 pab2 s4 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s4
XSD4  s4 pab2 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s4 low while i is deselected
XSN5  pb1 pa3 s5 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb1 up; two NMOS gates of 2 um load s5
XSP5  pb1 pab3 s5 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s5
XSD5  s5 pab3 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s5 low while i is deselected
XSN6  pb1 pa1 s6 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb1 up; two NMOS gates of 2 um load s6
XSP6  pb1 pab1 s6 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s6
XSD6  s6 pab1 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s6 low while i is deselected
XSN7  pb1 pa0 s7 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb1 up; two NMOS gates of 2 um load s7
XSP7  pb1 pab0 s7 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s7
XSD7  s7 pab0 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s7 low while i is deselected
XSN8  pb3 pa0 s8 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb3 up; two NMOS gates of 2 um load s8
XSP8  pb3 pab0 s8 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s8
XSD8  s8 pab0 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s8 low while i is deselected
XSN9  pb3 pa1 s9 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb3 up; two NMOS gates of 2 um load s9
XSP9  pb3 pab1 s9 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s9
XSD9  s9 pab1 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s9 low while i is deselected
XSN10  pb3 pa3 s10 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb3 up; two NMOS gates of 2 um load s10
XSP10  pb3 pab3 s10 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s10
XSD10  s10 pab3 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s10 low while i is deselected
XSN11  pb3 pa2 s11 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb3 up; two NMOS gates of 2 um load s11
XSP11  pb3 pab2 s11 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s11
XSD11  s11 pab2 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s11 low while i is deselected
XSN12  pb2 pa2 s12 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb2 up; two NMOS gates of 2 um load s12
XSP12  pb2 pab2 s12 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s12
XSD12  s12 pab2 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s12 low while i is deselected
XSN13  pb2 pa3 s13 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb2 up; two NMOS gates of 2 um load s13
XSP13  pb2 pab3 s13 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s13
XSD13  s13 pab3 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s13 low while i is deselected
XSN14  pb2 pa1 s14 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb2 up; two NMOS gates of 2 um load s14
XSP14  pb2 pab1 s14 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s14
XSD14  s14 pab1 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s14 low while i is deselected
XSN15  pb2 pa0 s15 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb2 up; two NMOS gates of 2 um load s15
XSP15  pb2 pab0 s15 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s15
XSD15  s15 pab0 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s15 low while i is deselected
XSN16  pb6 pa0 s16 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb6 up; two NMOS gates of 2 um load s16
XSP16  pb6 pab0 s16 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s16
XSD16  s16 pab0 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s16 low while i is deselected
XSN17  pb6 pa1 s17 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb6 up; two NMOS gates of 2 um load s17
XSP17  pb6 pab1 s17 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s17
XSD17  s17 pab1 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s17 low while i is deselected
XSN18  pb6 pa3 s18 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb6 up; two NMOS gates of 2 um load s18
XSP18  pb6 pab3 s18 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s18
XSD18  s18 pab3 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s18 low while i is deselected
XSN19  pb6 pa2 s19 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pb6 up; two NMOS gates of 2 um load s19
XSP19  pb6 pab2 s19 vdd sg13_hv_pmos w=0.5u l=0.4u  $ passes the full vdd to s19
XSD19  s19 pab2 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds s19 low while i is deselected
XSN20  pbb7 pa2 sb20 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pbb7 down to sb20
XSP20  pbb7 pab2 sb20 vdd sg13_hv_pmos w=0.5u l=0.4u  $ two PMOS gates of 4 um load sb20
XSU20  sb20 pa2 vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ holds sb20 high while i is deselected
XSN21  pbb7 pa3 sb21 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pbb7 down to sb21
XSP21  pbb7 pab3 sb21 vdd sg13_hv_pmos w=0.5u l=0.4u  $ two PMOS gates of 4 um load sb21
XSU21  sb21 pa3 vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ holds sb21 high while i is deselected
XSN22  pbb7 pa1 sb22 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pbb7 down to sb22
XSP22  pbb7 pab1 sb22 vdd sg13_hv_pmos w=0.5u l=0.4u  $ two PMOS gates of 4 um load sb22
XSU22  sb22 pa1 vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ holds sb22 high while i is deselected
XSN23  pbb7 pa0 sb23 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pbb7 down to sb23
XSP23  pbb7 pab0 sb23 vdd sg13_hv_pmos w=0.5u l=0.4u  $ two PMOS gates of 4 um load sb23
XSU23  sb23 pa0 vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ holds sb23 high while i is deselected
XSN24  pbb5 pa0 sb24 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pbb5 down to sb24
XSP24  pbb5 pab0 sb24 vdd sg13_hv_pmos w=0.5u l=0.4u  $ two PMOS gates of 4 um load sb24
XSU24  sb24 pa0 vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ holds sb24 high while i is deselected
XSN25  pbb5 pa1 sb25 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pbb5 down to sb25
XSP25  pbb5 pab1 sb25 vdd sg13_hv_pmos w=0.5u l=0.4u  $ two PMOS gates of 4 um load sb25
XSU25  sb25 pa1 vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ holds sb25 high while i is deselected
XSN26  pbb5 pa3 sb26 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pbb5 down to sb26
XSP26  pbb5 pab3 sb26 vdd sg13_hv_pmos w=0.5u l=0.4u  $ two PMOS gates of 4 um load sb26
XSU26  sb26 pa3 vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ holds sb26 high while i is deselected
XSN27  pbb5 pa2 sb27 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pbb5 down to sb27
XSP27  pbb5 pab2 sb27 vdd sg13_hv_pmos w=0.5u l=0.4u  $ two PMOS gates of 4 um load sb27
XSU27  sb27 pa2 vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ holds sb27 high while i is deselected
XSN28  pbb4 pa2 sb28 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pbb4 down to sb28
XSP28  pbb4 pab2 sb28 vdd sg13_hv_pmos w=0.5u l=0.4u  $ two PMOS gates of 4 um load sb28
XSU28  sb28 pa2 vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ holds sb28 high while i is deselected
XSN29  pbb4 pa3 sb29 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pbb4 down to sb29
XSP29  pbb4 pab3 sb29 vdd sg13_hv_pmos w=0.5u l=0.4u  $ two PMOS gates of 4 um load sb29
XSU29  sb29 pa3 vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ holds sb29 high while i is deselected
XSN30  pbb4 pa1 sb30 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pbb4 down to sb30
XSP30  pbb4 pab1 sb30 vdd sg13_hv_pmos w=0.5u l=0.4u  $ two PMOS gates of 4 um load sb30
XSU30  sb30 pa1 vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ holds sb30 high while i is deselected
XSN31  pbb4 pa0 sb31 vss sg13_hv_nmos w=0.5u l=0.45u  $ passes pbb4 down to sb31
XSP31  pbb4 pab0 sb31 vdd sg13_hv_pmos w=0.5u l=0.4u  $ two PMOS gates of 4 um load sb31
XSU31  sb31 pa0 vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ holds sb31 high while i is deselected
* POWER-DOWN: the string's top vrt (N32) from vref through one PMOS, on at VSG = 2.7 V with pd
* at 0; the only static current of the DAC is the string's, so this one switch turns it off
XSPD   vrt pd vref vdd sg13_hv_pmos w=40u l=0.4u ng=4  $ 155 ohm at tt: 3.5 mV of the 22.6 uA (4.2 mV at ss_cold), 0.13 % of full scale, the same at every code
* COARSE STRING, N0 = vss to N32 = vrt (nodes nc1 to nc31): rppd 3 x 43 um, 3.74 kohm, 119.6 k
* in all, 22.6 uA at tt (25.2 uA at the cold corners, rppd -10 %); sigma 0.14 % a unit (the
* kit's mismatch model, 150 units in a scratch run), so that the 30-sample INL, a random walk of
* 32 LSB a unit error, stays near half an LSB; rppd moves +170 ppm/K, and 14 fF a unit
XRC0   vss nc1 vss rppd w=3u l=43u  $ 3.74 k: 32 units make 119.6 k from 2.7 V; 0.14 % sigma
XRC1  nc1 nc2 vss rppd w=3u l=43u  $ as XRC0
XRC2  nc2 nc3 vss rppd w=3u l=43u  $ as XRC0
XRC3  nc3 nc4 vss rppd w=3u l=43u  $ as XRC0
XRC4  nc4 nc5 vss rppd w=3u l=43u  $ as XRC0
XRC5  nc5 nc6 vss rppd w=3u l=43u  $ as XRC0
XRC6  nc6 nc7 vss rppd w=3u l=43u  $ as XRC0
XRC7  nc7 nc8 vss rppd w=3u l=43u  $ as XRC0
XRC8  nc8 nc9 vss rppd w=3u l=43u  $ as XRC0
XRC9  nc9 nc10 vss rppd w=3u l=43u  $ as XRC0
XRC10  nc10 nc11 vss rppd w=3u l=43u  $ as XRC0
XRC11  nc11 nc12 vss rppd w=3u l=43u  $ as XRC0
XRC12  nc12 nc13 vss rppd w=3u l=43u  $ as XRC0
XRC13  nc13 nc14 vss rppd w=3u l=43u  $ as XRC0
XRC14  nc14 nc15 vss rppd w=3u l=43u  $ as XRC0
XRC15  nc15 nc16 vss rppd w=3u l=43u  $ as XRC0
XRC16  nc16 nc17 vss rppd w=3u l=43u  $ as XRC0
XRC17  nc17 nc18 vss rppd w=3u l=43u  $ as XRC0
XRC18  nc18 nc19 vss rppd w=3u l=43u  $ as XRC0
XRC19  nc19 nc20 vss rppd w=3u l=43u  $ as XRC0
XRC20  nc20 nc21 vss rppd w=3u l=43u  $ as XRC0
XRC21  nc21 nc22 vss rppd w=3u l=43u  $ as XRC0
XRC22  nc22 nc23 vss rppd w=3u l=43u  $ as XRC0
XRC23  nc23 nc24 vss rppd w=3u l=43u  $ as XRC0
XRC24  nc24 nc25 vss rppd w=3u l=43u  $ as XRC0
XRC25  nc25 nc26 vss rppd w=3u l=43u  $ as XRC0
XRC26  nc26 nc27 vss rppd w=3u l=43u  $ as XRC0
XRC27  nc27 nc28 vss rppd w=3u l=43u  $ as XRC0
XRC28  nc28 nc29 vss rppd w=3u l=43u  $ as XRC0
XRC29  nc29 nc30 vss rppd w=3u l=43u  $ as XRC0
XRC30  nc30 nc31 vss rppd w=3u l=43u  $ as XRC0
XRC31  nc31 vrt vss rppd w=3u l=43u  $ as XRC0
* END SWITCHES SB_k (N_k -> FB = f0) and ST_k (N_k+1 -> FT = f32), both on line k; they carry
* the fine string's 0.17 uA. NMOS 2 um on lines 0 to 19 (nodes up to N20 = 1.69 V), PMOS 4 um on
* lines 20 to 31 (from 1.69 V): at ss_cold and vdd 3.0 V the NMOS has 1.7 k at 1.35 V and 3.6 k
* at 1.69 V (ss_hot 2.7 k, 5.5 k), the PMOS 4.1 k at 1.69 V and 2.4 k at 2.0 V (ss_hot 4.6 k,
* 2.9 k): at most 0.9 mV (0.35 LSB) of drop, which narrows the fine span (towards monotonic).
* Smaller switches inject less charge into the coarse nodes on every coarse step, larger ones
* drop less: 2 um and 4 um keep the deterministic INL at 0.46 LSB (tt) to 0.73 LSB (ss_cold, 3.6 V)
XSB0  f0 s0 vss vss sg13_hv_nmos w=2u l=0.45u  $ 1.7 k at 1.35 V, 3.6 k at 1.69 V (ss_cold, 3.0 V)
XST0  f32 s0 nc1 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB1  f0 s1 nc1 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST1  f32 s1 nc2 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB2  f0 s2 nc2 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST2  f32 s2 nc3 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB3  f0 s3 nc3 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST3  f32 s3 nc4 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB4  f0 s4 nc4 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST4  f32 s4 nc5 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB5  f0 s5 nc5 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST5  f32 s5 nc6 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB6  f0 s6 nc6 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST6  f32 s6 nc7 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB7  f0 s7 nc7 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST7  f32 s7 nc8 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB8  f0 s8 nc8 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST8  f32 s8 nc9 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB9  f0 s9 nc9 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST9  f32 s9 nc10 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB10  f0 s10 nc10 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST10  f32 s10 nc11 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB11  f0 s11 nc11 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST11  f32 s11 nc12 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB12  f0 s12 nc12 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST12  f32 s12 nc13 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB13  f0 s13 nc13 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST13  f32 s13 nc14 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB14  f0 s14 nc14 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST14  f32 s14 nc15 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB15  f0 s15 nc15 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST15  f32 s15 nc16 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB16  f0 s16 nc16 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST16  f32 s16 nc17 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB17  f0 s17 nc17 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST17  f32 s17 nc18 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB18  f0 s18 nc18 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST18  f32 s18 nc19 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB19  f0 s19 nc19 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XST19  f32 s19 nc20 vss sg13_hv_nmos w=2u l=0.45u  $ as XSB0
XSB20  f0 sb20 nc20 vdd sg13_hv_pmos w=4u l=0.4u  $ 4.1 k at 1.69 V, 2.4 k at 2.0 V (ss_cold, 3.0 V)
XST20  f32 sb20 nc21 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XSB21  f0 sb21 nc21 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XST21  f32 sb21 nc22 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XSB22  f0 sb22 nc22 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XST22  f32 sb22 nc23 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XSB23  f0 sb23 nc23 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XST23  f32 sb23 nc24 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XSB24  f0 sb24 nc24 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XST24  f32 sb24 nc25 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XSB25  f0 sb25 nc25 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XST25  f32 sb25 nc26 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XSB26  f0 sb26 nc26 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XST26  f32 sb26 nc27 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XSB27  f0 sb27 nc27 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XST27  f32 sb27 nc28 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XSB28  f0 sb28 nc28 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XST28  f32 sb28 nc29 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XSB29  f0 sb29 nc29 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XST29  f32 sb29 nc30 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XSB30  f0 sb30 nc30 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XST30  f32 sb30 nc31 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XSB31  f0 sb31 nc31 vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
XST31  f32 sb31 vrt vdd sg13_hv_pmos w=4u l=0.4u  $ as XSB20
* FINE STRING, FB = f0 to FT = f32: rhigh 0.5 x 4.7 um, 15.5 kohm, R_f = 0.496 Mohm. Loading:
* eps = R/(R + R_f + 2 R_sw) = 0.0074, so each fine step shrinks by 0.7 % and each coarse
* boundary step grows by about 32 eps (monotonic by construction), at most 0.24 LSB of INL.
* R_f halved would halve the tap's resistance but double the loading and the switch drops (INL
* 0.80 LSB at tt in a scratch run). rhigh rather than rppd: 0.55 fF a unit against 3 fF, so the
* charge the fine string takes from the coarse string on each coarse step falls by a fifth
* (504 to 520 settles 20 ns sooner); its 3 % unit mismatch acts on 1 LSB steps (0.03 LSB), and
* its -2300 ppm/K against rppd's +170 moves eps by 13 % over -20 to 85 C (0.03 LSB)
XRF0   f0 f1 vss rhigh w=0.5u l=4.7u  $ 15.5 k: 32 make R_f = 0.496 M; 0.55 fF; 3 % sigma
XRF1  f1 f2 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF2  f2 f3 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF3  f3 f4 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF4  f4 f5 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF5  f5 f6 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF6  f6 f7 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF7  f7 f8 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF8  f8 f9 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF9  f9 f10 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF10  f10 f11 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF11  f11 f12 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF12  f12 f13 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF13  f13 f14 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF14  f14 f15 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF15  f15 f16 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF16  f16 f17 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF17  f17 f18 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF18  f18 f19 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF19  f19 f20 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF20  f20 f21 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF21  f21 f22 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF22  f22 f23 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF23  f23 f24 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF24  f24 f25 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF25  f25 f26 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF26  f26 f27 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF27  f27 f28 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF28  f28 f29 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF29  f29 f30 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF30  f30 f31 vss rhigh w=0.5u l=4.7u  $ as XRF0
XRF31  f31 f32 vss rhigh w=0.5u l=4.7u  $ as XRF0
* FINE TREE, binary: level 0 on d0 (pairs f<2m>, f<2m+1>) up to level 4 on d4 at the root vm.
* Each level is enabled by n<k> / t<k> straight from the input stage (the leaves' lines carry
* 32 gates), so the tree has turned before the coarse lines move. Every node always has one
* child on: nothing floats. A Gray-coded tree (one level a step) was not needed: all leaves lie
* within one coarse unit (84 mV), so an idle branch holds at most 31 LSB against the tap
XK0_0  f0 c1_0 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_1  f1 c1_0 t0 n0 vdd vss rampdac_tg  $ as XK0_0
XK0_2  f2 c1_1 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_3  f3 c1_1 t0 n0 vdd vss rampdac_tg  $ as XK0_2
XK0_4  f4 c1_2 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_5  f5 c1_2 t0 n0 vdd vss rampdac_tg  $ as XK0_4
XK0_6  f6 c1_3 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_7  f7 c1_3 t0 n0 vdd vss rampdac_tg  $ as XK0_6
XK0_8  f8 c1_4 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_9  f9 c1_4 t0 n0 vdd vss rampdac_tg  $ as XK0_8
XK0_10  f10 c1_5 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_11  f11 c1_5 t0 n0 vdd vss rampdac_tg  $ as XK0_10
XK0_12  f12 c1_6 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_13  f13 c1_6 t0 n0 vdd vss rampdac_tg  $ as XK0_12
XK0_14  f14 c1_7 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_15  f15 c1_7 t0 n0 vdd vss rampdac_tg  $ as XK0_14
XK0_16  f16 c1_8 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_17  f17 c1_8 t0 n0 vdd vss rampdac_tg  $ as XK0_16
XK0_18  f18 c1_9 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_19  f19 c1_9 t0 n0 vdd vss rampdac_tg  $ as XK0_18
XK0_20  f20 c1_10 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_21  f21 c1_10 t0 n0 vdd vss rampdac_tg  $ as XK0_20
XK0_22  f22 c1_11 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_23  f23 c1_11 t0 n0 vdd vss rampdac_tg  $ as XK0_22
XK0_24  f24 c1_12 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_25  f25 c1_12 t0 n0 vdd vss rampdac_tg  $ as XK0_24
XK0_26  f26 c1_13 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_27  f27 c1_13 t0 n0 vdd vss rampdac_tg  $ as XK0_26
XK0_28  f28 c1_14 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_29  f29 c1_14 t0 n0 vdd vss rampdac_tg  $ as XK0_28
XK0_30  f30 c1_15 n0 t0 vdd vss rampdac_tg  $ level 0: 32 gates on n0, t0
XK0_31  f31 c1_15 t0 n0 vdd vss rampdac_tg  $ as XK0_30
XK1_0  c1_0 c2_0 n1 t1 vdd vss rampdac_tg  $ level 1
XK1_1  c1_1 c2_0 t1 n1 vdd vss rampdac_tg  $ level 1
XK1_2  c1_2 c2_1 n1 t1 vdd vss rampdac_tg  $ level 1
XK1_3  c1_3 c2_1 t1 n1 vdd vss rampdac_tg  $ level 1
XK1_4  c1_4 c2_2 n1 t1 vdd vss rampdac_tg  $ level 1
XK1_5  c1_5 c2_2 t1 n1 vdd vss rampdac_tg  $ level 1
XK1_6  c1_6 c2_3 n1 t1 vdd vss rampdac_tg  $ level 1
XK1_7  c1_7 c2_3 t1 n1 vdd vss rampdac_tg  $ level 1
XK1_8  c1_8 c2_4 n1 t1 vdd vss rampdac_tg  $ level 1
XK1_9  c1_9 c2_4 t1 n1 vdd vss rampdac_tg  $ level 1
XK1_10  c1_10 c2_5 n1 t1 vdd vss rampdac_tg  $ level 1
XK1_11  c1_11 c2_5 t1 n1 vdd vss rampdac_tg  $ level 1
XK1_12  c1_12 c2_6 n1 t1 vdd vss rampdac_tg  $ level 1
XK1_13  c1_13 c2_6 t1 n1 vdd vss rampdac_tg  $ level 1
XK1_14  c1_14 c2_7 n1 t1 vdd vss rampdac_tg  $ level 1
XK1_15  c1_15 c2_7 t1 n1 vdd vss rampdac_tg  $ level 1
XK2_0  c2_0 c3_0 n2 t2 vdd vss rampdac_tg  $ level 2
XK2_1  c2_1 c3_0 t2 n2 vdd vss rampdac_tg  $ level 2
XK2_2  c2_2 c3_1 n2 t2 vdd vss rampdac_tg  $ level 2
XK2_3  c2_3 c3_1 t2 n2 vdd vss rampdac_tg  $ level 2
XK2_4  c2_4 c3_2 n2 t2 vdd vss rampdac_tg  $ level 2
XK2_5  c2_5 c3_2 t2 n2 vdd vss rampdac_tg  $ level 2
XK2_6  c2_6 c3_3 n2 t2 vdd vss rampdac_tg  $ level 2
XK2_7  c2_7 c3_3 t2 n2 vdd vss rampdac_tg  $ level 2
XK3_0  c3_0 c4_0 n3 t3 vdd vss rampdac_tg  $ level 3
XK3_1  c3_1 c4_0 t3 n3 vdd vss rampdac_tg  $ level 3
XK3_2  c3_2 c4_1 n3 t3 vdd vss rampdac_tg  $ level 3
XK3_3  c3_3 c4_1 t3 n3 vdd vss rampdac_tg  $ level 3
XK4_0  c4_0 vm n4 t4 vdd vss rampdac_tg  $ level 4, the root
XK4_1  c4_1 vm t4 n4 vdd vss rampdac_tg  $ level 4, the root
* OUTPUT RC: the tap's own resistance (R_f f(32-f)/1024 plus up to 30 k of coarse string) and
* the tree are the RC's resistor; RS only keeps the tree's gate-edge spikes (about 50 LSB for a
* fraction of a nanosecond at vm) off vctrl. CF with vctrl's gates (37 fF at 1.35 V): tau 30 ns
* on the worst tap (504 to 528, tt), 27 ns on the 504 to 520 step; 36 ns at ss_hot
XRS    vm vout vss rppd w=0.5u l=48u                 $ 25 k: RS x 0.09 pF = 2.3 ns, below the RC
XCF    vout vss cap_cmim w=6u l=6u                   $ 55 fF: with the gate load, tau 30 ns (tt, worst tap)
.ends rampdac
