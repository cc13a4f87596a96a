Ruflex noise figure of every setting from a .noise run, 50 MHz to 1.2 GHz

.include ../spice/ruflex_core.spice
.include drive.spice
.include board.spice
.include ../build/trim.spice

.param vdd=1.2 vddh=3.3 setting=0

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
xdrive byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive

* the load is noiseless, so the output noise is that of the source and the attenuator alone
vsrc src 0 dc 0 ac 1
rsrc src p1 50
xb1 p1 rfin ruflex_board
xdut rfin rfout vdd vddh 0 byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0
+ seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1
+ seg_24_2 ruflex_core
xb2 p2 rfout ruflex_board
rload p2 0 50 noisy=0

* the circuit's temperature, for the source's own noise
btemperature temperature 0 v = temper
rtemperature temperature 0 1meg

* No KLU here: it breaks .noise.

.control
foreach step 0 6 12 18 24
  alterparam setting=$step
  reset

  * bias check
  op
  let offset = vector(5)
  let offset[0] = abs(v(rfin) - v(xdut.vb))
  let offset[1] = abs(v(rfout) - v(xdut.vb))
  let offset[2] = abs(v(xdut.mid) - v(xdut.vb))
  let offset[3] = abs(v(xdut.sri) - v(xdut.vb))
  let offset[4] = abs(v(xdut.sro) - v(xdut.vb))
  let offset_mv = 1000 * vecmax(offset)
  echo bias_offset_mv_att$step = $&offset_mv
  if offset_mv > 20
    echo bias check failed at $step dB: a core node is more than 20 mV from VB
    quit
  end
  let kelvin = v(temperature) + 273.15
  set kelvin = "$&kelvin"

  * loss on the same grid, 10 MHz apart
  ac lin 116 50e6 1.2e9
  set loss_plot = $curplot
  let loss = -20 * log10(2 * abs(v(p2)))

  * ngspice leaves the integrated noise current, the spectra one plot back. The
  * input-referred noise holds the source resistor's own 4kTR.
  noise v(p2) vsrc lin 116 50e6 1.2e9
  setplot previous
  let nf = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * $kelvin * 50))
  let nf_600 = nf[55]
  let nf_max = vecmax(nf)
  let excess = vecmax(abs(nf - {$loss_plot}.loss))
  echo nf_db_att{$step}_600mhz = $&nf_600
  echo nf_max_db_att$step = $&nf_max
  echo nf_less_loss_db_att$step = $&excess
  destroy all
end
.endc

.end
