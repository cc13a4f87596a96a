* Two-tone source, board and load around the DUT instance xdut, for transistors and model

.include board.spice

* available power of each tone, by setting: chosen for the IM5 rule in the runs recorded in
* doc/design_notes.rst, and never above -10 dBm; backoff lowers it for the second reading.
* 24 dB reads only near -18 dBm at ff_hot, where its IM3 lies close to a null.
.param vdd=1.2 vddh=3.3 setting=0 ftone=1e9 fspacing=20e6 backoff=0
.param level0=-12 level6=-15 level12=-22 level18=-24 level24=-18
.param level={(setting==0 ? level0 : setting==6 ? level6 : setting==12 ? level12 : setting==18 ? level18 : level24) - backoff}
.param amplitude={2*sqrt(0.1*pow(10, level/10))}

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* both tones ramp up over 20 ns from zero, so the operating point sees no signal
* and the coupling capacitors take no DC step
venvelope envelope 0 pwl(0 0 20n {amplitude})
renvelope envelope 0 1meg
btone src 0 v = v(envelope) * (cos(6.283185307179586 * ftone * time) + cos(6.283185307179586 * (ftone + fspacing) * time))
rsource src p1 50
xb1 p1 rfin ruflex_board
xb2 p2 rfout ruflex_board
rload p2 0 50

* trtol keeps every step at the fixed maximum step, so the record is uniform. KLU, because
* Sparse 1.3 pivots on values and at sf_cold factored five times slower. With KLU alone one
* mismatch sample stopped at its first time step on the board inductor; rshunt (3 pA at VDDH)
* cures that and moves no reading by more than 0.001 dB. Near an IM3 null the default 1 uV
* vntol left a numerical floor at the IM5 bins (18 dB at ff_hot refused); 1 nV removes it.
* gmin at 100 pS: at reltol 1e-6 the floating inner nodes of the off shifters kept the
* operating point from converging at ss_hot, and the transient that ngspice then runs in its
* place stopped too, until gmin was raised (0.4 mV between RFIN and VB after it).
.options klu method=gear reltol=1e-6 trtol=1e7 rshunt=1e12 vntol=1e-9 gmin=1e-10
