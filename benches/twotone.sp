Ruflex two-tone IIP3 of every setting, tones at 1.00 and 1.02 GHz

.include twotone_circuit.spice

.control
set wr_singlescale
set wr_vecnames
save p2 envelope rfin rfout xdut.vb xdut.mid xdut.sri xdut.sro
* every setting at 1 GHz, then the 1.2 GHz pair at 24 dB, the setting of least IIP3 at
* 1 GHz at tt and ss_hot
set tones = ( 1e9 1e9 1e9 1e9 1e9 1.2e9 )
set steps = ( 0 6 12 18 24 24 )
foreach index 1 2 3 4 5 6
  set tone = $tones[$index]
  set step = $steps[$index]
  if $tone = 1e9
    set run = twotone_att$step
    set name = iip3_dbm_att$step
    set bias = bias_offset_mv_att$step
  else
    set run = twotone_1g2_att$step
    set name = iip3_1g2_dbm_att$step
    set bias = bias_offset_mv_1g2_att$step
  end
  alterparam setting=$step
  alterparam ftone=$tone

  * each setting at its level and 6 dB lower, each from rest, because a level step
  * restarts the bias settling much as the turn-on does
  foreach backoff 0 6
    alterparam backoff=$backoff
    reset

    * 150 ns to settle, then 100 ns (two 20 MHz periods) analysed, ending ten steps before
    * the stop time, because ngspice shortens the last steps to land on it. A 50 ps step
    * reads every setting at ss_hot within 0.09 dB of a 25 ps step, at half the CPU.
    tran 50p 250.5n 0 50p

    * bias check on the first point, which is the operating point of this run
    let offset = vector(5)
    let offset[0] = abs(v(rfin)[0] - v(xdut.vb)[0])
    let offset[1] = abs(v(rfout)[0] - v(xdut.vb)[0])
    let offset[2] = abs(v(xdut.mid)[0] - v(xdut.vb)[0])
    let offset[3] = abs(v(xdut.sri)[0] - v(xdut.vb)[0])
    let offset[4] = abs(v(xdut.sro)[0] - v(xdut.vb)[0])
    let offset_mv = 1000 * vecmax(offset)
    if $backoff = 0
      echo $bias = $&offset_mv
    end
    if offset_mv > 20
      echo bias check failed at $step dB, $backoff dB under the level: a core node is more than 20 mV from VB
      quit
    end

    meas tran tone_amplitude find v(envelope) at=30n
    let tone_level = 10*log10(tone_amplitude^2/400*1000)
    let second_frequency = $tone + 20e6
    if $backoff = 0
      set record = $run
    else
      set record = {$run}_lower
    end
    echo "name $name" > {$record}.cfg
    echo "pin_dbm $&tone_level" >> {$record}.cfg
    echo "f1 $tone" >> {$record}.cfg
    echo "f2 $&second_frequency" >> {$record}.cfg
    echo "rload 50" >> {$record}.cfg
    echo "window 100e-9" >> {$record}.cfg
    echo "stop 250e-9" >> {$record}.cfg
    linearize v(p2)
    wrdata {$record}.txt v(p2)
    destroy all
  end
end
.endc

.end
