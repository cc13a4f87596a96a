Ruflex two-tone level sweep of the 0 and 24 dB settings, tones at 1.00 and 1.02 GHz

.include twotone_circuit.spice

.control
set wr_singlescale
set wr_vecnames
set levels = ( -30 -24 -18 -12 -6 0 )
set labels = ( m30 m24 m18 m12 m6 p0 )
foreach step 0 24
  alterparam setting=$step
  alterparam ftone=1e9
  alterparam backoff=0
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
  destroy all

  foreach index 1 2 3 4 5 6
    set level = $levels[$index]
    set label = $labels[$index]
    alterparam level0=$level
    alterparam level24=$level
    reset

    * settling, window and step as in the twotone bench
    tran 50p 260n 0 50p
    meas tran tone_amplitude find v(envelope) at=30n
    let tone_level = 10*log10(tone_amplitude^2/400*1000)
    set record = twotone_att{$step}_$label
    echo "name iip3_dbm_att{$step}_$label" > {$record}.cfg
    echo "pin_dbm $&tone_level" >> {$record}.cfg
    echo "f1 1e9" >> {$record}.cfg
    echo "f2 1.02e9" >> {$record}.cfg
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
