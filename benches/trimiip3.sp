Ruflex two-tone IIP3 of the 12 dB setting against its trim code, tones 20 and 3.2 MHz apart

.include twotone_circuit.spice

* the trim code comes in as a parameter, so `--at code=0,...,7` runs the codes side by side
.param code=4
vcode code 0 {code}
rcode code 0 1k

.control
set wr_singlescale
set wr_vecnames
op
let code_value = v(code)
set code = "$&code_value"

* back to the constant plot, so the values set below outlive each run's destroy
destroy all

* the 3.2 MHz pair needs a 625 ns window for two periods of its spacing
set spacings = ( 20e6 3.2e6 )
set labels = ( s20mhz s3p2mhz )
set windows = ( 100e-9 625e-9 )
foreach index 1 2
  set spacing = $spacings[$index]
  set label = $labels[$index]
  set window = $windows[$index]
  let stop = 150e-9 + $window
  let end_time = stop + 10e-9
  let second_frequency = 1e9 + $spacing
  alterparam setting=12
  alterparam trim12=$code
  alterparam fspacing=$spacing
  foreach backoff 0 6
    alterparam backoff=$backoff
    reset
    tran 50p $&end_time 0 50p
    meas tran tone_amplitude find v(envelope) at=30n
    let tone_level = 10*log10(tone_amplitude^2/400*1000)
    if $backoff = 0
      set record = twotone_code{$code}_$label
    else
      set record = twotone_code{$code}_{$label}_lower
    end
    echo "name iip3_dbm_code{$code}_$label" > {$record}.cfg
    echo "pin_dbm $&tone_level" >> {$record}.cfg
    echo "f1 1e9" >> {$record}.cfg
    echo "f2 $&second_frequency" >> {$record}.cfg
    echo "rload 50" >> {$record}.cfg
    echo "window $window" >> {$record}.cfg
    echo "stop $&stop" >> {$record}.cfg
    linearize v(p2)
    wrdata {$record}.txt v(p2)
    destroy all
  end
end
.endc

.end
