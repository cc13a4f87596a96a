Ruflex decoder on transistors: reset and a step sequence into its level shifters

.param vdd=1.2 vddh=3.3
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* Each clocked input comes from a kit buffer fed through 1 kOhm, so its edge and source
* impedance follow the corner. Reset is released at 20 ns. Five changes follow, to 18, 6,
* 0, 12 and 24 dB, each on two edges `spacing` apart with the clock stopped between
* changes, and each STEP code is set up 15 ns before the first edge of its change.
* The edges of a change lie 240 ns apart, the least that the README allows, and each
* window gives the cascoded shifters at least that long before it is judged.
.param first=250n spacing=240n period=500n release=20n
.param c0={first} c1={first + period} c2={first + 2*period} c3={first + 3*period} c4={first + 4*period}
.param finish={first + 5*period}
.csparam first={first}
.csparam spacing={spacing}
.csparam period={period}
.csparam release={release}
.csparam finish={finish}
.csparam rail={vdd}
.csparam rail_high={vddh}

vclk clk_src 0 pwl(
+ 0 0 {c0} 0 {c0+0.1n} {vdd} {c0+10n} {vdd} {c0+10.1n} 0
+ {c0+spacing} 0 {c0+spacing+0.1n} {vdd} {c0+spacing+10n} {vdd} {c0+spacing+10.1n} 0
+ {c1} 0 {c1+0.1n} {vdd} {c1+10n} {vdd} {c1+10.1n} 0
+ {c1+spacing} 0 {c1+spacing+0.1n} {vdd} {c1+spacing+10n} {vdd} {c1+spacing+10.1n} 0
+ {c2} 0 {c2+0.1n} {vdd} {c2+10n} {vdd} {c2+10.1n} 0
+ {c2+spacing} 0 {c2+spacing+0.1n} {vdd} {c2+spacing+10n} {vdd} {c2+spacing+10.1n} 0
+ {c3} 0 {c3+0.1n} {vdd} {c3+10n} {vdd} {c3+10.1n} 0
+ {c3+spacing} 0 {c3+spacing+0.1n} {vdd} {c3+spacing+10n} {vdd} {c3+spacing+10.1n} 0
+ {c4} 0 {c4+0.1n} {vdd} {c4+10n} {vdd} {c4+10.1n} 0
+ {c4+spacing} 0 {c4+spacing+0.1n} {vdd} {c4+spacing+10n} {vdd} {c4+spacing+10.1n} 0)
rclk clk_src clk_in 1k
xclk clk clk_in vdd 0 sg13g2_buf_1

vrst_n rst_n_src 0 pwl(0 0 {release} 0 {release+0.1n} {vdd})
rrst_n rst_n_src rst_n_in 1k
xrst_n rst_n rst_n_in vdd 0 sg13g2_buf_1

* STEP codes 3, 1, 0, 2 and 4 after the reset code 4
vstep_0 step_0_src 0 pwl(
+ 0 0 {c0-15n} 0 {c0-14.9n} {vdd} {c2-15n} {vdd} {c2-14.9n} 0)
rstep_0 step_0_src step_0_in 1k
xstep_0 step_0 step_0_in vdd 0 sg13g2_buf_1
vstep_1 step_1_src 0 pwl(
+ 0 0 {c0-15n} 0 {c0-14.9n} {vdd} {c1-15n} {vdd} {c1-14.9n} 0
+ {c3-15n} 0 {c3-14.9n} {vdd} {c4-15n} {vdd} {c4-14.9n} 0)
rstep_1 step_1_src step_1_in 1k
xstep_1 step_1 step_1_in vdd 0 sg13g2_buf_1
vstep_2 step_2_src 0 pwl(
+ 0 {vdd} {c0-15n} {vdd} {c0-14.9n} 0 {c4-15n} 0 {c4-14.9n} {vdd})
rstep_2 step_2_src step_2_in 1k
xstep_2 step_2 step_2_in vdd 0 sg13g2_buf_1

* every trim input at code 7, so that each segment output switches with its branch
rtrim vdd trim 1k

xdecoder clk rst_n step_0 step_1 step_2 trim trim trim trim trim trim trim trim trim
+ trim trim trim byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1
+ seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2
+ vdd 0 ruflex_decoder

* level shifters, as in ruflex_core
* The route from the decoder to its shifters is not drawn; 50 fF on each output stands
* for a track across the width of the branch array.
.subckt drive_load IN OUT VDD VDDH VSS VCN VCP
cwire IN VSS 50f
xshifter IN OUT OUTB VDD VDDH VSS VCN VCP ruflex_shifter
.ends drive_load
xvref vddh 0 vcn vcp vb ruflex_vref
xload_byp byp d_byp vdd vddh 0 vcn vcp drive_load
xload_sh_6 sh_6 d_sh_6 vdd vddh 0 vcn vcp drive_load
xload_ser_6 ser_6 d_ser_6 vdd vddh 0 vcn vcp drive_load
xload_seg_6_0 seg_6_0 d_seg_6_0 vdd vddh 0 vcn vcp drive_load
xload_seg_6_1 seg_6_1 d_seg_6_1 vdd vddh 0 vcn vcp drive_load
xload_seg_6_2 seg_6_2 d_seg_6_2 vdd vddh 0 vcn vcp drive_load
xload_sh_12 sh_12 d_sh_12 vdd vddh 0 vcn vcp drive_load
xload_ser_12 ser_12 d_ser_12 vdd vddh 0 vcn vcp drive_load
xload_seg_12_0 seg_12_0 d_seg_12_0 vdd vddh 0 vcn vcp drive_load
xload_seg_12_1 seg_12_1 d_seg_12_1 vdd vddh 0 vcn vcp drive_load
xload_seg_12_2 seg_12_2 d_seg_12_2 vdd vddh 0 vcn vcp drive_load
xload_sh_18 sh_18 d_sh_18 vdd vddh 0 vcn vcp drive_load
xload_ser_18 ser_18 d_ser_18 vdd vddh 0 vcn vcp drive_load
xload_seg_18_0 seg_18_0 d_seg_18_0 vdd vddh 0 vcn vcp drive_load
xload_seg_18_1 seg_18_1 d_seg_18_1 vdd vddh 0 vcn vcp drive_load
xload_seg_18_2 seg_18_2 d_seg_18_2 vdd vddh 0 vcn vcp drive_load
xload_sh_24 sh_24 d_sh_24 vdd vddh 0 vcn vcp drive_load
xload_ser_24 ser_24 d_ser_24 vdd vddh 0 vcn vcp drive_load
xload_seg_24_0 seg_24_0 d_seg_24_0 vdd vddh 0 vcn vcp drive_load
xload_seg_24_1 seg_24_1 d_seg_24_1 vdd vddh 0 vcn vcp drive_load
xload_seg_24_2 seg_24_2 d_seg_24_2 vdd vddh 0 vcn vcp drive_load

* 2000 operating-point iterations, which the cascoded shifters need, and a 1 GOhm node
* shunt: with 1 TOhm to 10 GOhm the operating point at fs and 125 C did not converge
.options klu method=gear reltol=1e-4 rshunt=1e9 itl1=2000

.control
save clk byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2
+ d_byp d_sh_6 d_ser_6 d_seg_6_0 d_seg_6_1 d_seg_6_2 d_sh_12 d_ser_12 d_seg_12_0 d_seg_12_1
+ d_seg_12_2 d_sh_18 d_ser_18 d_seg_18_0 d_seg_18_1 d_seg_18_2 d_sh_24 d_ser_24 d_seg_24_0
+ d_seg_24_1 d_seg_24_2
tran 50p $&finish 0 100p

* A transient that stops short, or never starts because its operating point failed, leaves
* no waveform to judge; the checks below would then find no sample outside its band, so the
* run counts every window as failed instead.
let ran = 0
let ran = vecmax(time) ge (0.999*finish)

* Windows
* Window 0 runs from reset release to the first edge, then one window follows each of the
* ten edges. Settings are numbered 0 to 4 for 0, 6, 12, 18 and 24 dB.
compose sequence values 4 3 1 0 2 4
let edge = vector(10)
let change = 0
while change < 5
  let edge[2*change] = first + change*period
  let edge[2*change + 1] = first + change*period + spacing
  let change = change + 1
end
let window_start = vector(11)
let window_end = vector(11)
let window_start[0] = release + 5e-9
let window_end[0] = edge[0]
let window = 1
while window < 11
  let window_start[window] = edge[window - 1]
  let window_end[window] = finish
  if window < 10
    let window_end[window] = edge[window]
  end
  let window = window + 1
end

* Clock edges at the decoder pin
let clk_high = v(clk) gt (rail/2)
let crossing = vector(10)
let window = 0
while window < 10
  let candidate = clk_high * (time ge (edge[window] - 1e-9))
  let crossing[window] = vecmin(candidate*time + (1 - candidate))
  let window = window + 1
end

* Output kinds: 0 series or bypass, 1 shunt, 2 segment, with the setting and segment bit
compose kind values 0 1 0 2 2 2 1 0 2 2 2 1 0 2 2 2 1 0 2 2 2
compose branch values 0 1 1 1 1 1 2 2 2 2 2 3 3 3 3 3 4 4 4 4 4
compose segment_bit values 0 0 0 0 1 2 0 0 0 1 2 0 0 0 1 2 0 0 0 1 2

* Levels and settling of every output in every window
* An output has reached its level when it stays within 10 % of its rail over the last
* 10 ns of the window, and the shifter it drives must do the same against VDDH. Its
* settling time runs from the clock edge at the pin to its last sample outside the band.
let window_bad = 0*vector(11)
let window_settle = 0*vector(11)
let output = 0
foreach name byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2
  let wave = v($name)
  let shifted = v(d_$name)
  let window = 0
  while window < 11
    if window eq 0
      let wanted = (branch[output] eq 4) * (((kind[output] lt 2) + (segment_bit[output] eq 2)) gt 0)
    else
      let change = floor((window - 1)/2)
      let to = sequence[change + 1]
      let wanted = branch[output] eq to
      if window - 2*change eq 1
        let from = sequence[change]
        let wanted = (kind[output] eq 1) * (((branch[output] eq from) + (branch[output] eq to)) gt 0)
      end
    end
    if wanted > 0.5
      let outside = wave lt (0.9*rail)
      let shifted_outside = shifted lt (0.9*rail_high)
    else
      let outside = wave gt (0.1*rail)
      let shifted_outside = shifted gt (0.1*rail_high)
    end
    let tail = (time ge (window_end[window] - 10e-9)) * (time lt window_end[window])
    let bad = vecmax(tail*outside) + vecmax(tail*shifted_outside)
    let window_bad[window] = window_bad[window] + bad
    if window > 0
      let inside_window = (time ge window_start[window]) * (time lt window_end[window])
      let last_outside = vecmax(inside_window*outside*time)
      let settle = last_outside - crossing[window - 1]
      if settle > window_settle[window]
        let window_settle[window] = settle
      end
    end
    let window = window + 1
  end
  let output = output + 1
end

if ran < 0.5
  echo transient stopped before the last window: every setting counts as failed
  let window_bad = 0*vector(11) + 1
end

* Results for each setting, from the two windows of the change that ends in it
let reset_levels_ok = window_bad[0] eq 0
print reset_levels_ok
let settings_ok = 0
let decoder_settle_ns = 0
let change = 0
while change < 5
  let setting = sequence[change + 1]
  let step = 6*setting
  let first_window = 2*change + 1
  let levels_ok = (window_bad[first_window] + window_bad[first_window + 1]) eq 0
  let settle_ns = 1e9*vecmax(window_settle[first_window,first_window + 1])
  echo levels_ok_att$&step = $&levels_ok
  echo settle_ns_att$&step = $&settle_ns
  let settings_ok = settings_ok + levels_ok
  if settle_ns > decoder_settle_ns
    let decoder_settle_ns = settle_ns
  end
  let change = change + 1
end
print settings_ok decoder_settle_ns
.endc

.end
