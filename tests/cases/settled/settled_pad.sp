* Linear 6 dB Pi pad behind the board's coupling capacitors, with resistive bias feeds, for ruflex.settled
* The slow nodes start 0.6 mV (ports) and 0.2 mV (returns) above VB, where they settle with no signal.

.param vdd=1.2 level=-4
.func amp(level) {2*sqrt(0.1*pow(10, level/10))}

.subckt board PCB CHIP
lesl PCB esl 0.5n
resr esl esr 0.2
ccouple esr CHIP 1n
.ends board

.subckt pad RFIN RFOUT VDD
rseries RFIN RFOUT 37.35
rshunti RFIN SRI 150.5
rshunto RFOUT SRO 150.5
csri SRI 0 20p
csro SRO 0 20p
rvb VDD VB 5k
rbin VB RFIN 20k
rbout VB RFOUT 20k
rbsri VB SRI 100k
rbsro VB SRO 100k
.ends pad

vvdd vdd 0 {vdd}
btone tone 0 v = amp(level) * min(time / 10n, 1) * cos(6.283185307179586e9 * time)
vac src tone dc 0 ac 1
rsource src p1 50
xb1 p1 rfin board
xdut rfin rfout vdd pad
xb2 p2 rfout board
rload p2 0 50
iprobe_rfin 0 rfin dc 0
iprobe_rfout 0 rfout dc 0
iprobe_sri 0 xdut.sri dc 0
iprobe_sro 0 xdut.sro dc 0
.ic v(rfin)={vdd+0.6m} v(rfout)={vdd+0.6m} v(xdut.sri)={vdd+0.2m} v(xdut.sro)={vdd+0.2m}

.control
set wr_singlescale
set wr_vecnames
setplot const
let quiet = vector(4) * 0
let impedance = vector(16) * 0
let probe = 1e-6
let vb_level = 0

op
let vb_level = v(xdut.vb)
let quiet[0] = v(rfin)
let quiet[1] = v(rfout)
let quiet[2] = v(xdut.sri)
let quiet[3] = v(xdut.sro)
alter iprobe_rfin dc = $&probe
op
let impedance[0] = (v(rfin) - quiet[0]) / probe
let impedance[4] = (v(rfout) - quiet[1]) / probe
let impedance[8] = (v(xdut.sri) - quiet[2]) / probe
let impedance[12] = (v(xdut.sro) - quiet[3]) / probe
alter iprobe_rfin dc = 0
alter iprobe_rfout dc = $&probe
op
let impedance[1] = (v(rfin) - quiet[0]) / probe
let impedance[5] = (v(rfout) - quiet[1]) / probe
let impedance[9] = (v(xdut.sri) - quiet[2]) / probe
let impedance[13] = (v(xdut.sro) - quiet[3]) / probe
alter iprobe_rfout dc = 0
alter iprobe_sri dc = $&probe
op
let impedance[2] = (v(rfin) - quiet[0]) / probe
let impedance[6] = (v(rfout) - quiet[1]) / probe
let impedance[10] = (v(xdut.sri) - quiet[2]) / probe
let impedance[14] = (v(xdut.sro) - quiet[3]) / probe
alter iprobe_sri dc = 0
alter iprobe_sro dc = $&probe
op
let impedance[3] = (v(rfin) - quiet[0]) / probe
let impedance[7] = (v(rfout) - quiet[1]) / probe
let impedance[11] = (v(xdut.sri) - quiet[2]) / probe
let impedance[15] = (v(xdut.sro) - quiet[3]) / probe
alter iprobe_sro dc = 0

* gain of the pad at 1 GHz from 1 V open-circuit, for the known answer
ac lin 1 1g 1g
wrdata pad_ac.txt v(p2)
destroy all
setplot const

foreach level -4 6
  alterparam level = $level
  reset
  tran 0.2n 80n 40n 1p
  linearize v(p2) v(rfin) v(rfout) v(xdut.sri) v(xdut.sro) i(l.xb1.lesl) i(l.xb2.lesl)
  wrdata settled_pad_{$level}.txt v(p2) v(rfin) v(rfout) v(xdut.sri) v(xdut.sro) i(l.xb1.lesl) i(l.xb2.lesl)
  echo "setting 6" > settled_pad_{$level}.cfg
  echo "level_dbm $level" >> settled_pad_{$level}.cfg
  echo "f0 1e9" >> settled_pad_{$level}.cfg
  echo "rload 50" >> settled_pad_{$level}.cfg
  echo "start 40e-9" >> settled_pad_{$level}.cfg
  echo "stop 80e-9" >> settled_pad_{$level}.cfg
  echo "limit_mv 1" >> settled_pad_{$level}.cfg
  echo "runs 1" >> settled_pad_{$level}.cfg
  echo vb $&vb_level >> settled_pad_{$level}.cfg
  let value = quiet - vb_level
  echo quiet_from_vb $&value >> settled_pad_{$level}.cfg
  echo impedance $&impedance >> settled_pad_{$level}.cfg
  echo return_capacitance 20e-12 20e-12 >> settled_pad_{$level}.cfg
  destroy all
  setplot const
end
.endc
.end
