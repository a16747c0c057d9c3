* pair schematic
.subckt pair D S
xm1 D D S S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=2
.ends
