* a base of three 7.4 um units from vss to tap t0, a 1.25 um segment from t0 to the top,
* a switch on t0 and a dummy unit with both ends on vss
.subckt known vss top sel
XR0 vss b0 vss rppd w=2e-6 l=7.4e-6 m=1 b=0
XR1 b0 b1 vss rppd w=2e-6 l=7.4e-6 m=1 b=0
XR2 t0 b1 vss rppd w=2e-6 l=7.4e-6 m=1 b=0
XS1 top t0 vss rppd w=2e-6 l=1.25e-6 m=1 b=0
XN t0 sel out vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XD vss vss vss rppd w=2e-6 l=7.4e-6 m=1 b=0
.ends
