* as strings_known.spice as extracted, with the middle unit of the base shorted: its two
* ends are one net, so the base holds two units
.subckt known vss top sel
X0 vss b0 vss rppd l=7.4u w=2u
X1 b0 b0 vss rppd l=7.4u w=2u
X2 t0 b0 vss rppd l=7.4u w=2u
X3 top t0 vss rppd l=1.25u w=2u
X4 t0 sel out vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u
X5 vss vss vss rppd l=7.4u w=2u
.ends
