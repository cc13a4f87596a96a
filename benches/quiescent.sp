Ruflex quiescent current with the clock stopped, every setting held, no RF

.include ../spice/ruflex.spice
.include board.spice
.include ../build/trim.spice

.param vdd=1.2 vddh=3.3
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* logic inputs: 1.2 V sources through 1 kOhm, 100 ps edges
* reset gives 24 dB, then 0, 6, 12 and 18 dB in turn
* each change takes two edges 240 ns apart, four of the slowest gate time constants at sf_cold
vclk clk_src 0 pwl(
+ 0 0 300n 0 300.1n {vdd} 320n {vdd} 320.1n 0 540n 0 540.1n {vdd} 560n {vdd} 560.1n 0 1190n
+ 0 1190.1n {vdd} 1210n {vdd} 1210.1n 0 1430n 0 1430.1n {vdd} 1450n {vdd} 1450.1n 0 2080n 0
+ 2080.1n {vdd} 2100n {vdd} 2100.1n 0 2320n 0 2320.1n {vdd} 2340n {vdd} 2340.1n 0 2970n 0
+ 2970.1n {vdd} 2990n {vdd} 2990.1n 0 3210n 0 3210.1n {vdd} 3230n {vdd} 3230.1n 0)
rclk clk_src clk 1k
vrst_n rst_n_src 0 pwl(
+ 0 0 50n 0 50.1n {vdd})
rrst_n rst_n_src rst_n 1k
vstep_0 step_0_src 0 pwl(
+ 0 0 1160n 0 1160.1n {vdd} 2050n {vdd} 2050.1n 0 2940n 0 2940.1n {vdd})
rstep_0 step_0_src step_0 1k
vstep_1 step_1_src 0 pwl(
+ 0 0 2050n 0 2050.1n {vdd})
rstep_1 step_1_src step_1 1k
vstep_2 step_2_src 0 pwl(
+ 0 {vdd} 270n {vdd} 270.1n 0)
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

* ports terminated, no signal
rsource p1 0 50
xb1 p1 rfin ruflex_board
xb2 p2 rfout ruflex_board
rload p2 0 50

.options klu method=gear reltol=1e-4 rshunt=1e12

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

* each window starts 430 ns after the second edge of its change and lasts 200 ns
tran 1n 3840n 0 1n
meas tran vdd_reset avg i(vvdd) from=150n to=300n
meas tran vddh_reset avg i(vvddh) from=150n to=300n
meas tran vdd_att0 avg i(vvdd) from=970n to=1170n
meas tran vddh_att0 avg i(vvddh) from=970n to=1170n
meas tran vdd_att6 avg i(vvdd) from=1860n to=2060n
meas tran vddh_att6 avg i(vvddh) from=1860n to=2060n
meas tran vdd_att12 avg i(vvdd) from=2750n to=2950n
meas tran vddh_att12 avg i(vvddh) from=2750n to=2950n
meas tran vdd_att18 avg i(vvdd) from=3640n to=3840n
meas tran vddh_att18 avg i(vvddh) from=3640n to=3840n
let supply = vector(5)
let supply[0] = -(vdd_reset + vddh_reset)
let supply[1] = -(vdd_att0 + vddh_att0)
let supply[2] = -(vdd_att6 + vddh_att6)
let supply[3] = -(vdd_att12 + vddh_att12)
let supply[4] = -(vdd_att18 + vddh_att18)
let iq_ua = 1e6 * vecmax(supply)
print iq_ua
.endc

.end
