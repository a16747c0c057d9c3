* pair, one diode-connected transistor of two fingers, the second drawn the other way round
.subckt pair D S
X0 D__t1 D__t2 S__t1 S__t3 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X1 S__t2 D__t3 D__t4 S__t4 sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2.2 as=0.6 ps=4.6 w=2 l=0.15
R0 D D__t1 10
R1 D__t1 D__t4 20
R2 D D__t2 30
R3 D__t2 D__t3 40
R4 S S__t1 50
R5 S__t1 S__t2 60
R6 S S__t3 70
R7 S__t3 S__t4 80
C0 D__t1 S__t1 1f
.ends pair
