Ruflex loss of the 0 dB setting with one loading element removed at a time

.include bypass_core.spice
.include drive.spice
.include board.spice
.include ../build/trim.spice

.param vdd=1.2 vddh=3.3 setting=0 board=1 common=0

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
xdrive byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive

* ports, each board part shorted at RF by 1 F and 1 uohm when board=0
vsource src 0 dc 0 ac 1
rsource src p1 50
xb1 p1 rfin ruflex_board
cbshort1 p1 bs1 1
rbshort1 bs1 rfin {board > 0.5 ? 1e12 : 1e-6}
xb2 p2 rfout ruflex_board
cbshort2 p2 bs2 1
rbshort2 bs2 rfout {board > 0.5 ? 1e12 : 1e-6}
rload p2 0 50

* current probes at the pins
vpinin rfin rfin_pin dc 0
vpinout rfout rfout_pin dc 0
xdut rfin_pin rfout_pin vdd vddh 0 vdd byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12
+ seg_12_0 seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0
+ seg_24_1 seg_24_2 bypass_core

* common-mode drive of both pins for the port-side capacitance (common=1), DC-blocked
vcommon cm 0 dc 0 ac 1
ccommon cm cmb 1
rcommonin cmb rfin {common > 0.5 ? 1e-3 : 1e12}
rcommonout cmb rfout {common > 0.5 ? 1e-3 : 1e12}

.options klu

.control
set wr_singlescale
set wr_vecnames

* one case a column: array, gate resistors, bias feeds, return capacitors, board parts,
* bypass junctions, bypass wire loads
set cases = ( whole no_array no_gates no_feeds no_return no_board no_junctions no_wires bypass_only channel_only )
set arrays    = ( 1 0 1 1 1 1 1 1 0 0 )
set gatelist  = ( 1 1 0 1 1 1 1 1 0 0 )
set feedlist  = ( 1 1 1 0 1 1 1 1 0 0 )
set returnlist = ( 1 1 1 1 0 1 1 1 0 0 )
set boards    = ( 1 1 1 1 1 0 1 1 0 0 )
set junctionlist = ( 1 1 1 1 1 1 0 1 1 0 )
set wirelist  = ( 1 1 1 1 1 1 1 0 0 0 )

foreach index 1 2 3 4 5 6 7 8 9 10
  set case = $cases[$index]
  alterparam array=$arrays[$index]
  alterparam gates=$gatelist[$index]
  alterparam feeds=$feedlist[$index]
  alterparam returns=$returnlist[$index]
  alterparam board=$boards[$index]
  alterparam junctions=$junctionlist[$index]
  alterparam wires=$wirelist[$index]
  alterparam common=0
  reset

  * bias check, and the bypass gates at VDDH
  op
  let offset = vector(5)
  let offset[0] = abs(v(rfin) - v(vdd))
  let offset[1] = abs(v(rfout) - v(vdd))
  let offset[2] = abs(v(xdut.mid) - v(vdd))
  let offset[3] = abs(v(xdut.sri) - v(vdd))
  let offset[4] = abs(v(xdut.sro) - v(vdd))
  let offset_mv = 1000 * vecmax(offset)
  let drive_low = vecmin(v(xdut.gs1)) - v(vddh)
  echo bias_offset_mv_$case = $&offset_mv
  if offset_mv > 20
    echo bias check failed in case $case: a core node is more than 20 mV from VB
    quit
  end
  if abs(drive_low) > 0.05
    echo gate check failed in case $case: S1 gate is not at VDDH
    quit
  end

  * 10 MHz grid: 600 MHz is point 55, 1.2 GHz point 115
  ac lin 116 50e6 1.2e9
  let s11 = 2*v(p1) - 1
  let s11_db = db(s11)
  let loss = -db(2*v(p2))
  let loss_top = loss[115]
  let loss_step = loss[55]
  let s11_top = s11_db[115]
  let s11_worst = vecmax(s11_db)
  let reflection = mag(s11[115])
  let mismatch_top = -10*log10(1 - reflection^2)
  echo il_db_1g2_$case = $&loss_top
  echo il_db_600m_$case = $&loss_step
  echo s11_db_1g2_$case = $&s11_top
  echo s11_db_worst_$case = $&s11_worst
  echo mismatch_db_1g2_$case = $&mismatch_top
  wrdata breakdown_{$case}.txt v(p1) v(p2)

  * both pins driven together: what the pins draw is the port-side shunt load alone
  alterparam common=1
  reset
  ac lin 116 50e6 1.2e9
  let admittance = (i(vpinin) + i(vpinout)) / v(rfin_pin)
  let capacitance = imag(admittance) / (2*pi*frequency)
  let cport_top = 1e12*real(capacitance[115])
  let gport_top = 1e3*real(admittance[115])
  let cport_low = 1e12*real(capacitance[5])
  echo cport_pf_$case = $&cport_top
  echo cport_pf_100m_$case = $&cport_low
  echo gport_ms_$case = $&gport_top
end
.endc

.end
