* ladder, a resistor chain on net A in the form of Magic's R+C netlist
.subckt ladder A B
X0 A__t1 B__t1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
R0 A A__n1 100
R1 A__n1 A__n2 200
R2 A__n2 A__n3 300.5
R3 A__n3 A__t1 1k
R4 B B__t1 2
C0 A__n1 B 1.5f
C1 A__n3 B__t1 2.5e-15
.ends ladder
