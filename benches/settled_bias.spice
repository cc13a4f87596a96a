* Settled-bias procedure of the compress_settled benches
* The including deck composes settings and levels and sets limit (V) and max_runs first.

.control
set wr_singlescale
set wr_vecnames
setplot const

* reading window, 40 periods on the 20 ps grid
let first = 8000
let early_last = 8999
let half = 9000
let last = 9999
let half_span = 20e-9
let probe = 1e-7

let quiet = vector(4) * 0
let start = vector(4) * 0
let dc_level = vector(4) * 0
let into_cap = vector(4) * 0
let move = vector(4) * 0
let impedance = vector(16) * 0
let return_c = vector(2) * 0
let row = 0
let column = 0
let runs = 0
let settled = 0
let worst = 0
let value = 0
let vb_level = 0
let run_end = 200e-9
let aborted = 0

* Damped secant step on the slow levels. The plain step assumes that the rectified current
* stays as it is when the levels move, which holds at small levels. At +16 dBm it falls
* steeply as the levels rise (the junctions leave forward bias), and the plain step overshot
* by volts and diverged. Each run's residual is where the levels would go less where they
* started; the secant along the last step gives the stiffness (1 where the current stays),
* and no node moves by more than max_step in one run.
let max_step = 0.25
let residual = vector(4) * 0
let last_residual = vector(4) * 0
let last_step = vector(4) * 0
let step = vector(4) * 0
let stiffness = 1

* Return capacitance from a 1 MHz AC run at 0 dB, where SRI and SRO hang on their own feeds.
alterparam setting = 0
reset
alter iprobe_sri acmag = 1
ac lin 1 1meg 1meg
let return_c[0] = imag(1 / v(xdut.sri)) / (2 * pi * 1e6)
alter iprobe_sri acmag = 0
alter iprobe_sro acmag = 1
ac lin 1 1meg 1meg
let return_c[1] = imag(1 / v(xdut.sro)) / (2 * pi * 1e6)
destroy all
setplot const
let value = 1e12 * return_c[0]
echo settle: return capacitance $&value pF at SRI
let value = 1e12 * return_c[1]
echo settle: return capacitance $&value pF at SRO

let setting_index = 0
while setting_index < length(settings)
  * ngspice keeps a one-entry vector as a scalar, which takes no index
  let value = settings
  if length(settings) > 1
    let value = settings[setting_index]
  end
  set setting_name = "$&value"
  alterparam setting = $&value
  alterparam start_rfin = 0
  alterparam start_rfout = 0
  alterparam start_sri = 0
  alterparam start_sro = 0
  reset

  * levels with no signal, and VB, which the starting levels count from
  op
  let vb_level = v(xdut.vb)
  let quiet[0] = v(rfin)
  let quiet[1] = v(rfout)
  let quiet[2] = v(xdut.sri)
  let quiet[3] = v(xdut.sro)
  let worst = vecmax(abs(quiet - vb_level))
  if worst > 20e-3
    echo settle: bias check failed at $setting_name dB, a slow node is more than 20 mV from VB
    quit
  end
  alterparam vb = $&vb_level

  * DC impedance between the slow nodes
  let column = 0
  while column < 4
    if column = 0
      alter iprobe_rfin dc = $&probe
    end
    if column = 1
      alter iprobe_rfout dc = $&probe
    end
    if column = 2
      alter iprobe_sri dc = $&probe
    end
    if column = 3
      alter iprobe_sro dc = $&probe
    end
    op
    let value = column
    let impedance[$&value] = (v(rfin) - quiet[0]) / probe
    let value = column + 4
    let impedance[$&value] = (v(rfout) - quiet[1]) / probe
    let value = column + 8
    let impedance[$&value] = (v(xdut.sri) - quiet[2]) / probe
    let value = column + 12
    let impedance[$&value] = (v(xdut.sro) - quiet[3]) / probe
    alter iprobe_rfin dc = 0
    alter iprobe_rfout dc = 0
    alter iprobe_sri dc = 0
    alter iprobe_sro dc = 0
    let column = column + 1
  end
  destroy all
  setplot const
  let value = 1e-3 * impedance[0]
  echo settle: att$setting_name RFIN sees $&value kOhm of bias network

  * start from the level below
  let start[0] = quiet[0]
  let start[1] = quiet[1]
  let start[2] = quiet[2]
  let start[3] = quiet[3]
  let level_index = 0
  while level_index < length(levels)
    let value = levels
    if length(levels) > 1
      let value = levels[level_index]
    end
    set level_name = "$&value"
    let runs = 0
    let settled = 0
    let aborted = 0
    let stiffness = 1
    while runs < max_runs
      let runs = runs + 1
      let start_mv = 1e3 * (start - quiet)
      alterparam setting = $setting_name
      alterparam level = $level_name
      let value = start[0] - vb_level
      alterparam start_rfin = $&value
      let value = start[1] - vb_level
      alterparam start_rfout = $&value
      let value = start[2] - vb_level
      alterparam start_sri = $&value
      let value = start[3] - vb_level
      alterparam start_sro = $&value
      reset
      save v(p2) v(rfin) v(rfout) v(xdut.sri) v(xdut.sro) i(l.xb1.lesl) i(l.xb2.lesl)
      tran 20p 200n 0 20p

      * An aborted transient leaves a short plot that linearize pads with zeros, which would
      * read as no movement, so it ends the level instead.
      let value = 0
      let value = time[length(time) - 1]
      if value < run_end - 1e-12
        echo settle: att$setting_name $level_name dBm run $&runs aborted at $&value s
        echo settle:   start RFIN RFOUT SRI SRO from quiet, mV: $&start_mv
        let aborted = 1
        destroy all
        setplot const
        break
      end
      linearize v(p2) v(rfin) v(rfout) v(xdut.sri) v(xdut.sro) i(l.xb1.lesl) i(l.xb2.lesl)

      * window levels and capacitor currents
      let dc_level[0] = mean(v(rfin)[$&first,$&last])
      let dc_level[1] = mean(v(rfout)[$&first,$&last])
      let dc_level[2] = mean(v(xdut.sri)[$&first,$&last])
      let dc_level[3] = mean(v(xdut.sro)[$&first,$&last])
      let into_cap[0] = -mean(i(l.xb1.lesl)[$&first,$&last])
      let into_cap[1] = -mean(i(l.xb2.lesl)[$&first,$&last])
      let into_cap[2] = return_c[0] * (mean(v(xdut.sri)[$&half,$&last]) - mean(v(xdut.sri)[$&first,$&early_last])) / half_span
      let into_cap[3] = return_c[1] * (mean(v(xdut.sro)[$&half,$&last]) - mean(v(xdut.sro)[$&first,$&early_last])) / half_span

      * Once settled, those currents flow in the bias network instead and move each level.
      let row = 0
      while row < 4
        let value = 4 * row
        let move[$&row] = impedance[$&value] * into_cap[0]
        let value = 4 * row + 1
        let move[$&row] = move[$&row] + impedance[$&value] * into_cap[1]
        let value = 4 * row + 2
        let move[$&row] = move[$&row] + impedance[$&value] * into_cap[2]
        let value = 4 * row + 3
        let move[$&row] = move[$&row] + impedance[$&value] * into_cap[3]
        let row = row + 1
      end
      let worst = vecmax(abs(move))
      let level_mv = 1e3 * (dc_level - quiet)
      let current_ua = 1e6 * into_cap
      let move_mv = 1e3 * move
      echo settle: att$setting_name $level_name dBm run $&runs
      echo settle:   start RFIN RFOUT SRI SRO from quiet, mV: $&start_mv
      echo settle:   window levels from quiet, mV: $&level_mv
      echo settle:   into the capacitors, uA: $&current_ua
      echo settle:   further movement, mV: $&move_mv

      if worst < limit
        let settled = 1
        set stem = "settled_att{$setting_name}_{$level_name}"
        wrdata {$stem}.txt v(p2) v(rfin) v(rfout) v(xdut.sri) v(xdut.sro) i(l.xb1.lesl) i(l.xb2.lesl)
        echo "setting $setting_name" > {$stem}.cfg
        echo "level_dbm $level_name" >> {$stem}.cfg
        echo "f0 1e9" >> {$stem}.cfg
        echo "rload 50" >> {$stem}.cfg
        echo "start 160e-9" >> {$stem}.cfg
        echo "stop 200e-9" >> {$stem}.cfg
        let value = 1e3 * limit
        echo limit_mv $&value >> {$stem}.cfg
        echo "runs $&runs" >> {$stem}.cfg
        let value = quiet - vb_level
        echo "vb $&vb_level" >> {$stem}.cfg
        echo quiet_from_vb $&value >> {$stem}.cfg
        echo impedance $&impedance >> {$stem}.cfg
        echo return_capacitance $&return_c >> {$stem}.cfg
      end
      destroy all
      setplot const
      if settled > 0.5
        break
      end
      * residual, stiffness from the secant of the last step, then the capped step
      let residual = dc_level + move - start
      if runs > 1.5
        let value = mean(last_step * last_step)
        if value > 0
          let stiffness = -mean((residual - last_residual) * last_step) / value
        end
        if stiffness < 1
          let stiffness = 1
        end
      end
      let step = residual / stiffness
      let value = vecmax(abs(step))
      if value > max_step
        let step = step * (max_step / value)
      end
      echo settle:   stiffness $&stiffness
      let last_residual = residual
      let last_step = step
      let start = start + step
    end

    * Each level starts from the one below, so the setting stops at the first that fails.
    if settled < 0.5
      set stem = "unsettled_att{$setting_name}_{$level_name}"
      echo "setting $setting_name" > {$stem}.cfg
      echo "level_dbm $level_name" >> {$stem}.cfg
      echo "runs $&runs" >> {$stem}.cfg
      if aborted > 0.5
        echo settle: att$setting_name $level_name dBm aborted in run $&runs
        echo "cause aborted" >> {$stem}.cfg
      else
        echo settle: att$setting_name $level_name dBm did not settle in $&max_runs runs
        echo "cause unsettled" >> {$stem}.cfg
      end
      echo start_mv $&start_mv >> {$stem}.cfg
      break
    end
    let level_index = level_index + 1
  end
  let setting_index = setting_index + 1
end
.endc
