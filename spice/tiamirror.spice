* tiamirror: OCOVA transimpedance current mirrors, alpha = 8 (drawn)
.subckt tiamirror xa ya xb yb vss
XM3A   xa xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A1  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A2  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A3  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A4  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A5  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A6  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A7  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
XM4A8  ya xa vss vss sg13_hv_nmos w=8u l=0.5u ng=1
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
