* gate current of one finger of nfet_01v8_lvt, W = 5 um, L = 0.15 um, at fs 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_fs.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/fs.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/fs/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27

* gate, drain and body at 0 V on their own sources; the source swings as in a stage with 0.6 V on its
* pump node and VOUT/2n = 0.1 V, so VGS = -0.1 + 0.6 cos(wt)
x1 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
vd d 0 0
vg g 0 0
vb b 0 0
vs s 0 sin(0.1 -0.6 900e6 0 0 90)

.control
set num_threads=1
tran 5p 10n
* the eighth period, after the start has died away
meas tran ig_rms rms i(vg) from=7.7778n to=8.8889n
meas tran id_rms rms i(vd) from=7.7778n to=8.8889n
meas tran is_rms rms i(vs) from=7.7778n to=8.8889n
.endc
.end
