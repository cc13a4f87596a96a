Ruflex gate voltages of the hv devices with +6 dBm at 50 MHz, every setting

.include ../spice/ruflex_core.spice
.include drive.spice
.include board.spice
.include ../build/trim.spice

* +6 dBm available; the tone ramps up over two periods, and the gates follow their channels
* least at the low end of the band
.param vdd=1.2 vddh=3.3 setting=0
.param amplitude={2*sqrt(0.1*pow(10, 6/10))}

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
xdrive byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive

venvelope envelope 0 pwl(0 0 40n {amplitude})
renvelope envelope 0 1meg
btone src 0 v = v(envelope) * cos(3.141592653589793e8 * time)
rsource src p1 50
xb1 p1 rfin ruflex_board
xdut rfin rfout vdd vddh 0 byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0
+ seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1
+ seg_24_2 ruflex_core
xb2 p2 rfout ruflex_board
rload p2 0 50

.options klu method=gear reltol=1e-4 rshunt=1e12 gmin=1e-10

.control
set wr_singlescale
set wr_vecnames

* terminals of every hv device, for ruflex.stress --gate
set hvnodes = ( rfin rfout vddh xdut.vb xdut.vcn xdut.vcp xdut.mid xdut.sri xdut.sro xdut.gs1 xdut.gs2 xdut.gs3 )
set hvnodes = ( $hvnodes xdut.xvref.vg xdut.xvref.vr byp xdut.dbyp xdut.dbypb xdut.xshift_byp.inb )
set hvnodes = ( $hvnodes xdut.xshift_byp.p1 xdut.xshift_byp.p2 xdut.xshift_byp.n1 xdut.xshift_byp.n2 )
foreach n 6 12 18 24
  set hvnodes = ( $hvnodes xdut.xbranches.s{$n}a xdut.xbranches.s{$n}b xdut.xbranches.h{$n}i xdut.xbranches.h{$n}o )
  set hvnodes = ( $hvnodes xdut.gser$n xdut.gseg{$n}_0 xdut.gseg{$n}_1 xdut.gseg{$n}_2 xdut.gshi$n xdut.gsho$n )
  set hvnodes = ( $hvnodes sh_$n ser_$n seg_{$n}_0 seg_{$n}_1 seg_{$n}_2 xdut.dsh$n xdut.dsh{$n}_b xdut.dser$n xdut.dser{$n}_b )
  foreach bit 0 1 2
    set hvnodes = ( $hvnodes xdut.dseg{$n}_$bit xdut.dseg{$n}_{$bit}_b )
  end
  foreach kind sh ser
    set hvnodes = ( $hvnodes xdut.xshift_{$kind}{$n}.inb xdut.xshift_{$kind}{$n}.p1 xdut.xshift_{$kind}{$n}.p2 )
    set hvnodes = ( $hvnodes xdut.xshift_{$kind}{$n}.n1 xdut.xshift_{$kind}{$n}.n2 )
  end
  foreach bit 0 1 2
    set hvnodes = ( $hvnodes xdut.xshift_seg{$n}{$bit}.inb xdut.xshift_seg{$n}{$bit}.p1 xdut.xshift_seg{$n}{$bit}.p2 )
    set hvnodes = ( $hvnodes xdut.xshift_seg{$n}{$bit}.n1 xdut.xshift_seg{$n}{$bit}.n2 )
  end
end

save $hvnodes

foreach step 0 6 12 18 24
  alterparam setting=$step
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
  echo bias_offset_mv_att$step = $&offset_mv
  if offset_mv > 20
    echo bias check failed at $step dB: a core node is more than 20 mV from VB
    quit
  end
  destroy all

  * two periods after the ramp and one more for the gate networks
  tran 200p 160n 0 200p
  wrdata hvgate_att{$step}.txt $hvnodes
  echo "circuit core" > hvgate_att{$step}.cfg
  echo "start 100e-9" >> hvgate_att{$step}.cfg
  echo "stop 160e-9" >> hvgate_att{$step}.cfg
  echo "label $step dB, +6 dBm at 50 MHz" >> hvgate_att{$step}.cfg
  destroy all
end
.endc

.end
