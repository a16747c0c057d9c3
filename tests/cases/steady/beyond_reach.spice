* synthetic cell for the steady deck: 1.2 V behind 1 MOhm, 10 kOhm at RF
* The source starts 1.2 mV higher and falls with a time constant of 30 us, too slowly to extrapolate, so that held at the start voltage of
* 1.2 V the cell delivers a nA that keeps falling. With 400 kOhm VOUT settles at 1.2 x 400k / 1.4M = 0.34286 V.
.subckt size_gb_n2_w10 RF VOUT VSS
rin RF VSS 10k
vopen open VSS exp(1.2012 1.2 0 30u 1 1)
rout open VOUT 1meg
.ends
