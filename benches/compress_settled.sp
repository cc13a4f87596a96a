Ruflex compression at 1 GHz with the bias network settled, 0 and 24 dB

.include ../spice/ruflex_core.spice
.include drive.spice
.include board.spice
.include ../build/trim.spice

.param vdd=1.2 vddh=3.3 setting=0 level=-4
* starting levels of the slow nodes from VB, which the control section reads from the operating point
.param vb=0 start_rfin=0 start_rfout=0 start_sri=0 start_sro=0
.func amp(level) {2*sqrt(0.1*pow(10, level/10))}

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
xdrive byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive

* the tone ramps up over ten whole periods, so the coupling capacitors take no step
venvelope envelope 0 pwl(0 0 10n {amp(level)})
renvelope envelope 0 1meg
btone src 0 v = v(envelope) * cos(6.283185307179586e9 * time)
rsource src p1 50
xb1 p1 rfin ruflex_board
xdut rfin rfout vdd vddh 0 byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0
+ seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1
+ seg_24_2 ruflex_core
xb2 p2 rfout ruflex_board
rload p2 0 50

* Probe currents into the four slow nodes. They stay at zero except in the operating
* points and the AC run that find the bias network's impedance.
iprobe_rfin 0 rfin dc 0
iprobe_rfout 0 rfout dc 0
iprobe_sri 0 xdut.sri dc 0 ac 0
iprobe_sro 0 xdut.sro dc 0 ac 0

* Each run starts with the large capacitors charged to the levels that the previous run
* predicts. The initial conditions hold only in the operating point.
.ic v(rfin)={vb+start_rfin} v(rfout)={vb+start_rfout} v(xdut.sri)={vb+start_sri} v(xdut.sro)={vb+start_sro}

.options klu method=gear reltol=1e-6 trtol=1e7 rshunt=1e12

.control
setplot const
compose settings values 0 24
* +12 and +14 dBm resolve the 0 dB compression, which rises within 6 dB at ss_hot
compose levels values -4 6 10 12 14 16
let limit = 0.5e-3
let max_runs = 12
.endc
.include settled_bias.spice

.end
