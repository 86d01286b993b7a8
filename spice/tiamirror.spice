* tiamirror: OCOVA transimpedance current mirrors, alpha = 8 (drawn)
.subckt tiamirror xa ya xb yb vss
* M3 diode 8u/0.5u at 7.5 uA: gm/ID 16.4, gm3 0.123 mS, 7.7 fF of gate, so C_x stays small;
* M4 = alpha = 8 unit copies, one instance each (m would share one mismatch draw)
XM3A   xa xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A1  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A2  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A3  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A4  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A5  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A6  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A7  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A8  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
* side B as side A
XM3B   xb xb vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4B1  yb xb vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4B2  yb xb vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4B3  yb xb vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4B4  yb xb vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4B5  yb xb vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4B6  yb xb vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4B7  yb xb vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4B8  yb xb vss vss sg13_hv_nmos w=8u l=0.5u ng=1
* end dummies of the row, all terminals at vss
XMD1   vss vss vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XMD2   vss vss vss vss sg13_hv_nmos w=8u l=0.5u ng=1
.ends tiamirror
