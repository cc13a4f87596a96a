Ruflex two-tone IIP3 of the 12 and 24 dB settings at 1 GHz, one mismatch sample

.include ../spice/ruflex_core.spice
.include drive.spice
.include board.spice
.include ../build/trim.spice

* available power of each tone, by setting: about 2 dB under the level at which the
* IM5 rule refused at tt, and never above -10 dBm
.param vdd=1.2 vddh=3.3 setting=0 ftone=1e9
.param level0=-12 level6=-15 level12=-22 level18=-24 level24=-24
.param level={setting==0 ? level0 : setting==6 ? level6 : setting==12 ? level12 : setting==18 ? level18 : level24}
.param amplitude={2*sqrt(0.1*pow(10, level/10))}

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
xdrive byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive

* both tones ramp up over 20 ns from zero, so the operating point sees no signal
* and the coupling capacitors take no DC step
venvelope envelope 0 pwl(0 0 20n {amplitude})
renvelope envelope 0 1meg
btone src 0 v = v(envelope) * (cos(6.283185307179586 * ftone * time) + cos(6.283185307179586 * (ftone + 20e6) * time))
rsource src p1 50
xb1 p1 rfin ruflex_board
xdut rfin rfout vdd vddh 0 byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0
+ seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1
+ seg_24_2 ruflex_core
xb2 p2 rfout ruflex_board
rload p2 0 50

* trtol keeps every step at the fixed maximum step, so the record is uniform
.options method=gear reltol=1e-6 trtol=1e7

.control
set wr_singlescale
set wr_vecnames
foreach step 12 24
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

  * 300 ns to settle the gates, then 100 ns (two 20 MHz periods) analysed, ending
  * 10 ns before the last step, which ngspice shortens to land on the stop time
  tran 10p 410n 0 10p
  meas tran tone_amplitude find v(envelope) at=30n
  let tone_level = 10*log10(tone_amplitude^2/400*1000)
  echo "name iip3_dbm_att$step" > twotone_att{$step}.cfg
  echo "pin_dbm $&tone_level" >> twotone_att{$step}.cfg
  echo "f1 1e9" >> twotone_att{$step}.cfg
  echo "f2 1.02e9" >> twotone_att{$step}.cfg
  echo "rload 50" >> twotone_att{$step}.cfg
  echo "window 100e-9" >> twotone_att{$step}.cfg
  echo "stop 400e-9" >> twotone_att{$step}.cfg
  linearize v(p2)
  wrdata twotone_att{$step}.txt v(p2)
  destroy all
end
.endc

.end
