* rampdac: OCOVA 10-bit ramp DAC: a 1024-unit rsil string from vref, its taps decoded
* (one-hot fine select inside 32 groups, a transmission-gate tree over the groups), and an
* RC into vctrl. Ports in order: d9 (MSB) ... d0 (LSB), vref, vout, vdd, vss; d0 is the LSB.

* LOGIC CELLS (vdd domain, HV devices, minimum lengths); what each drives is given where it
* is placed
.subckt rampdac_inv a y vdd vss
XN     y  a  vss vss sg13_hv_nmos w=0.5u l=0.45u   $ least width: a few gates of load
XP     y  a  vdd vdd sg13_hv_pmos w=1u l=0.4u      $ twice the NMOS: rise like fall
.ends rampdac_inv
.subckt rampdac_buf a y vdd vss
XN     y  a  vss vss sg13_hv_nmos w=1u l=0.45u     $ twice rampdac_inv: a tree level or 8 gates
XP     y  a  vdd vdd sg13_hv_pmos w=2u l=0.4u      $ twice the NMOS: rise like fall
.ends rampdac_buf
.subckt rampdac_nand2 a b y vdd vss
XNA    y  a  m   vss sg13_hv_nmos w=1u l=0.45u     $ two in series: twice an inverter's NMOS
XNB    m  b  vss vss sg13_hv_nmos w=1u l=0.45u     $ as XNA
XPA    y  a  vdd vdd sg13_hv_pmos w=1u l=0.4u      $ in parallel: one pulls up alone
XPB    y  b  vdd vdd sg13_hv_pmos w=1u l=0.4u      $ as XPA
.ends rampdac_nand2
.subckt rampdac_nand3 a b c y vdd vss
XNA    y  a  m1  vss sg13_hv_nmos w=1.5u l=0.45u   $ three in series: three times an inverter's
XNB    m1 b  m2  vss sg13_hv_nmos w=1.5u l=0.45u   $ as XNA
XNC    m2 c  vss vss sg13_hv_nmos w=1.5u l=0.45u   $ as XNA
XPA    y  a  vdd vdd sg13_hv_pmos w=1u l=0.4u      $ in parallel: one pulls up alone
XPB    y  b  vdd vdd sg13_hv_pmos w=1u l=0.4u      $ as XPA
XPC    y  c  vdd vdd sg13_hv_pmos w=1u l=0.4u      $ as XPA
.ends rampdac_nand3

* TRANSMISSION GATES of the group tree, on when en is high and enb low; the PMOS is twice the
* NMOS (weaker per um). Three sizes, growing toward the root where there are few gates.
.subckt rampdac_tg1 x y en enb vdd vss
XN     x  en  y  vss sg13_hv_nmos w=0.5u l=0.45u   $ level 1: 32 gates on g5; least junction
XP     x  enb y  vdd sg13_hv_pmos w=1u l=0.4u      $ passes the high end of its range
.ends rampdac_tg1
.subckt rampdac_tg2 x y en enb vdd vss
XN     x  en  y  vss sg13_hv_nmos w=1u l=0.45u     $ levels 2 and 3: 16 and 8 gates
XP     x  enb y  vdd sg13_hv_pmos w=2u l=0.4u      $ as XN, the high side
.ends rampdac_tg2
.subckt rampdac_tg4 x y en enb vdd vss
XN     x  en  y  vss sg13_hv_nmos w=2u l=0.45u     $ levels 4 and 5: 4 and 2 gates
XP     x  enb y  vdd sg13_hv_pmos w=4u l=0.4u      $ as XN, the high side
.ends rampdac_tg4

* XOR for the Gray-coded tree: y = a when b is low, not a when b is high (a two-gate mux)
.subckt rampdac_xor at ab bt bb y vdd vss
XN1    at bb y   vss sg13_hv_nmos w=0.5u l=0.45u    $ passes a when b is low; drives one inverter
XP1    at bt y   vdd sg13_hv_pmos w=1u l=0.4u       $ as XN1, the high side
XN2    ab bt y   vss sg13_hv_nmos w=0.5u l=0.45u    $ passes not a when b is high
XP2    ab bb y   vdd sg13_hv_pmos w=1u l=0.4u       $ as XN2, the high side
.ends rampdac_xor

* GROUP OF 32 UNITS WITH NMOS TAP SWITCHES (groups 0 to 19, taps 0 to 1.69 V): tap f of
* the group (f = 0 at lo) goes to bus when s<f> is high
.subckt rampdac_gn lo hi bus
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 vdd vss
XR0   lo   t1   vss rsil w=0.5u l=7.5u  $ 119 ohm unit: 1024 make 122 k, 22 uA from 2.7 V; 0.77 % sigma
XR1   t1   t2   vss rsil w=0.5u l=7.5u  $ as XR0
XR2   t2   t3   vss rsil w=0.5u l=7.5u  $ as XR0
XR3   t3   t4   vss rsil w=0.5u l=7.5u  $ as XR0
XR4   t4   t5   vss rsil w=0.5u l=7.5u  $ as XR0
XR5   t5   t6   vss rsil w=0.5u l=7.5u  $ as XR0
XR6   t6   t7   vss rsil w=0.5u l=7.5u  $ as XR0
XR7   t7   t8   vss rsil w=0.5u l=7.5u  $ as XR0
XR8   t8   t9   vss rsil w=0.5u l=7.5u  $ as XR0
XR9   t9   t10  vss rsil w=0.5u l=7.5u  $ as XR0
XR10  t10  t11  vss rsil w=0.5u l=7.5u  $ as XR0
XR11  t11  t12  vss rsil w=0.5u l=7.5u  $ as XR0
XR12  t12  t13  vss rsil w=0.5u l=7.5u  $ as XR0
XR13  t13  t14  vss rsil w=0.5u l=7.5u  $ as XR0
XR14  t14  t15  vss rsil w=0.5u l=7.5u  $ as XR0
XR15  t15  t16  vss rsil w=0.5u l=7.5u  $ as XR0
XR16  t16  t17  vss rsil w=0.5u l=7.5u  $ as XR0
XR17  t17  t18  vss rsil w=0.5u l=7.5u  $ as XR0
XR18  t18  t19  vss rsil w=0.5u l=7.5u  $ as XR0
XR19  t19  t20  vss rsil w=0.5u l=7.5u  $ as XR0
XR20  t20  t21  vss rsil w=0.5u l=7.5u  $ as XR0
XR21  t21  t22  vss rsil w=0.5u l=7.5u  $ as XR0
XR22  t22  t23  vss rsil w=0.5u l=7.5u  $ as XR0
XR23  t23  t24  vss rsil w=0.5u l=7.5u  $ as XR0
XR24  t24  t25  vss rsil w=0.5u l=7.5u  $ as XR0
XR25  t25  t26  vss rsil w=0.5u l=7.5u  $ as XR0
XR26  t26  t27  vss rsil w=0.5u l=7.5u  $ as XR0
XR27  t27  t28  vss rsil w=0.5u l=7.5u  $ as XR0
XR28  t28  t29  vss rsil w=0.5u l=7.5u  $ as XR0
XR29  t29  t30  vss rsil w=0.5u l=7.5u  $ as XR0
XR30  t30  t31  vss rsil w=0.5u l=7.5u  $ as XR0
XR31  t31  hi   vss rsil w=0.5u l=7.5u  $ as XR0
XS0   bus s0   lo   vss sg13_hv_nmos w=0.5u l=0.45u  $ 6.4 k at 1.35 V (ss_cold); least junction on tap and bus
XS1   bus s1   t1   vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS2   bus s2   t2   vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS3   bus s3   t3   vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS4   bus s4   t4   vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS5   bus s5   t5   vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS6   bus s6   t6   vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS7   bus s7   t7   vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS8   bus s8   t8   vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS9   bus s9   t9   vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS10  bus s10  t10  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS11  bus s11  t11  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS12  bus s12  t12  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS13  bus s13  t13  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS14  bus s14  t14  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS15  bus s15  t15  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS16  bus s16  t16  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS17  bus s17  t17  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS18  bus s18  t18  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS19  bus s19  t19  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS20  bus s20  t20  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS21  bus s21  t21  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS22  bus s22  t22  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS23  bus s23  t23  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS24  bus s24  t24  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS25  bus s25  t25  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS26  bus s26  t26  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS27  bus s27  t27  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS28  bus s28  t28  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS29  bus s29  t29  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS30  bus s30  t30  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
XS31  bus s31  t31  vss sg13_hv_nmos w=0.5u l=0.45u  $ as XS0
.ends rampdac_gn

* GROUP OF 32 UNITS WITH PMOS TAP SWITCHES (groups 20 to 31, taps 1.69 to 2.7 V): tap f
* goes to bus when sb<f> is low
.subckt rampdac_gp lo hi bus
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31 vdd vss
XR0   lo   t1   vss rsil w=0.5u l=7.5u  $ 119 ohm unit: 1024 make 122 k, 22 uA from 2.7 V; 0.77 % sigma
XR1   t1   t2   vss rsil w=0.5u l=7.5u  $ as XR0
XR2   t2   t3   vss rsil w=0.5u l=7.5u  $ as XR0
XR3   t3   t4   vss rsil w=0.5u l=7.5u  $ as XR0
XR4   t4   t5   vss rsil w=0.5u l=7.5u  $ as XR0
XR5   t5   t6   vss rsil w=0.5u l=7.5u  $ as XR0
XR6   t6   t7   vss rsil w=0.5u l=7.5u  $ as XR0
XR7   t7   t8   vss rsil w=0.5u l=7.5u  $ as XR0
XR8   t8   t9   vss rsil w=0.5u l=7.5u  $ as XR0
XR9   t9   t10  vss rsil w=0.5u l=7.5u  $ as XR0
XR10  t10  t11  vss rsil w=0.5u l=7.5u  $ as XR0
XR11  t11  t12  vss rsil w=0.5u l=7.5u  $ as XR0
XR12  t12  t13  vss rsil w=0.5u l=7.5u  $ as XR0
XR13  t13  t14  vss rsil w=0.5u l=7.5u  $ as XR0
XR14  t14  t15  vss rsil w=0.5u l=7.5u  $ as XR0
XR15  t15  t16  vss rsil w=0.5u l=7.5u  $ as XR0
XR16  t16  t17  vss rsil w=0.5u l=7.5u  $ as XR0
XR17  t17  t18  vss rsil w=0.5u l=7.5u  $ as XR0
XR18  t18  t19  vss rsil w=0.5u l=7.5u  $ as XR0
XR19  t19  t20  vss rsil w=0.5u l=7.5u  $ as XR0
XR20  t20  t21  vss rsil w=0.5u l=7.5u  $ as XR0
XR21  t21  t22  vss rsil w=0.5u l=7.5u  $ as XR0
XR22  t22  t23  vss rsil w=0.5u l=7.5u  $ as XR0
XR23  t23  t24  vss rsil w=0.5u l=7.5u  $ as XR0
XR24  t24  t25  vss rsil w=0.5u l=7.5u  $ as XR0
XR25  t25  t26  vss rsil w=0.5u l=7.5u  $ as XR0
XR26  t26  t27  vss rsil w=0.5u l=7.5u  $ as XR0
XR27  t27  t28  vss rsil w=0.5u l=7.5u  $ as XR0
XR28  t28  t29  vss rsil w=0.5u l=7.5u  $ as XR0
XR29  t29  t30  vss rsil w=0.5u l=7.5u  $ as XR0
XR30  t30  t31  vss rsil w=0.5u l=7.5u  $ as XR0
XR31  t31  hi   vss rsil w=0.5u l=7.5u  $ as XR0
XS0   bus sb0   lo   vdd sg13_hv_pmos w=1u l=0.4u  $ 22 k at 1.69 V (ss_cold), 7 k at 2.7 V; least junction
XS1   bus sb1   t1   vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS2   bus sb2   t2   vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS3   bus sb3   t3   vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS4   bus sb4   t4   vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS5   bus sb5   t5   vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS6   bus sb6   t6   vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS7   bus sb7   t7   vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS8   bus sb8   t8   vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS9   bus sb9   t9   vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS10  bus sb10  t10  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS11  bus sb11  t11  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS12  bus sb12  t12  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS13  bus sb13  t13  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS14  bus sb14  t14  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS15  bus sb15  t15  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS16  bus sb16  t16  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS17  bus sb17  t17  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS18  bus sb18  t18  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS19  bus sb19  t19  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS20  bus sb20  t20  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS21  bus sb21  t21  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS22  bus sb22  t22  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS23  bus sb23  t23  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS24  bus sb24  t24  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS25  bus sb25  t25  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS26  bus sb26  t26  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS27  bus sb27  t27  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS28  bus sb28  t28  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS29  bus sb29  t29  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS30  bus sb30  t30  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
XS31  bus sb31  t31  vdd sg13_hv_pmos w=1u l=0.4u  $ as XS0
.ends rampdac_gp

.subckt rampdac d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vout vdd vss
* INPUTS: one small inverter a bit, the only load on each level shifter (n<k> = not d<k>)
XI0   d0 n0 vdd vss rampdac_inv  $ about 3 fF of gate
XI1   d1 n1 vdd vss rampdac_inv  $ about 3 fF of gate
XI2   d2 n2 vdd vss rampdac_inv  $ about 3 fF of gate
XI3   d3 n3 vdd vss rampdac_inv  $ about 3 fF of gate
XI4   d4 n4 vdd vss rampdac_inv  $ about 3 fF of gate
XI5   d5 n5 vdd vss rampdac_inv  $ about 3 fF of gate
XI6   d6 n6 vdd vss rampdac_inv  $ about 3 fF of gate
XI7   d7 n7 vdd vss rampdac_inv  $ about 3 fF of gate
XI8   d8 n8 vdd vss rampdac_inv  $ about 3 fF of gate
XI9   d9 n9 vdd vss rampdac_inv  $ about 3 fF of gate
* FINE BITS d0 to d4: true copies for the predecoders (n<k> serves as the complement)
XT0   n0 d0t vdd vss rampdac_inv  $ drives 4 predecoder gates
XT1   n1 d1t vdd vss rampdac_inv  $ drives 4 predecoder gates
XT2   n2 d2t vdd vss rampdac_inv  $ drives 4 predecoder gates
XT3   n3 d3t vdd vss rampdac_inv  $ drives 4 predecoder gates
XT4   n4 d4t vdd vss rampdac_inv  $ drives 4 predecoder gates
* GROUP BITS d5 to d9 drive the tree in Gray code, g<k> = d<k> xor d<k+1> (g9 = d9): a code
* step then turns one tree level only, and the half of the tree it turns to already sits at
* the mirror of the present code about their boundary (the nearest group when a ramp crosses
* it), so the tree's nodes share no charge from distant taps with the string
XT5   n5 d5t vdd vss rampdac_inv  $ drives two XOR gates
XT6   n6 d6t vdd vss rampdac_inv  $ drives two XOR gates
XT7   n7 d7t vdd vss rampdac_inv  $ drives two XOR gates
XT8   n8 d8t vdd vss rampdac_inv  $ drives two XOR gates
XT9   n9 d9t vdd vss rampdac_inv  $ drives two XOR gates
XX5   d5t n5 d6t n6 x5 vdd vss rampdac_xor  $ g5 = d5 xor d6
XGB5  x5 g5b vdd vss rampdac_buf  $ the tree level's gates, one polarity
XGT5  g5b g5t vdd vss rampdac_buf  $ and the other
XX6   d6t n6 d7t n7 x6 vdd vss rampdac_xor  $ g6 = d6 xor d7
XGB6  x6 g6b vdd vss rampdac_buf  $ the tree level's gates, one polarity
XGT6  g6b g6t vdd vss rampdac_buf  $ and the other
XX7   d7t n7 d8t n8 x7 vdd vss rampdac_xor  $ g7 = d7 xor d8
XGB7  x7 g7b vdd vss rampdac_buf  $ the tree level's gates, one polarity
XGT7  g7b g7t vdd vss rampdac_buf  $ and the other
XX8   d8t n8 d9t n9 x8 vdd vss rampdac_xor  $ g8 = d8 xor d9
XGB8  x8 g8b vdd vss rampdac_buf  $ the tree level's gates, one polarity
XGT8  g8b g8t vdd vss rampdac_buf  $ and the other
XGB9  d9t g9b vdd vss rampdac_buf  $ g9 = d9: the root's two gates
XGT9  g9b g9t vdd vss rampdac_buf  $ and the other polarity
* FINE PREDECODE: pa<i> = (d1 d0 = i), pb<j> = (d4 d3 d2 = j)
XPA0  n1 n0 pab0 vdd vss rampdac_nand2  $ drives one inverter
XQA0  pab0 pa0 vdd vss rampdac_buf  $ eight final NAND gates
XPA1  n1 d0t pab1 vdd vss rampdac_nand2  $ drives one inverter
XQA1  pab1 pa1 vdd vss rampdac_buf  $ eight final NAND gates
XPA2  d1t n0 pab2 vdd vss rampdac_nand2  $ drives one inverter
XQA2  pab2 pa2 vdd vss rampdac_buf  $ eight final NAND gates
XPA3  d1t d0t pab3 vdd vss rampdac_nand2  $ drives one inverter
XQA3  pab3 pa3 vdd vss rampdac_buf  $ eight final NAND gates
XPB0  n4 n3 n2 pbb0 vdd vss rampdac_nand3  $ drives one inverter
XQB0  pbb0 pb0 vdd vss rampdac_buf  $ four final NAND gates
XPB1  n4 n3 d2t pbb1 vdd vss rampdac_nand3  $ drives one inverter
XQB1  pbb1 pb1 vdd vss rampdac_buf  $ four final NAND gates
XPB2  n4 d3t n2 pbb2 vdd vss rampdac_nand3  $ drives one inverter
XQB2  pbb2 pb2 vdd vss rampdac_buf  $ four final NAND gates
XPB3  n4 d3t d2t pbb3 vdd vss rampdac_nand3  $ drives one inverter
XQB3  pbb3 pb3 vdd vss rampdac_buf  $ four final NAND gates
XPB4  d4t n3 n2 pbb4 vdd vss rampdac_nand3  $ drives one inverter
XQB4  pbb4 pb4 vdd vss rampdac_buf  $ four final NAND gates
XPB5  d4t n3 d2t pbb5 vdd vss rampdac_nand3  $ drives one inverter
XQB5  pbb5 pb5 vdd vss rampdac_buf  $ four final NAND gates
XPB6  d4t d3t n2 pbb6 vdd vss rampdac_nand3  $ drives one inverter
XQB6  pbb6 pb6 vdd vss rampdac_buf  $ four final NAND gates
XPB7  d4t d3t d2t pbb7 vdd vss rampdac_nand3  $ drives one inverter
XQB7  pbb7 pb7 vdd vss rampdac_buf  $ four final NAND gates
* FINE SELECT LINES: fb<f> low (12 PMOS groups) and fs<f> high (20 NMOS groups) for f = code mod 32
XF0   pb0 pa0 fb0 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG0   fb0 fs0 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF1   pb0 pa1 fb1 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG1   fb1 fs1 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF2   pb0 pa2 fb2 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG2   fb2 fs2 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF3   pb0 pa3 fb3 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG3   fb3 fs3 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF4   pb1 pa0 fb4 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG4   fb4 fs4 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF5   pb1 pa1 fb5 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG5   fb5 fs5 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF6   pb1 pa2 fb6 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG6   fb6 fs6 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF7   pb1 pa3 fb7 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG7   fb7 fs7 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF8   pb2 pa0 fb8 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG8   fb8 fs8 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF9   pb2 pa1 fb9 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG9   fb9 fs9 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF10  pb2 pa2 fb10 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG10  fb10 fs10 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF11  pb2 pa3 fb11 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG11  fb11 fs11 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF12  pb3 pa0 fb12 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG12  fb12 fs12 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF13  pb3 pa1 fb13 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG13  fb13 fs13 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF14  pb3 pa2 fb14 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG14  fb14 fs14 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF15  pb3 pa3 fb15 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG15  fb15 fs15 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF16  pb4 pa0 fb16 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG16  fb16 fs16 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF17  pb4 pa1 fb17 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG17  fb17 fs17 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF18  pb4 pa2 fb18 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG18  fb18 fs18 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF19  pb4 pa3 fb19 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG19  fb19 fs19 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF20  pb5 pa0 fb20 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG20  fb20 fs20 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF21  pb5 pa1 fb21 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG21  fb21 fs21 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF22  pb5 pa2 fb22 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG22  fb22 fs22 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF23  pb5 pa3 fb23 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG23  fb23 fs23 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF24  pb6 pa0 fb24 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG24  fb24 fs24 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF25  pb6 pa1 fb25 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG25  fb25 fs25 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF26  pb6 pa2 fb26 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG26  fb26 fs26 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF27  pb6 pa3 fb27 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG27  fb27 fs27 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF28  pb7 pa0 fb28 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG28  fb28 fs28 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF29  pb7 pa1 fb29 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG29  fb29 fs29 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF30  pb7 pa2 fb30 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG30  fb30 fs30 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
XF31  pb7 pa3 fb31 vdd vss rampdac_nand2  $ 12 PMOS gates, 1 um each
XG31  fb31 fs31 vdd vss rampdac_inv  $ 20 NMOS gates, 0.5 um each
* STRING: 32 groups of 32 units from vss (tap 0) to vref (above tap 1023); group g spans
* taps 32g to 32g+31 and shows its selected tap on gb<g>
XS0   vss r32 gb0 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS1   r32 r64 gb1 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS2   r64 r96 gb2 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS3   r96 r128 gb3 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS4   r128 r160 gb4 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS5   r160 r192 gb5 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS6   r192 r224 gb6 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS7   r224 r256 gb7 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS8   r256 r288 gb8 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS9   r288 r320 gb9 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS10  r320 r352 gb10 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS11  r352 r384 gb11 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS12  r384 r416 gb12 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS13  r416 r448 gb13 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS14  r448 r480 gb14 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS15  r480 r512 gb15 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS16  r512 r544 gb16 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS17  r544 r576 gb17 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS18  r576 r608 gb18 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS19  r608 r640 gb19 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 vdd vss rampdac_gn
XS20  r640 r672 gb20 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ fb16 fb17 fb18 fb19 fb20 fb21 fb22 fb23 fb24 fb25 fb26 fb27 fb28 fb29 fb30 fb31 vdd vss rampdac_gp
XS21  r672 r704 gb21 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ fb16 fb17 fb18 fb19 fb20 fb21 fb22 fb23 fb24 fb25 fb26 fb27 fb28 fb29 fb30 fb31 vdd vss rampdac_gp
XS22  r704 r736 gb22 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ fb16 fb17 fb18 fb19 fb20 fb21 fb22 fb23 fb24 fb25 fb26 fb27 fb28 fb29 fb30 fb31 vdd vss rampdac_gp
XS23  r736 r768 gb23 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ fb16 fb17 fb18 fb19 fb20 fb21 fb22 fb23 fb24 fb25 fb26 fb27 fb28 fb29 fb30 fb31 vdd vss rampdac_gp
XS24  r768 r800 gb24 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ fb16 fb17 fb18 fb19 fb20 fb21 fb22 fb23 fb24 fb25 fb26 fb27 fb28 fb29 fb30 fb31 vdd vss rampdac_gp
XS25  r800 r832 gb25 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ fb16 fb17 fb18 fb19 fb20 fb21 fb22 fb23 fb24 fb25 fb26 fb27 fb28 fb29 fb30 fb31 vdd vss rampdac_gp
XS26  r832 r864 gb26 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ fb16 fb17 fb18 fb19 fb20 fb21 fb22 fb23 fb24 fb25 fb26 fb27 fb28 fb29 fb30 fb31 vdd vss rampdac_gp
XS27  r864 r896 gb27 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ fb16 fb17 fb18 fb19 fb20 fb21 fb22 fb23 fb24 fb25 fb26 fb27 fb28 fb29 fb30 fb31 vdd vss rampdac_gp
XS28  r896 r928 gb28 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ fb16 fb17 fb18 fb19 fb20 fb21 fb22 fb23 fb24 fb25 fb26 fb27 fb28 fb29 fb30 fb31 vdd vss rampdac_gp
XS29  r928 r960 gb29 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ fb16 fb17 fb18 fb19 fb20 fb21 fb22 fb23 fb24 fb25 fb26 fb27 fb28 fb29 fb30 fb31 vdd vss rampdac_gp
XS30  r960 r992 gb30 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ fb16 fb17 fb18 fb19 fb20 fb21 fb22 fb23 fb24 fb25 fb26 fb27 fb28 fb29 fb30 fb31 vdd vss rampdac_gp
XS31  r992 vref gb31 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ fb16 fb17 fb18 fb19 fb20 fb21 fb22 fb23 fb24 fb25 fb26 fb27 fb28 fb29 fb30 fb31 vdd vss rampdac_gp
* GROUP TREE on the Gray bits: g5 picks between leaves 2m and 2m+1, then g6 ... g9 up to vm;
* leaf p (binary g9..g5) is the group whose Gray code is p. Each node always has one child
* on, so no node floats. Widths grow toward the root, where there are few gates: 0.5, 1, 1,
* 2, 2 um of NMOS (PMOS twice): about 25 k in all at 1.35 V, ss_hot
XK5_0   gb0 c1_0 g5b g5t vdd vss rampdac_tg1  $ level 1, 32 gates on g5
XK5_1   gb1 c1_0 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK5_2   gb3 c1_1 g5b g5t vdd vss rampdac_tg1  $ as XK5_0
XK5_3   gb2 c1_1 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK5_4   gb7 c1_2 g5b g5t vdd vss rampdac_tg1  $ as XK5_0
XK5_5   gb6 c1_2 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK5_6   gb4 c1_3 g5b g5t vdd vss rampdac_tg1  $ as XK5_0
XK5_7   gb5 c1_3 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK5_8   gb15 c1_4 g5b g5t vdd vss rampdac_tg1  $ as XK5_0
XK5_9   gb14 c1_4 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK5_10  gb12 c1_5 g5b g5t vdd vss rampdac_tg1  $ as XK5_0
XK5_11  gb13 c1_5 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK5_12  gb8 c1_6 g5b g5t vdd vss rampdac_tg1  $ as XK5_0
XK5_13  gb9 c1_6 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK5_14  gb11 c1_7 g5b g5t vdd vss rampdac_tg1  $ as XK5_0
XK5_15  gb10 c1_7 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK5_16  gb31 c1_8 g5b g5t vdd vss rampdac_tg1  $ as XK5_0
XK5_17  gb30 c1_8 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK5_18  gb28 c1_9 g5b g5t vdd vss rampdac_tg1  $ as XK5_0
XK5_19  gb29 c1_9 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK5_20  gb24 c1_10 g5b g5t vdd vss rampdac_tg1  $ as XK5_0
XK5_21  gb25 c1_10 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK5_22  gb27 c1_11 g5b g5t vdd vss rampdac_tg1  $ as XK5_0
XK5_23  gb26 c1_11 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK5_24  gb16 c1_12 g5b g5t vdd vss rampdac_tg1  $ as XK5_0
XK5_25  gb17 c1_12 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK5_26  gb19 c1_13 g5b g5t vdd vss rampdac_tg1  $ as XK5_0
XK5_27  gb18 c1_13 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK5_28  gb23 c1_14 g5b g5t vdd vss rampdac_tg1  $ as XK5_0
XK5_29  gb22 c1_14 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK5_30  gb20 c1_15 g5b g5t vdd vss rampdac_tg1  $ as XK5_0
XK5_31  gb21 c1_15 g5t g5b vdd vss rampdac_tg1  $ as XK5_0
XK6_0   c1_0 c2_0 g6b g6t vdd vss rampdac_tg2  $ level 2, 16 gates on g6
XK6_1   c1_1 c2_0 g6t g6b vdd vss rampdac_tg2  $ as XK6_0
XK6_2   c1_2 c2_1 g6b g6t vdd vss rampdac_tg2  $ as XK6_0
XK6_3   c1_3 c2_1 g6t g6b vdd vss rampdac_tg2  $ as XK6_0
XK6_4   c1_4 c2_2 g6b g6t vdd vss rampdac_tg2  $ as XK6_0
XK6_5   c1_5 c2_2 g6t g6b vdd vss rampdac_tg2  $ as XK6_0
XK6_6   c1_6 c2_3 g6b g6t vdd vss rampdac_tg2  $ as XK6_0
XK6_7   c1_7 c2_3 g6t g6b vdd vss rampdac_tg2  $ as XK6_0
XK6_8   c1_8 c2_4 g6b g6t vdd vss rampdac_tg2  $ as XK6_0
XK6_9   c1_9 c2_4 g6t g6b vdd vss rampdac_tg2  $ as XK6_0
XK6_10  c1_10 c2_5 g6b g6t vdd vss rampdac_tg2  $ as XK6_0
XK6_11  c1_11 c2_5 g6t g6b vdd vss rampdac_tg2  $ as XK6_0
XK6_12  c1_12 c2_6 g6b g6t vdd vss rampdac_tg2  $ as XK6_0
XK6_13  c1_13 c2_6 g6t g6b vdd vss rampdac_tg2  $ as XK6_0
XK6_14  c1_14 c2_7 g6b g6t vdd vss rampdac_tg2  $ as XK6_0
XK6_15  c1_15 c2_7 g6t g6b vdd vss rampdac_tg2  $ as XK6_0
XK7_0   c2_0 c3_0 g7b g7t vdd vss rampdac_tg2  $ level 3, 8 gates on g7
XK7_1   c2_1 c3_0 g7t g7b vdd vss rampdac_tg2  $ as XK7_0
XK7_2   c2_2 c3_1 g7b g7t vdd vss rampdac_tg2  $ as XK7_0
XK7_3   c2_3 c3_1 g7t g7b vdd vss rampdac_tg2  $ as XK7_0
XK7_4   c2_4 c3_2 g7b g7t vdd vss rampdac_tg2  $ as XK7_0
XK7_5   c2_5 c3_2 g7t g7b vdd vss rampdac_tg2  $ as XK7_0
XK7_6   c2_6 c3_3 g7b g7t vdd vss rampdac_tg2  $ as XK7_0
XK7_7   c2_7 c3_3 g7t g7b vdd vss rampdac_tg2  $ as XK7_0
XK8_0   c3_0 c4_0 g8b g8t vdd vss rampdac_tg4  $ level 4, 4 gates on g8
XK8_1   c3_1 c4_0 g8t g8b vdd vss rampdac_tg4  $ as XK8_0
XK8_2   c3_2 c4_1 g8b g8t vdd vss rampdac_tg4  $ as XK8_0
XK8_3   c3_3 c4_1 g8t g8b vdd vss rampdac_tg4  $ as XK8_0
XK9_0   c4_0 vm g9b g9t vdd vss rampdac_tg4  $ level 5, 2 gates on g9
XK9_1   c4_1 vm g9t g9b vdd vss rampdac_tg4  $ as XK9_0
* OUTPUT RC: tau = (tap up to 30 k + switches about 20 k + RF) x (CF + vctrl's gates + tree),
* 27 ns at mid scale on the 504 to 520 step (tt), 36 ns at ss_hot. RF is rppd (260 ohm/sq,
* +-10 %, 170 ppm/K): compact, little capacitance of its own, and it moves far less over the
* corners than rsil; a small CF draws little charge through the string on each step
XRF    vm vout vss rppd w=0.5u l=192u                $ 100 k: the RC's resistor
XCF    vout vss cap_cmim w=10.7u l=10.7u             $ 0.17 pF: with the gate load, tau 27 ns (tt)
.ends rampdac
