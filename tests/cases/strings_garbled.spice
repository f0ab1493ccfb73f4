* a unit whose length is not a number
.subckt known vss top
XR0 vss top vss rppd w=2e-6 l=seven m=1 b=0
.ends
