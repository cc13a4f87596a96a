Ruflex two-tone IIP3 of the 12 and 24 dB settings at 1 GHz, one mismatch sample

.include twotone_circuit.spice

* A 1 GOhm node shunt in place of the two-tone source's 1 TOhm: with 1 TOhm the Newton
* operating point failed in seven of the eight samples, and ngspice's transient fallback,
* which runs on its own time axis with the tones on, stopped too. With 1 GOhm Newton
* converged in all eight samples at 12 and 24 dB. It moves RFIN 2.3 mV from VB and IIP3 at
* tt by 0.05 dB at most (doc/design_notes.rst, Operating point of the RF benches).
.options rshunt=1e9

.control
set wr_singlescale
set wr_vecnames
save p2 envelope rfin rfout xdut.vb xdut.mid xdut.sri xdut.sro
foreach step 12 24
  alterparam setting=$step

  * at the bench's level and 6 dB lower, as in the twotone bench
  foreach backoff 0 6
    alterparam backoff=$backoff
    reset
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
      echo bias_offset_mv_att$step = $&offset_mv
    end
    if offset_mv > 20
      echo bias check failed at $step dB, $backoff dB under the level: a core node is more than 20 mV from VB
      quit
    end

    meas tran tone_amplitude find v(envelope) at=30n
    let tone_level = 10*log10(tone_amplitude^2/400*1000)
    if $backoff = 0
      set record = twotone_att$step
    else
      set record = twotone_att{$step}_lower
    end
    echo "name iip3_dbm_att$step" > {$record}.cfg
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
