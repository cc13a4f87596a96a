Ruflex IM3 slope: two-tone runs of every setting at two levels 6 dB apart

.include twotone_circuit.spice

.control
set wr_singlescale
set wr_vecnames
shell mkdir -p low high
foreach level -16 -10
  foreach step 0 6 12 18 24
    alterparam setting=$step
    alterparam ftone=1e9
    alterparam level0=$level
    alterparam level6=$level
    alterparam level12=$level
    alterparam level18=$level
    alterparam level24=$level
    reset
    tran 25p 260n 0 25p
    meas tran tone_amplitude find v(envelope) at=30n
    let tone_level = 10*log10(tone_amplitude^2/400*1000)
    if $level = -16
      set run = low/twotone_att$step
    else
      set run = high/twotone_att$step
    end
    echo "name iip3_dbm_att$step" > {$run}.cfg
    echo "pin_dbm $&tone_level" >> {$run}.cfg
    echo "f1 1e9" >> {$run}.cfg
    echo "f2 1.02e9" >> {$run}.cfg
    echo "rload 50" >> {$run}.cfg
    echo "window 100e-9" >> {$run}.cfg
    echo "stop 250e-9" >> {$run}.cfg
    linearize v(p2)
    wrdata {$run}.txt v(p2)
    destroy all
  end
end
.endc

.end
