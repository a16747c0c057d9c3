* synthetic cell for the steady and from-zero decks: 3 V behind 200 kOhm with a slow inner node, 10 kOhm at RF
* Held at V it delivers (3 - V)/200k once the inner node settles (tau 0.85 us, about 0.7 a window of 270 periods),
* so with 400 kOhm VOUT settles at exactly 2 V and the RF source delivers 0.65^2/2/10k = 21.125 uW.
.subckt size_gb_n2_w10 RF VOUT VSS
rin RF VSS 10k
voc open VSS dc 3
rfirst open inner 100k
cinner inner VSS 17p
rsecond inner VOUT 100k
.ends
