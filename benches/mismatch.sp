Ruflex two-tone IIP3 of the 12 and 24 dB settings at 1 GHz, one mismatch sample

.include twotone_circuit.spice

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
