* star schematic
.subckt star A B C
xc1 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 A C sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
