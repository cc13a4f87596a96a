Ruflex with VDDH alone: VDD and every logic input held at 0 V while VDDH rises and stays

.include ../spice/ruflex.spice
.include board.spice
.include ../build/trim.spice

.param vdd=1.2 vddh=3.3

* VDDH ramps in 100 us, as the datasheet asks; VDD never comes
vvddh vddh 0 pwl(0 0 100u {vddh})
vvdd vdd 0 0

* logic inputs at 0 V through 1 kOhm
vlogic logic_src 0 0
rclk logic_src clk 1k
rrst_n logic_src rst_n 1k
rstep_0 logic_src step_0 1k
rstep_1 logic_src step_1 1k
rstep_2 logic_src step_2 1k
rtrim6_0 logic_src trim6_0 1k
rtrim6_1 logic_src trim6_1 1k
rtrim6_2 logic_src trim6_2 1k
rtrim12_0 logic_src trim12_0 1k
rtrim12_1 logic_src trim12_1 1k
rtrim12_2 logic_src trim12_2 1k
rtrim18_0 logic_src trim18_0 1k
rtrim18_1 logic_src trim18_1 1k
rtrim18_2 logic_src trim18_2 1k
rtrim24_0 logic_src trim24_0 1k
rtrim24_1 logic_src trim24_1 1k
rtrim24_2 logic_src trim24_2 1k

xdut rfin rfout vdd vddh 0 clk rst_n step_0 step_1 step_2
+ trim6_0 trim6_1 trim6_2 trim12_0 trim12_1 trim12_2 trim18_0 trim18_1 trim18_2
+ trim24_0 trim24_1 trim24_2 ruflex

* RF off, ports on the board parts and 50 Ohm
rsource p1 0 50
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


save $hvnodes
tran 50p 300u 0 100n
wrdata hvgate_vddh_alone.txt $hvnodes
echo "circuit whole" > hvgate_vddh_alone.cfg
echo "start 0" >> hvgate_vddh_alone.cfg
echo "stop 300e-6" >> hvgate_vddh_alone.cfg
echo "label VDDH alone" >> hvgate_vddh_alone.cfg

* the state that each shifter powered up in, as a share of VDDH on its output
let vddh_level = v(vddh)[length(time) - 1]
let bypass_share = v(xdut.xcore.dbyp)[length(time) - 1] / vddh_level
let shunt24_share = v(xdut.xcore.dsh24)[length(time) - 1] / vddh_level
let series24_share = v(xdut.xcore.dser24)[length(time) - 1] / vddh_level
print bypass_share shunt24_share series24_share
.endc

.end
