Ruflex two-tone IIP3 of the 0, 12 and 24 dB settings across the band

.include twotone_circuit.spice

.control
set wr_singlescale
set wr_vecnames
set tones = ( 50e6 100e6 200e6 500e6 1e9 )
set labels = ( 50 100 200 500 1000 )
foreach step 0 12 24
  foreach index 1 2 3 4 5
    set tone = $tones[$index]
    set label = $labels[$index]

    * Everything scales with the lower tone: spacing 2 %, 50 points a period, 150 periods
    * to settle and 100 analysed. At 50 MHz that is 3 us of settling, which the bias
    * network needs before the floor drops 10 dB under the products.
    let spacing = 0.02 * $tone
    let second_frequency = 1.02 * $tone
    let time_step = 0.02 / $tone
    let window = 100 / $tone
    let stop = 250 / $tone
    let end_time = 260 / $tone
    alterparam setting=$step
    alterparam ftone=$tone
    alterparam fspacing=$&spacing

    foreach backoff 0 6
      alterparam backoff=$backoff
      reset
      tran $&time_step $&end_time 0 $&time_step
      meas tran tone_amplitude find v(envelope) at=30n
      let tone_level = 10*log10(tone_amplitude^2/400*1000)
      if $backoff = 0
        set record = twotone_att{$step}_f$label
      else
        set record = twotone_att{$step}_f{$label}_lower
      end
      echo "name iip3_dbm_att{$step}_f$label" > {$record}.cfg
      echo "pin_dbm $&tone_level" >> {$record}.cfg
      echo "f1 $tone" >> {$record}.cfg
      echo "f2 $&second_frequency" >> {$record}.cfg
      echo "rload 50" >> {$record}.cfg
      echo "window $&window" >> {$record}.cfg
      echo "stop $&stop" >> {$record}.cfg
      linearize v(p2)
      wrdata {$record}.txt v(p2)
      destroy all
    end
  end
end
.endc

.end
