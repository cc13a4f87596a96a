Ruflex input compression of every setting at 1 GHz

.include ../spice/ruflex_core.spice
.include drive.spice
.include board.spice
.include ../build/trim.spice

.param vdd=1.2 vddh=3.3 setting=0
.func amp(level) {2*sqrt(0.1*pow(10, level/10))}

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
xdrive byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive

* open-circuit amplitude in steps of 20 ns at -4, 0, +4, +6, +8, +12 and +16 dBm available,
* from zero so that the operating point sees no signal; every setting held to +16 dBm in
* 2 dB steps, so 4 dB steps save a third of the run
venvelope envelope 0 pwl(
+ 0 0 5n {amp(-4)} 29.5n {amp(-4)} 30n {amp(0)} 49.5n {amp(0)}
+ 50n {amp(4)} 69.5n {amp(4)} 70n {amp(6)} 89.5n {amp(6)}
+ 90n {amp(8)} 109.5n {amp(8)} 110n {amp(12)} 129.5n {amp(12)}
+ 130n {amp(16)})
renvelope envelope 0 1meg
btone src 0 v = v(envelope) * cos(6.283185307179586e9 * time)
rsource src p1 50
xb1 p1 rfin ruflex_board
xdut rfin rfout vdd vddh 0 byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0
+ seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1
+ seg_24_2 ruflex_core
xb2 p2 rfout ruflex_board
rload p2 0 50

* gmin at 100 pS for the operating point, as in the two-tone source
.options klu method=gear reltol=1e-6 trtol=1e7 rshunt=1e12 gmin=1e-10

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
save p2 $hvnodes
foreach step 0 6 12 18 24
  alterparam setting=$step
  reset

  tran 20p 150n 0 20p

  * bias check on the first point, which is the operating point of this run
  let offset = vector(5)
  let offset[0] = abs(v(rfin)[0] - v(xdut.vb)[0])
  let offset[1] = abs(v(rfout)[0] - v(xdut.vb)[0])
  let offset[2] = abs(v(xdut.mid)[0] - v(xdut.vb)[0])
  let offset[3] = abs(v(xdut.sri)[0] - v(xdut.vb)[0])
  let offset[4] = abs(v(xdut.sro)[0] - v(xdut.vb)[0])
  let offset_mv = 1000 * vecmax(offset)
  echo bias_offset_mv_att$step = $&offset_mv
  if offset_mv > 20
    echo bias check failed at $step dB: a core node is more than 20 mV from VB
    quit
  end

  * the +6 dBm step, for the gate-voltage row
  wrdata hvgate_att{$step}.txt $hvnodes
  echo "circuit core" > hvgate_att{$step}.cfg
  echo "start 80e-9" >> hvgate_att{$step}.cfg
  echo "stop 89.5e-9" >> hvgate_att{$step}.cfg
  echo "label $step dB, +6 dBm at 1 GHz" >> hvgate_att{$step}.cfg

  linearize v(p2)
  wrdata compress_att{$step}.txt v(p2)
  echo "name p1db_dbm_att$step" > compress_att{$step}.cfg
  echo "f0 1e9" >> compress_att{$step}.cfg
  echo "rload 50" >> compress_att{$step}.cfg
  echo "levels_dbm -4 0 4 6 8 12 16" >> compress_att{$step}.cfg
  echo "step 20e-9" >> compress_att{$step}.cfg
  echo "start 10e-9" >> compress_att{$step}.cfg
  echo "settle 10e-9" >> compress_att{$step}.cfg
  destroy all
end
.endc

.end
