* wells case: one p-well on the body piece of a1 and the substrate, as the steady deck writes them
.include cells.spice
vrf rf 0 sin(0 0.65 1000000)
xdut rf vout 0 cellx
dpw_m2_1 xdut.a1__m2_1_b vout sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=66 pj=0
xsub 0 vout sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=40
rload vout 0 400000
.end
