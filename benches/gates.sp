Ruflex gate networks: how each gate follows its channel, and each gate time constant

.include ../spice/ruflex_core.spice
.include drive.spice
.include board.spice
.include ../build/trim.spice

.param vdd=1.2 vddh=3.3 setting=0

vvdd vdd 0 {vdd}
vvddh vddh 0 dc {vddh} ac 0
xdrive byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive

vsource src 0 dc 0 ac 1
rsource src p1 50
xb1 p1 rfin ruflex_board
xdut rfin rfout vdd vddh 0 byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0
+ seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1
+ seg_24_2 ruflex_core
xb2 p2 rfout ruflex_board
rload p2 0 50

* The following ratio is v(gate) over the mean of the switch's two channel nodes, from the
* RF source at 50 MHz and 1 GHz. The time constant is the first moment of the response of
* an on gate to its shifter's supply (VDDH), read from the phase at 100 kHz, so it counts the
* shifter's output resistance, the gate resistor with its own capacitance and the gate.
.control
* cases 106 to 124 are the lossy settings with every trim segment on
foreach case 0 6 12 18 24 106 112 118 124
  let every = ($case gt 100)
  let s = $case - 100*every
  set step = "$&s"
  alterparam setting=$step
  if every
    alterparam trim$step=7
  end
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
  if offset_mv gt 20
    echo bias check failed in case $case: a core node is more than 20 mV from VB
    quit
  end

  * following ratios, RF drive
  alter vsource acmag=1
  alter vvddh acmag=0
  ac lin 20 50e6 1e9
  if $case = 0 or $case = 24
    set state = on
    if $case = 24
      set state = off
    end
    let follow = mag(v(xdut.gs1)/((v(rfin) + v(xdut.mid))/2))
    let f1 = follow[0]
    let f2 = follow[19]
    echo follow_gs1_{$state}_50mhz = $&f1
    echo follow_gs1_{$state}_1ghz = $&f2
    let follow = mag(v(xdut.gs3)/((v(xdut.mid) + v(rfout))/2))
    let f1 = follow[0]
    let f2 = follow[19]
    echo follow_gs3_{$state}_50mhz = $&f1
    echo follow_gs3_{$state}_1ghz = $&f2
    set state = off
    if $case = 24
      set state = on
    end
    let follow = mag(v(xdut.gs2)/((v(xdut.mid) + v(xdut.sri))/2))
    let f1 = follow[0]
    let f2 = follow[19]
    echo follow_gs2_{$state}_50mhz = $&f1
    echo follow_gs2_{$state}_1ghz = $&f2
  end

  * Branch gates are on in their own setting (segments with every trim bit set) and off
  * in 24 dB (branches 6, 12, 18) or 18 dB (branch 24), where their off arms swing most.
  foreach n 6 12 18 24
    let is_on = ($step eq $n)
    let is_off = ($case eq 24 and $n lt 24) or ($case eq 18 and $n eq 24)
    if is_on or is_off
      set state = on
      if is_off
        set state = off
      end
      let mid_ser = (v(xdut.xbranches.s{$n}a) + v(xdut.xbranches.s{$n}b))/2
      if not every
        let follow = mag(v(xdut.gser{$n})/mid_ser)
        let f1 = follow[0]
        let f2 = follow[19]
        echo follow_gser{$n}_{$state}_50mhz = $&f1
        echo follow_gser{$n}_{$state}_1ghz = $&f2
        let follow = mag(v(xdut.gshi{$n})/((v(xdut.xbranches.h{$n}i) + v(xdut.sri))/2))
        let f1 = follow[0]
        let f2 = follow[19]
        echo follow_gshi{$n}_{$state}_50mhz = $&f1
        echo follow_gshi{$n}_{$state}_1ghz = $&f2
        let follow = mag(v(xdut.gsho{$n})/((v(xdut.xbranches.h{$n}o) + v(xdut.sro))/2))
        let f1 = follow[0]
        let f2 = follow[19]
        echo follow_gsho{$n}_{$state}_50mhz = $&f1
        echo follow_gsho{$n}_{$state}_1ghz = $&f2
      end
      if every or is_off
        foreach k 0 1 2
          let follow = mag(v(xdut.gseg{$n}_{$k})/mid_ser)
          let f1 = follow[0]
          let f2 = follow[19]
          echo follow_gseg{$n}_{$k}_{$state}_50mhz = $&f1
          echo follow_gseg{$n}_{$k}_{$state}_1ghz = $&f2
        end
      end
    end
  end

  * time constants of the on gates, VDDH drive
  alter vsource acmag=0
  alter vvddh acmag=1
  ac lin 1 100e3 100e3
  let omega = 2*pi*100e3
  if $case = 0
    let h = v(xdut.gs1)/v(vddh)
    let tau = -1e9*imag(h)/(omega*real(h))
    echo tau_ns_gs1 = $&tau
    let h = v(xdut.gs3)/v(vddh)
    let tau = -1e9*imag(h)/(omega*real(h))
    echo tau_ns_gs3 = $&tau
  end
  if $case = 24
    let h = v(xdut.gs2)/v(vddh)
    let tau = -1e9*imag(h)/(omega*real(h))
    echo tau_ns_gs2 = $&tau
  end
  if $step gt 0 and not every
    let h = v(xdut.gser{$step})/v(vddh)
    let tau = -1e9*imag(h)/(omega*real(h))
    echo tau_ns_gser{$step} = $&tau
    let h = v(xdut.gshi{$step})/v(vddh)
    let tau = -1e9*imag(h)/(omega*real(h))
    echo tau_ns_gshi{$step} = $&tau
    let h = v(xdut.gsho{$step})/v(vddh)
    let tau = -1e9*imag(h)/(omega*real(h))
    echo tau_ns_gsho{$step} = $&tau
  end
  if every
    foreach k 0 1 2
      let h = v(xdut.gseg{$step}_{$k})/v(vddh)
      let tau = -1e9*imag(h)/(omega*real(h))
      echo tau_ns_gseg{$step}_{$k} = $&tau
    end
  end
end
.endc

.end
