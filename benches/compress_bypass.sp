Ruflex input compression of every setting at 1 GHz with the bypass width and VB free

.include bypass_plain.spice
.include drive.spice
.include board.spice
.include ../build/trim.spice

.param vdd=1.2 vddh=3.3 setting=0 vb_fraction=0.3
.func amp(level) {2*sqrt(0.1*pow(10, level/10))}

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
* VB = k VDDH from its own source into the bias cell
vvbias vbias 0 {vb_fraction*vddh}
xdrive byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive

* open-circuit amplitude in 2 dB steps of 20 ns, -4 to +16 dBm available, from zero
* so that the operating point sees no signal
venvelope envelope 0 pwl(
+ 0 0 5n {amp(-4)} 29.5n {amp(-4)} 30n {amp(-2)} 49.5n {amp(-2)}
+ 50n {amp(0)} 69.5n {amp(0)} 70n {amp(2)} 89.5n {amp(2)}
+ 90n {amp(4)} 109.5n {amp(4)} 110n {amp(6)} 129.5n {amp(6)}
+ 130n {amp(8)} 149.5n {amp(8)} 150n {amp(10)} 169.5n {amp(10)}
+ 170n {amp(12)} 189.5n {amp(12)} 190n {amp(14)} 209.5n {amp(14)}
+ 210n {amp(16)})
renvelope envelope 0 1meg
btone src 0 v = v(envelope) * cos(6.283185307179586e9 * time)
rsource src p1 50
xb1 p1 rfin ruflex_board
xdut rfin rfout vdd vddh 0 vbias byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0
+ seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1
+ seg_24_2 bypass_plain
xb2 p2 rfout ruflex_board
rload p2 0 50

.options klu method=gear reltol=1e-6 trtol=1e7 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
foreach step 0 6 12 18 24
  alterparam setting=$step
  reset

  * bias check
  op
  let offset = vector(5)
  let offset[0] = abs(v(rfin) - v(vbias))
  let offset[1] = abs(v(rfout) - v(vbias))
  let offset[2] = abs(v(xdut.mid) - v(vbias))
  let offset[3] = abs(v(xdut.sri) - v(vbias))
  let offset[4] = abs(v(xdut.sro) - v(vbias))
  let offset_mv = 1000 * vecmax(offset)
  echo bias_offset_mv_att$step = $&offset_mv
  if offset_mv > 20
    echo bias check failed at $step dB: a core node is more than 20 mV from VB
    quit
  end

  tran 20p 230n 0 20p
  linearize v(p2)
  wrdata compress_att{$step}.txt v(p2)
  echo "name p1db_dbm_att$step" > compress_att{$step}.cfg
  echo "f0 1e9" >> compress_att{$step}.cfg
  echo "rload 50" >> compress_att{$step}.cfg
  echo "levels_dbm -4 -2 0 2 4 6 8 10 12 14 16" >> compress_att{$step}.cfg
  echo "step 20e-9" >> compress_att{$step}.cfg
  echo "start 10e-9" >> compress_att{$step}.cfg
  echo "settle 10e-9" >> compress_att{$step}.cfg
  destroy all
end
.endc

.end
