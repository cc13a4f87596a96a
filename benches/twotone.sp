Ruflex two-tone IIP3 of every setting, tones at 1.00 and 1.02 GHz

.include twotone_circuit.spice

.control
set wr_singlescale
set wr_vecnames
* every setting at 1 GHz, then the 1.2 GHz pair at 24 dB, the setting of least IIP3 at
* 1 GHz at tt and ss_hot
set tones = ( 1e9 1e9 1e9 1e9 1e9 1.2e9 )
set steps = ( 0 6 12 18 24 24 )
foreach index 1 2 3 4 5 6
  set tone = $tones[$index]
  set step = $steps[$index]
  alterparam setting=$step
  alterparam ftone=$tone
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
  let second_frequency = $tone + 20e6
  if $tone = 1e9
    set run = twotone_att$step
    set name = iip3_dbm_att$step
  else
    set run = twotone_1g2_att$step
    set name = iip3_1g2_dbm_att$step
  end
  echo "name $name" > {$run}.cfg
  echo "pin_dbm $&tone_level" >> {$run}.cfg
  echo "f1 $tone" >> {$run}.cfg
  echo "f2 $&second_frequency" >> {$run}.cfg
  echo "rload 50" >> {$run}.cfg
  echo "window 100e-9" >> {$run}.cfg
  echo "stop 400e-9" >> {$run}.cfg
  linearize v(p2)
  wrdata {$run}.txt v(p2)
  destroy all
end
.endc

.end
