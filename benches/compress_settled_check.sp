Ruflex settled bias at +16 dBm held for microseconds by literal runs, 0 or 24 dB

.include ../spice/ruflex_core.spice
.include drive.spice
.include board.spice
.include ../build/trim.spice

.param vdd=1.2 vddh=3.3 setting=0 level=-4
* starting levels of the slow nodes from VB, which the control section reads from the operating point
.param vb=0 start_rfin=0 start_rfout=0 start_sri=0 start_sro=0
.func amp(level) {2*sqrt(0.1*pow(10, level/10))}

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
xdrive byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive

* the tone ramps up over ten whole periods, so the coupling capacitors take no step
venvelope envelope 0 pwl(0 0 10n {amp(level)})
renvelope envelope 0 1meg
btone src 0 v = v(envelope) * cos(6.283185307179586e9 * time)
rsource src p1 50
xb1 p1 rfin ruflex_board
xdut rfin rfout vdd vddh 0 byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0
+ seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1
+ seg_24_2 ruflex_core
xb2 p2 rfout ruflex_board
rload p2 0 50

* Probe currents into the four slow nodes. They stay at zero except in the operating
* points and the AC run that find the bias network's impedance.
iprobe_rfin 0 rfin dc 0
iprobe_rfout 0 rfout dc 0
iprobe_sri 0 xdut.sri dc 0 ac 0
iprobe_sro 0 xdut.sro dc 0 ac 0

* Each run starts with the large capacitors charged to the levels that the previous run
* predicts. The initial conditions hold only in the operating point.
.ic v(rfin)={vb+start_rfin} v(rfout)={vb+start_rfout} v(xdut.sri)={vb+start_sri} v(xdut.sro)={vb+start_sro}

* the setting under test, read back as a node voltage
vsetting setting_node 0 {setting}

.options klu method=gear reltol=1e-6 trtol=1e7 rshunt=1e12

.control
setplot const
let settings = 0
compose levels values -4 16
let limit = 0.5e-3
let max_runs = 12
op
let settings = v(setting_node)
destroy all
setplot const
.endc
.include settled_bias.spice

* Literal runs at +16 dBm, 2 us from the settled levels and at 0 dB also 1 us from the
* levels with no signal. Each prints its levels over 40 periods every 250 ns, and its
* record carries a first window at 160 to 200 ns.
.control
setplot const
if settled < 0.5
  echo literal: att$setting_name 16 dBm did not settle, so no literal run starts from it
  quit
end
let literal_start = vector(4) * 0
let literal_runs = 1
if settings < 0.5
  let literal_runs = 2
end
let literal_run = 0
while literal_run < literal_runs
  if literal_run < 0.5
    set origin = "settled"
    let literal_start[0] = start[0]
    let literal_start[1] = start[1]
    let literal_start[2] = start[2]
    let literal_start[3] = start[3]
    let literal_end = 2e-6
  else
    set origin = "quiet"
    let literal_start[0] = quiet[0]
    let literal_start[1] = quiet[1]
    let literal_start[2] = quiet[2]
    let literal_start[3] = quiet[3]
    let literal_end = 1e-6
  end
  alterparam setting = $setting_name
  alterparam level = 16
  let value = literal_start[0] - vb_level
  alterparam start_rfin = $&value
  let value = literal_start[1] - vb_level
  alterparam start_rfout = $&value
  let value = literal_start[2] - vb_level
  alterparam start_sri = $&value
  let value = literal_start[3] - vb_level
  alterparam start_sro = $&value
  reset
  save v(p2) v(rfin) v(rfout) v(xdut.sri) v(xdut.sro) i(l.xb1.lesl) i(l.xb2.lesl)
  tran 20p $&literal_end 0 20p

  * an aborted transient is marked for the post and ends the deck
  let value = 0
  let value = time[length(time) - 1]
  if value < literal_end - 1e-12
    echo literal: att$setting_name from $origin aborted at $&value s
    set stem = "unsettled_literal_att{$setting_name}_16_{$origin}"
    echo "setting $setting_name" > {$stem}.cfg
    echo "level_dbm 16" >> {$stem}.cfg
    echo "runs 1" >> {$stem}.cfg
    echo "cause aborted" >> {$stem}.cfg
    let value = 1e3 * (literal_start - quiet)
    echo start_mv $&value >> {$stem}.cfg
    quit
  end
  linearize v(p2) v(rfin) v(rfout) v(xdut.sri) v(xdut.sro) i(l.xb1.lesl) i(l.xb2.lesl)
  let mark = 1
  while mark * 250e-9 < literal_end + 1e-12
    let window_end = 12500 * mark - 1
    let window_start = window_end - 1999
    let level_mv = vector(4) * 0
    let level_mv[0] = 1e3 * (mean(v(rfin)[$&window_start,$&window_end]) - quiet[0])
    let level_mv[1] = 1e3 * (mean(v(rfout)[$&window_start,$&window_end]) - quiet[1])
    let level_mv[2] = 1e3 * (mean(v(xdut.sri)[$&window_start,$&window_end]) - quiet[2])
    let level_mv[3] = 1e3 * (mean(v(xdut.sro)[$&window_start,$&window_end]) - quiet[3])
    let value = 250 * mark
    echo literal: att$setting_name from $origin, levels from quiet up to $&value ns, mV: $&level_mv
    let mark = mark + 1
  end
  set stem = "literal_att{$setting_name}_16_{$origin}"
  wrdata {$stem}.txt v(p2) v(rfin) v(rfout) v(xdut.sri) v(xdut.sro) i(l.xb1.lesl) i(l.xb2.lesl)
  echo "setting $setting_name" > {$stem}.cfg
  echo "level_dbm 16" >> {$stem}.cfg
  echo "origin $origin" >> {$stem}.cfg
  echo "f0 1e9" >> {$stem}.cfg
  echo "rload 50" >> {$stem}.cfg
  echo "early_start 160e-9" >> {$stem}.cfg
  echo "early_stop 200e-9" >> {$stem}.cfg
  let value = literal_end - 40e-9
  echo start $&value >> {$stem}.cfg
  echo stop $&literal_end >> {$stem}.cfg
  let value = 1e3 * limit
  echo limit_mv $&value >> {$stem}.cfg
  echo "runs 1" >> {$stem}.cfg
  echo "board_capacitance 1e-9" >> {$stem}.cfg
  echo "vb $&vb_level" >> {$stem}.cfg
  let value = quiet - vb_level
  echo quiet_from_vb $&value >> {$stem}.cfg
  echo impedance $&impedance >> {$stem}.cfg
  echo return_capacitance $&return_c >> {$stem}.cfg
  destroy all
  setplot const
  let literal_run = literal_run + 1
end
.endc

.end
