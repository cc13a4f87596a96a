Ruflex whole circuit: the clocked decoder steps through every setting, 200 MHz tone

.include ../spice/ruflex.spice
.include board.spice
.include ../build/trim.spice

.param vdd=1.2 vddh=3.3
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* logic inputs: 1.2 V sources through 1 kOhm, 100 ps edges
* Five changes from reset (24 dB): 18, 6, 0, 12 and 24 dB, three of them falling. A change
* takes two edges `spacing` apart, and the clock stops between changes. The new setting
* settles for another `spacing` and is measured over the 40 ns before the next change.
* 240 ns is four time constants of the slowest gate network at sf_cold (58 ns).
.param spacing=240n first=300n
.param period={2*spacing + 60n}
.param c0={first} c1={first + period} c2={first + 2*period} c3={first + 3*period} c4={first + 4*period}
.param finish={first + 5*period}
.csparam first={first}
.csparam period={period}
.csparam finish={finish}
vclk clk_src 0 pwl(
+ 0 0 {c0} 0 {c0+0.1n} {vdd} {c0+20n} {vdd} {c0+20.1n} 0
+ {c0+spacing} 0 {c0+spacing+0.1n} {vdd} {c0+spacing+20n} {vdd} {c0+spacing+20.1n} 0
+ {c1} 0 {c1+0.1n} {vdd} {c1+20n} {vdd} {c1+20.1n} 0
+ {c1+spacing} 0 {c1+spacing+0.1n} {vdd} {c1+spacing+20n} {vdd} {c1+spacing+20.1n} 0
+ {c2} 0 {c2+0.1n} {vdd} {c2+20n} {vdd} {c2+20.1n} 0
+ {c2+spacing} 0 {c2+spacing+0.1n} {vdd} {c2+spacing+20n} {vdd} {c2+spacing+20.1n} 0
+ {c3} 0 {c3+0.1n} {vdd} {c3+20n} {vdd} {c3+20.1n} 0
+ {c3+spacing} 0 {c3+spacing+0.1n} {vdd} {c3+spacing+20n} {vdd} {c3+spacing+20.1n} 0
+ {c4} 0 {c4+0.1n} {vdd} {c4+20n} {vdd} {c4+20.1n} 0
+ {c4+spacing} 0 {c4+spacing+0.1n} {vdd} {c4+spacing+20n} {vdd} {c4+spacing+20.1n} 0)
rclk clk_src clk 1k
vrst_n rst_n_src 0 pwl(
+ 0 0 50n 0 50.1n {vdd})
rrst_n rst_n_src rst_n 1k

* STEP codes 4, 3, 1, 0, 2, 4, each set up 30 ns before the first edge of its change
vstep_0 step_0_src 0 pwl(
+ 0 0 {c0-30n} 0 {c0-29.9n} {vdd} {c2-30n} {vdd} {c2-29.9n} 0)
rstep_0 step_0_src step_0 1k
vstep_1 step_1_src 0 pwl(
+ 0 0 {c0-30n} 0 {c0-29.9n} {vdd} {c1-30n} {vdd} {c1-29.9n} 0
+ {c3-30n} 0 {c3-29.9n} {vdd} {c4-30n} {vdd} {c4-29.9n} 0)
rstep_1 step_1_src step_1 1k
vstep_2 step_2_src 0 pwl(
+ 0 {vdd} {c0-30n} {vdd} {c0-29.9n} 0 {c4-30n} 0 {c4-29.9n} {vdd})
rstep_2 step_2_src step_2 1k
vtrim6_0 trim6_0_src 0 {vdd*(floor(trim6/1) - 2*floor(trim6/2))}
rtrim6_0 trim6_0_src trim6_0 1k
vtrim6_1 trim6_1_src 0 {vdd*(floor(trim6/2) - 2*floor(trim6/4))}
rtrim6_1 trim6_1_src trim6_1 1k
vtrim6_2 trim6_2_src 0 {vdd*(floor(trim6/4) - 2*floor(trim6/8))}
rtrim6_2 trim6_2_src trim6_2 1k
vtrim12_0 trim12_0_src 0 {vdd*(floor(trim12/1) - 2*floor(trim12/2))}
rtrim12_0 trim12_0_src trim12_0 1k
vtrim12_1 trim12_1_src 0 {vdd*(floor(trim12/2) - 2*floor(trim12/4))}
rtrim12_1 trim12_1_src trim12_1 1k
vtrim12_2 trim12_2_src 0 {vdd*(floor(trim12/4) - 2*floor(trim12/8))}
rtrim12_2 trim12_2_src trim12_2 1k
vtrim18_0 trim18_0_src 0 {vdd*(floor(trim18/1) - 2*floor(trim18/2))}
rtrim18_0 trim18_0_src trim18_0 1k
vtrim18_1 trim18_1_src 0 {vdd*(floor(trim18/2) - 2*floor(trim18/4))}
rtrim18_1 trim18_1_src trim18_1 1k
vtrim18_2 trim18_2_src 0 {vdd*(floor(trim18/4) - 2*floor(trim18/8))}
rtrim18_2 trim18_2_src trim18_2 1k
vtrim24_0 trim24_0_src 0 {vdd*(floor(trim24/1) - 2*floor(trim24/2))}
rtrim24_0 trim24_0_src trim24_0 1k
vtrim24_1 trim24_1_src 0 {vdd*(floor(trim24/2) - 2*floor(trim24/4))}
rtrim24_1 trim24_1_src trim24_1 1k
vtrim24_2 trim24_2_src 0 {vdd*(floor(trim24/4) - 2*floor(trim24/8))}
rtrim24_2 trim24_2_src trim24_2 1k

xdut rfin rfout vdd vddh 0 clk rst_n step_0 step_1 step_2
+ trim6_0 trim6_1 trim6_2 trim12_0 trim12_1 trim12_2 trim18_0 trim18_1 trim18_2
+ trim24_0 trim24_1 trim24_2 ruflex

* -10 dBm available at 200 MHz, ramped up over 20 ns from zero. The decoder and the level
* shifters on transistors set the cost of every time point, so the tone is a third of the
* 600 MHz of the step rows, for a third of the points.
venvelope envelope 0 pwl(0 0 20n 0.2)
renvelope envelope 0 1meg
btone src 0 v = v(envelope) * cos(1.2566370614359172e9 * time)
rsource src p1 50
xb1 p1 rfin ruflex_board
xb2 p2 rfout ruflex_board
rload p2 0 50

* the decoder makes each time point cost about 20 ms, so we keep the default reltol; the
* loss is a ratio of two amplitudes taken with the same steps. Sparse, not KLU: with the
* cascoded shifters KLU found no operating point at sf_cold, and Sparse runs as fast here.
.options method=gear reltol=1e-3 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames

* terminals of every hv device, for ruflex.stress --gate
set hvnodes = ( rfin rfout vddh xdut.xcore.vb xdut.xcore.vcn xdut.xcore.vcp xdut.xcore.mid xdut.xcore.sri xdut.xcore.sro xdut.xcore.gs1 xdut.xcore.gs2 xdut.xcore.gs3 )
set hvnodes = ( $hvnodes xdut.xcore.xvref.vg xdut.xcore.xvref.vr xdut.byp xdut.xcore.dbyp xdut.xcore.dbypb xdut.xcore.xshift_byp.inb )
set hvnodes = ( $hvnodes xdut.xcore.xshift_byp.p1 xdut.xcore.xshift_byp.p2 xdut.xcore.xshift_byp.n1 xdut.xcore.xshift_byp.n2 )
foreach n 6 12 18 24
  set hvnodes = ( $hvnodes xdut.xcore.xbranches.s{$n}a xdut.xcore.xbranches.s{$n}b xdut.xcore.xbranches.h{$n}i xdut.xcore.xbranches.h{$n}o )
  set hvnodes = ( $hvnodes xdut.xcore.gser$n xdut.xcore.gseg{$n}_0 xdut.xcore.gseg{$n}_1 xdut.xcore.gseg{$n}_2 xdut.xcore.gshi$n xdut.xcore.gsho$n )
  set hvnodes = ( $hvnodes xdut.sh_$n xdut.ser_$n xdut.seg_{$n}_0 xdut.seg_{$n}_1 xdut.seg_{$n}_2 xdut.xcore.dsh$n xdut.xcore.dsh{$n}_b xdut.xcore.dser$n xdut.xcore.dser{$n}_b )
  foreach bit 0 1 2
    set hvnodes = ( $hvnodes xdut.xcore.dseg{$n}_$bit xdut.xcore.dseg{$n}_{$bit}_b )
  end
  foreach kind sh ser
    set hvnodes = ( $hvnodes xdut.xcore.xshift_{$kind}{$n}.inb xdut.xcore.xshift_{$kind}{$n}.p1 xdut.xcore.xshift_{$kind}{$n}.p2 )
    set hvnodes = ( $hvnodes xdut.xcore.xshift_{$kind}{$n}.n1 xdut.xcore.xshift_{$kind}{$n}.n2 )
  end
  foreach bit 0 1 2
    set hvnodes = ( $hvnodes xdut.xcore.xshift_seg{$n}{$bit}.inb xdut.xcore.xshift_seg{$n}{$bit}.p1 xdut.xcore.xshift_seg{$n}{$bit}.p2 )
    set hvnodes = ( $hvnodes xdut.xcore.xshift_seg{$n}{$bit}.n1 xdut.xcore.xshift_seg{$n}{$bit}.n2 )
  end
end
save p2 $hvnodes

* bias check
op
let offset = vector(5)
let offset[0] = abs(v(rfin) - v(xdut.xcore.vb))
let offset[1] = abs(v(rfout) - v(xdut.xcore.vb))
let offset[2] = abs(v(xdut.xcore.mid) - v(xdut.xcore.vb))
let offset[3] = abs(v(xdut.xcore.sri) - v(xdut.xcore.vb))
let offset[4] = abs(v(xdut.xcore.sro) - v(xdut.xcore.vb))
let offset_mv = 1000 * vecmax(offset)
echo bias_offset_mv = $&offset_mv
if offset_mv > 20
  echo bias check failed: a core node is more than 20 mV from VB
  quit
end

* 16 points a period, so four periods are 64 points of the linearized record
tran 312.5p $&finish 0 312.5p

* every change of step, for the gate-voltage row
wrdata hvgate_steps.txt $hvnodes
echo "circuit whole" > hvgate_steps.cfg
echo "start 0" >> hvgate_steps.cfg
echo "stop $&finish" >> hvgate_steps.cfg
echo "label changes from 24 dB at reset through 18, 6, 0, 12 and 24 dB" >> hvgate_steps.cfg

linearize v(p2)

* amplitude of the 200 MHz tone over each run of four periods, by I/Q demodulation,
* which ignores the slow glitches that the gate edges couple in
let wt = 1.2566370614359172e9 * time
let in_phase = v(p2) * cos(wt)
let quadrature = v(p2) * sin(wt)
let windows = floor(length(time) / 64)
let amplitude = vector(windows)
let index = 0
while index < windows
  let low = 64 * index
  let high = low + 63
  let amplitude[index] = 2 * sqrt(mean(in_phase[low,high])^2 + mean(quadrature[low,high])^2)
  let index = index + 1
end
let window_time = 64 * 312.5e-12

* settled amplitude of each setting from the two windows that end 10 ns before the next
* change (reset, 18, 6, 0, 12 and 24 dB); least loss of each change from its loudest window
let settled = vector(6)
let loudest = vector(5)
let setting = 0
while setting < 6
  let stop = floor((first + setting * period - 10e-9) / window_time) - 1
  let start = stop - 1
  let settled[setting] = mean(amplitude[start,stop])
  if setting > 0
    let change_start = floor((first + (setting - 1) * period) / window_time)
    let loudest[setting - 1] = vecmax(amplitude[change_start,stop])
  end
  let setting = setting + 1
end

* loss relative to the 0 dB setting
let relative_loss = 20*log10(settled[3] / settled)
let nominal = vector(6)
let nominal[0] = 24
let nominal[1] = 18
let nominal[2] = 6
let nominal[3] = 0
let nominal[4] = 12
let nominal[5] = 24
let errors = abs(relative_loss - nominal)
let errors[3] = 0
let step_error_db = vecmax(errors)
let loss_db_att0 = -20*log10(2*settled[3]/0.2)

* a lossy setting counts when it lies within 1 dB of its step, the 0 dB setting when its
* own loss is within the 2.5 dB insertion-loss limit, and 24 dB only if it held after reset too
let steps_ok = (loss_db_att0 <= 2.5) + (errors[1] <= 1) + (errors[2] <= 1) + (errors[4] <= 1) + (errors[5] <= 1) * (errors[0] <= 1)
print step_error_db steps_ok loss_db_att0

* during each change the loss stays within 1 dB of the lower end setting's loss or above
let margins = vector(5)
let change = 0
while change < 5
  let least_loss = 20*log10(settled[3] / loudest[change])
  let lower_end = vecmin(relative_loss[change,change + 1])
  let margins[change] = least_loss - lower_end
  let change = change + 1
end
let margin_db_24_to_18 = margins[0]
let margin_db_18_to_6 = margins[1]
let margin_db_6_to_0 = margins[2]
let margin_db_0_to_12 = margins[3]
let margin_db_12_to_24 = margins[4]
let sequence_margin_db = vecmin(margins)
print margin_db_24_to_18 margin_db_18_to_6 margin_db_6_to_0 margin_db_0_to_12 margin_db_12_to_24
print sequence_margin_db
.endc

.end
