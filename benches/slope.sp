Ruflex IM3 slope: two-tone runs of every setting at two levels 6 dB apart

.include ../spice/ruflex_core.spice
.include drive.spice
.include board.spice
.include ../build/trim.spice

* available power of each tone, by setting
.param vdd=1.2 vddh=3.3 setting=0 ftone=1e9
.param level0=-10 level6=-10 level12=-10 level18=-10 level24=-10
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
    tran 10p 410n 0 10p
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
    echo "stop 400e-9" >> {$run}.cfg
    linearize v(p2)
    wrdata {$run}.txt v(p2)
    destroy all
  end
end
.endc

.end
