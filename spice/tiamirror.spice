* tiamirror: the two current mirrors of OCOVA's transimpedance stages (drawn cell).
* M3 is a diode at x carrying I3 = I_L/alpha = 7.5 uA; M4 is alpha = 8 unit copies of M3 at y
* (60 uA). Unit: HV NMOS W = 8 um, L = 0.5 um: gm/ID = 16.4 at 7.5 uA, gm3 = 0.123 mS,
* VGS = 0.69 V, Cgg = 7.7 fF, so the nine gates at each x add only ~70 fF to C_x (the x pole
* sits at gm3/C_x). Each unit is its own instance: copies made with m share one mismatch draw.
* Dummies (gate, drain, source at vss) close both ends of the interdigitated row.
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
