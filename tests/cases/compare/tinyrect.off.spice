* tinyrect, one-stage doubler with the pump capacitor at half its value
.subckt tinyrect RF VOUT VSS
.model dtiny d(is=1e-14 n=1.05 rs=20 cjo=5f)
r1 RF rf1 5
c1 rf1 a 1p
d1 VSS a dtiny
d2 a b dtiny
r3 b VOUT 4
c3 a VSS 3f
.ends tinyrect
