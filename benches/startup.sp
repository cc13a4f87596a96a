Ruflex start-up: VDDH, then VDD, with reset held, then the reset setting against 0 dB

.include ../spice/ruflex.spice
.include board.spice
.include ../build/trim.spice

.param vdd=1.2 vddh=3.3

* VDDH ramps in 100 us, the shortest rise time that the datasheet allows, then VDD from 100 to
* 110 us; reset is held low until 120 us. A faster VDDH leaves the RF nodes behind VB, which
* follows VDDH, and puts up to VDDH across the oxide of every switch that is on.
vvddh vddh 0 pwl(0 0 100u {vddh})
vvdd vdd 0 pwl(0 0 100u 0 110u {vdd})

* logic inputs: 1.2 V sources through 1 kOhm, 100 ps edges
* The two edges of the change are 240 ns apart, four of the slowest gate time constants
* at sf_cold (58 ns), and the 0 dB window opens 250 ns after the second.
vclk clk_src 0 pwl(
+ 0 0 250100n 0 250100.1n {vdd} 250120n {vdd} 250120.1n 0 250340n 0 250340.1n {vdd}
+ 250360n {vdd} 250360.1n 0)
rclk clk_src clk 1k
vrst_n rst_n_src 0 pwl(
+ 0 0 120000n 0 120000.1n {vdd})
rrst_n rst_n_src rst_n 1k
vstep_0 step_0_src 0 pwl(
+ 0 0)
rstep_0 step_0_src step_0 1k
vstep_1 step_1_src 0 pwl(
+ 0 0)
rstep_1 step_1_src step_1 1k
vstep_2 step_2_src 0 pwl(
+ 0 {vdd} 250070n {vdd} 250070.1n 0)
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

* 200 MHz at -10 dBm available, switched on at 250 us at a crest; each 50 ns window holds
* ten periods
venvelope envelope 0 pwl(0 0 250000n 0 250000.01n 0.2)
renvelope envelope 0 1meg
btone src 0 v = v(envelope) * cos(1.2566370614359172e9 * (time - 250000n))
rsource src p1 50
xb1 p1 rfin ruflex_board
xb2 p2 rfout ruflex_board
rload p2 0 50

* At sf_cold the reset setting's shifters flip as VDD rises, and runs stopped there with
* "timestep too small" until the truncation error was held to trtol 1 and gmin raised to 100 pS
.options klu method=gear maxord=2 trtol=1 reltol=1e-4 rshunt=1e12 gmin=1e-10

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


* The core settles through the bias feeds in steps of at most 100 ns; once the tone
* starts, its truncation error sets the steps. The run stops once at 240 us to write the
* power-up record for the gate-voltage row, because the whole record with the tone would
* take hundreds of megabytes.
save p2 $hvnodes
stop when time > 240u
tran 50p 250650n 0 100n
wrdata hvgate_powerup.txt $hvnodes
echo "circuit whole" > hvgate_powerup.cfg
echo "start 0" >> hvgate_powerup.cfg
echo "stop 240e-6" >> hvgate_powerup.cfg
echo "label power-up, VDDH then VDD" >> hvgate_powerup.cfg
delete all
resume
meas tran rfin_settled find v(rfin) at=250000n
meas tran rfout_settled find v(rfout) at=250000n
meas tran mid_settled find v(xdut.xcore.mid) at=250000n
meas tran sri_settled find v(xdut.xcore.sri) at=250000n
meas tran sro_settled find v(xdut.xcore.sro) at=250000n
meas tran vb_settled find v(xdut.xcore.vb) at=250000n
let offset = vector(5)
let offset[0] = abs(rfin_settled - vb_settled)
let offset[1] = abs(rfout_settled - vb_settled)
let offset[2] = abs(mid_settled - vb_settled)
let offset[3] = abs(sri_settled - vb_settled)
let offset[4] = abs(sro_settled - vb_settled)
let offset_mv = 1000 * vecmax(offset)
echo bias_offset_mv = $&offset_mv
if offset_mv > 20
  echo bias check failed: a core node is more than 20 mV from VB when the tone starts
  quit
end

* reset setting (24 dB), then 0 dB after a clocked change
meas tran out_reset rms v(p2) from=250040n to=250090n
meas tran out0 rms v(p2) from=250590n to=250640n
let reset_error_db = abs(20*log10(out0/out_reset) - 24)
print reset_error_db
.endc

.end
