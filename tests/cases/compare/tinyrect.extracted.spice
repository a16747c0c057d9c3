* tinyrect, one-stage doubler with split parasitics
.subckt tinyrect RF VOUT VSS
.model dtiny d(is=1e-14 n=1.05 rs=20 cjo=5f)
r1 RF rf1 2
r2 rf1 rf2 3
c1a rf2 a 1p
c1b rf2 a 1p
c2 rf1 VSS 1f
d1 VSS a dtiny
d2 a b dtiny
r3 b VOUT 4
c3 a VSS 2f
c4 b VSS 1f
.ends tinyrect
