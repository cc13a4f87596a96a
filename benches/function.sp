Ruflex whole circuit: the clocked decoder steps through every setting, 600 MHz tone

.include ../spice/ruflex.spice
.include board.spice
.include ../build/trim.spice

.param vdd=1.2 vddh=3.3
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* logic inputs: 1.2 V sources through 1 kOhm, 100 ps edges
* a change of step takes two clock edges 120 ns apart; the clock stops between changes
vclk clk_src 0 pwl(
+ 0 0 300n 0 300.1n {vdd} 320n {vdd} 320.1n 0 420n 0 420.1n {vdd} 440n {vdd} 440.1n 0
+ 620n 0 620.1n {vdd} 640n {vdd} 640.1n 0 740n 0 740.1n {vdd} 760n {vdd} 760.1n 0 940n 0
+ 940.1n {vdd} 960n {vdd} 960.1n 0 1060n 0 1060.1n {vdd} 1080n {vdd} 1080.1n 0 1260n 0
+ 1260.1n {vdd} 1280n {vdd} 1280.1n 0 1380n 0 1380.1n {vdd} 1400n {vdd} 1400.1n 0 1580n
+ 0 1580.1n {vdd} 1600n {vdd} 1600.1n 0 1700n 0 1700.1n {vdd} 1720n {vdd} 1720.1n 0)
rclk clk_src clk 1k
vrst_n rst_n_src 0 pwl(
+ 0 0 50n 0 50.1n {vdd})
rrst_n rst_n_src rst_n 1k
vstep_0 step_0_src 0 pwl(
+ 0 0 590n 0 590.1n {vdd} 910n {vdd} 910.1n 0 1230n 0 1230.1n {vdd} 1550n {vdd} 1550.1n
+ 0)
rstep_0 step_0_src step_0 1k
vstep_1 step_1_src 0 pwl(
+ 0 0 910n 0 910.1n {vdd} 1550n {vdd} 1550.1n 0)
rstep_1 step_1_src step_1 1k
vstep_2 step_2_src 0 pwl(
+ 0 {vdd} 270n {vdd} 270.1n 0 1550n 0 1550.1n {vdd})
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

* -10 dBm available at 600 MHz, ramped up over 20 ns from zero
venvelope envelope 0 pwl(0 0 20n 0.2)
renvelope envelope 0 1meg
btone src 0 v = v(envelope) * cos(3.769911184307752e9 * time)
rsource src p1 50
xb1 p1 rfin ruflex_board
xb2 p2 rfout ruflex_board
rload p2 0 50

* the decoder makes each time point cost about 30 ms, so the default reltol keeps the run
* near ten minutes; the loss is a ratio of two amplitudes taken with the same steps
.options method=gear reltol=1e-3

.control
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

* reset gives 24 dB; then 0, 6, 12, 18 and 24 dB in turn, each measured over 24 periods
* from 150 ns after its second edge
tran 100p 1900n 0 100p
let abs_out = abs(v(p2))
meas tran out_reset rms v(p2) from=230n to=270n
meas tran out0 rms v(p2) from=570n to=610n
meas tran peak0 max abs_out from=300n to=570n
meas tran out6 rms v(p2) from=890n to=930n
meas tran peak6 max abs_out from=620n to=890n
meas tran out12 rms v(p2) from=1210n to=1250n
meas tran peak12 max abs_out from=940n to=1210n
meas tran out18 rms v(p2) from=1530n to=1570n
meas tran peak18 max abs_out from=1260n to=1530n
meas tran out24 rms v(p2) from=1850n to=1890n
meas tran peak24 max abs_out from=1580n to=1850n

* loss relative to the 0 dB setting, and the least loss while each change settles
let errors = vector(5)
let errors[0] = abs(20*log10(out0/out_reset) - 24)
let errors[1] = abs(20*log10(out0/out6) - 6)
let errors[2] = abs(20*log10(out0/out12) - 12)
let errors[3] = abs(20*log10(out0/out18) - 18)
let errors[4] = abs(20*log10(out0/out24) - 24)
let step_error_db = vecmax(errors)
let loss_db_att0 = -20*log10(2*out0*sqrt(2)/0.2)
* a lossy setting counts when it lies within 1 dB of its step, the 0 dB setting when its
* own loss is within the 2.5 dB insertion-loss limit, and 24 dB only if it held after reset too
let steps_ok = (loss_db_att0 <= 2.5) + (errors[1] <= 1) + (errors[2] <= 1) + (errors[3] <= 1) + (errors[4] <= 1) * (errors[0] <= 1)
print step_error_db steps_ok loss_db_att0
let least_loss_db_to_att0 = 20*log10(out0*sqrt(2)/peak0)
let least_loss_db_to_att6 = 20*log10(out0*sqrt(2)/peak6)
let least_loss_db_to_att12 = 20*log10(out0*sqrt(2)/peak12)
let least_loss_db_to_att18 = 20*log10(out0*sqrt(2)/peak18)
let least_loss_db_to_att24 = 20*log10(out0*sqrt(2)/peak24)
print least_loss_db_to_att0 least_loss_db_to_att6 least_loss_db_to_att12 least_loss_db_to_att18 least_loss_db_to_att24
.endc

.end
