* small cell for the junction node checks: one pump node in two pieces
.subckt cellx RF VOUT VSS
Xm2_1 a1 a1 VOUT a1__m2_1_b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1
R0 a1 a1__m2_1_b 1
Xcc1 a1 RF sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends cellx
