Ruflex bypass width against VB: loss, match and steps of every setting

.include bypass_core.spice
.include drive.spice
.include board.spice
.include ../build/trim.spice

.param vdd=1.2 vddh=3.3 setting=0 vb=1.2 common=0

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvbias vbias 0 {vb}
xdrive byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive

vsource src 0 dc 0 ac 1
rsource src p1 50
xb1 p1 rfin ruflex_board
xb2 p2 rfout ruflex_board
rload p2 0 50

* current probes at the pins
vpinin rfin rfin_pin dc 0
vpinout rfout rfout_pin dc 0
xdut rfin_pin rfout_pin vdd vddh 0 vbias byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12
+ seg_12_0 seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0
+ seg_24_1 seg_24_2 bypass_core

* common-mode drive of both pins for the port-side capacitance (common=1), DC-blocked
vcommon cm 0 dc 0 ac 1
ccommon cm cmb 1
rcommonin cmb rfin {common > 0.5 ? 1e-3 : 1e12}
rcommonout cmb rfout {common > 0.5 ? 1e-3 : 1e12}

.options klu

.control
set wr_singlescale
set wr_vecnames

* Values kept across analyses are control variables, because every analysis starts a new
* plot and a vector made in the last one is out of reach.

* fixed VB points, then VB = k VDDH for k of 0.25, 0.30 and 0.35, then VB = VDD as today
op
let level = 0.25*v(vddh)
set level_k25 = "$&level"
let level = 0.30*v(vddh)
set level_k30 = "$&level"
let level = 0.35*v(vddh)
set level_k35 = "$&level"
let level = v(vdd)
set level_vdd = "$&level"
set levels = ( 0.75 0.85 0.95 1.05 1.15 1.25 1.35 $level_k25 $level_k30 $level_k35 $level_vdd )
set labels = ( vb750 vb850 vb950 vb1050 vb1150 vb1250 vb1350 k25 k30 k35 vdd )

foreach index 1 2 3 4 5 6 7 8 9 10 11
  set label = $labels[$index]
  set level = $levels[$index]
  alterparam vb=$level
  echo vb_v_$label = $level
  set s11_lossy = -100

  foreach step 0 6 12 18 24
    alterparam setting=$step
    alterparam common=0
    reset

    * bias check, and the bypass gates at VDDH in the 0 dB setting
    op
    let offset = vector(5)
    let offset[0] = abs(v(rfin) - v(vbias))
    let offset[1] = abs(v(rfout) - v(vbias))
    let offset[2] = abs(v(xdut.mid) - v(vbias))
    let offset[3] = abs(v(xdut.sri) - v(vbias))
    let offset[4] = abs(v(xdut.sro) - v(vbias))
    let offset_mv = 1000 * vecmax(offset)
    if offset_mv > 20
      echo bias check failed at $label, $step dB: a core node is more than 20 mV from VB
      quit
    end
    if $step = 0
      let drive_error = abs(v(xdut.gs1) - v(vddh))
      if drive_error > 0.05
        echo gate check failed at $label: S1 gate is not at VDDH
        quit
      end
    end

    * 10 MHz grid: 600 MHz is point 55, 1.2 GHz point 115
    ac lin 116 50e6 1.2e9
    let s11_db = db(2*v(p1) - 1)
    let loss = -db(2*v(p2))
    let s11_worst = vecmax(s11_db)
    let loss_600m = loss[55]
    set loss_$step = "$&loss_600m"
    if $step = 0
      let loss_top = loss[115]
      echo il_db_att0_$label = $&loss_top
      echo s11_db_att0_$label = $&s11_worst
    else
      if s11_worst > $s11_lossy
        set s11_lossy = "$&s11_worst"
      end
    end
  end
  echo s11_db_lossy_$label = $s11_lossy

  let error = abs($loss_6 - $loss_0 - 6)
  echo step_error_db_att6_$label = $&error
  let error = abs($loss_12 - $loss_0 - 12)
  echo step_error_db_att12_$label = $&error
  let error = abs($loss_18 - $loss_0 - 18)
  echo step_error_db_att18_$label = $&error
  let error = abs($loss_24 - $loss_0 - 24)
  echo step_error_db_att24_$label = $&error

  * both pins driven together in the 0 dB setting, board parts outside the probes
  alterparam setting=0
  alterparam common=1
  reset
  ac lin 116 50e6 1.2e9
  let admittance = (i(vpinin) + i(vpinout)) / v(rfin_pin)
  let capacitance = imag(admittance) / (2*pi*frequency)
  let cport_top = 1e12*real(capacitance[115])
  let gport_top = 1e3*real(admittance[115])
  let cport_low = 1e12*real(capacitance[5])
  echo cport_pf_$label = $&cport_top
  echo cport_pf_100m_$label = $&cport_low
  echo gport_ms_$label = $&gport_top
end
.endc

.end
