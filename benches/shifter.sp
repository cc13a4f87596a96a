Ruflex bypass level shifter flipped up and down with its gate networks as load, and its device voltages

.include ../spice/ruflex_core.spice
.include drive.spice
.include board.spice
.include ../build/trim.spice

.param vdd=1.2 vddh=3.3 setting=24

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* every shifter but the bypass one held in the 24 dB setting
xdrive byp_held sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive

* bypass input: up at 100 ns, down at 500 ns, through a kit inverter
vbyp byp_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 500n 0 500.1n {vdd})
rbyp byp_src byp_in 1k
xbyp byp byp_in vdd 0 sg13g2_inv_1

rsource p1 0 50
xb1 p1 rfin ruflex_board
xdut rfin rfout vdd vddh 0 byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0
+ seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1
+ seg_24_2 ruflex_core
xb2 p2 rfout ruflex_board
rload p2 0 50

* At ss_cold the first time point failed to converge on the board inductor node.
* More transient iterations and a 1 TOhm node shunt (3.6 pA at VDDH) fix it.
.options klu method=gear reltol=1e-4 itl4=200 rshunt=1e12

.control
tran 0.2n 900n 0 0.5n

* latch levels as a share of VDDH, 300 ns after each flip
meas tran dbyp_up find v(xdut.dbyp) at=400n
meas tran dbypb_up find v(xdut.dbypb) at=400n
meas tran dbyp_down find v(xdut.dbyp) at=800n
meas tran dbypb_down find v(xdut.dbypb) at=800n
meas tran vddh_level find v(vddh) at=400n
let high = vector(2)
let high[0] = dbyp_up/vddh_level
let high[1] = dbypb_down/vddh_level
let low = vector(2)
let low[0] = dbypb_up/vddh_level
let low[1] = dbyp_down/vddh_level
let shifter_high_share = vecmin(high)
let shifter_low_share = vecmax(low)
print shifter_high_share shifter_low_share

* gates of S1 (OUT side) and S2 (OUTB side) to within 10 % of their end level
let gate_high = 0.9*vddh_level
let gate_low = 0.1*vddh_level
meas tran gs1_up when v(xdut.gs1)=$&gate_high rise=1
meas tran gs2_down when v(xdut.gs2)=$&gate_low fall=1
meas tran gs1_down when v(xdut.gs1)=$&gate_low fall=1
meas tran gs2_up when v(xdut.gs2)=$&gate_high rise=1
let settle = vector(4)
let settle[0] = gs1_up - 100n
let settle[1] = gs2_down - 100n
let settle[2] = gs1_down - 500n
let settle[3] = gs2_up - 500n
let gate_settle_ns = 1e9*vecmax(settle)
print gate_settle_ns

* cascode biases, and the largest gate-to-source and gate-to-drain voltage of the
* shifter's hv devices over the whole run
meas tran vcn_level find v(xdut.vcn) at=50n
meas tran vcp_level find v(xdut.vcp) at=50n
let p1 = v(xdut.xshift_byp.p1)
let p2 = v(xdut.xshift_byp.p2)
let n1 = v(xdut.xshift_byp.n1)
let n2 = v(xdut.xshift_byp.n2)
let inb = v(xdut.xshift_byp.inb)
let out = v(xdut.dbyp)
let outb = v(xdut.dbypb)
let vcn = v(xdut.vcn)
let vcp = v(xdut.vcp)
let gate = vector(8)
let gate[0] = vecmax(abs(p2 - v(vddh)))
let gate[1] = vecmax(abs(p1 - v(vddh)))
let gate[2] = vecmax(abs(vcp - p1))
let gate[3] = vecmax(abs(vcp - p2))
let gate[4] = vecmax(abs(vcn - n1))
let gate[5] = vecmax(abs(vcn - n2))
let gate[6] = vecmax(abs(v(byp)))
let gate[7] = vecmax(abs(inb))
let drain = vector(8)
let drain[0] = vecmax(abs(p2 - p1))
let drain[1] = drain[0]
let drain[2] = vecmax(abs(vcp - outb))
let drain[3] = vecmax(abs(vcp - out))
let drain[4] = vecmax(abs(vcn - outb))
let drain[5] = vecmax(abs(vcn - out))
let drain[6] = vecmax(abs(v(byp) - n1))
let drain[7] = vecmax(abs(inb - n2))
let shifter_vgs_max = vecmax(gate)
let shifter_vgd_max = vecmax(drain)
print shifter_vgs_max shifter_vgd_max
.endc

.end
