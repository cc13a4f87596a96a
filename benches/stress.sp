Ruflex voltages across the hv devices with one tone at +6 and +16 dBm, every setting

.include ../spice/ruflex_core.spice
.include drive.spice
.include board.spice
.include ../build/trim.spice

* available power of the tone; the tone ramps up over two periods, at least 20 ns
.param vdd=1.2 vddh=3.3 setting=0 ftone=1e9 level=6
.param amplitude={2*sqrt(0.1*pow(10, level/10))}
.param ramp={max(20e-9, 2/ftone)}

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
xdrive byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive

venvelope envelope 0 pwl(0 0 {ramp} {amplitude})
renvelope envelope 0 1meg
btone src 0 v = v(envelope) * cos(6.283185307179586 * ftone * time)
rsource src p1 50
xb1 p1 rfin ruflex_board
xdut rfin rfout vdd vddh 0 byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0
+ seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1
+ seg_24_2 ruflex_core
xb2 p2 rfout ruflex_board
rload p2 0 50

.options klu method=gear rshunt=1e12

.control
set wr_singlescale
set wr_vecnames

* device terminals that ruflex.stress reads: the RF core, every level shifter and the bias cell
set nodes = ( rfin rfout vddh xdut.vb xdut.vcn xdut.vcp xdut.mid xdut.sri xdut.sro xdut.gs1 xdut.gs2 xdut.gs3 )
set nodes = ( $nodes xdut.xvref.vg xdut.xvref.vr byp xdut.dbyp xdut.dbypb xdut.xshift_byp.inb )
set nodes = ( $nodes xdut.xshift_byp.p1 xdut.xshift_byp.p2 xdut.xshift_byp.n1 xdut.xshift_byp.n2 )
foreach n 6 12 18 24
  set nodes = ( $nodes xdut.xbranches.s{$n}a xdut.xbranches.s{$n}b xdut.xbranches.h{$n}i xdut.xbranches.h{$n}o )
  set nodes = ( $nodes xdut.gser$n xdut.gseg{$n}_0 xdut.gseg{$n}_1 xdut.gseg{$n}_2 xdut.gshi$n xdut.gsho$n )
  set nodes = ( $nodes sh_$n ser_$n seg_{$n}_0 seg_{$n}_1 seg_{$n}_2 xdut.dsh$n xdut.dsh{$n}_b xdut.dser$n xdut.dser{$n}_b )
  foreach bit 0 1 2
    set nodes = ( $nodes xdut.dseg{$n}_$bit xdut.dseg{$n}_{$bit}_b )
  end
  foreach kind sh ser
    set nodes = ( $nodes xdut.xshift_{$kind}{$n}.inb xdut.xshift_{$kind}{$n}.p1 xdut.xshift_{$kind}{$n}.p2 )
    set nodes = ( $nodes xdut.xshift_{$kind}{$n}.n1 xdut.xshift_{$kind}{$n}.n2 )
  end
  foreach bit 0 1 2
    set nodes = ( $nodes xdut.xshift_seg{$n}{$bit}.inb xdut.xshift_seg{$n}{$bit}.p1 xdut.xshift_seg{$n}{$bit}.p2 )
    set nodes = ( $nodes xdut.xshift_seg{$n}{$bit}.n1 xdut.xshift_seg{$n}{$bit}.n2 )
  end
end
save $nodes

* 1 GHz, where the gates follow their channels, and 50 MHz, where they follow least
set tones = ( 1e9 50e6 )
set labels = ( f1000 f50 )
set steps = ( 20p 200p )
set stops = ( 50n 300n )
set starts = ( 20e-9 40e-9 )
foreach step 0 6 12 18 24
  alterparam setting=$step
  alterparam level=6
  alterparam ftone=1e9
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

  foreach level 6 16
    foreach index 1 2
      set tone = $tones[$index]
      set label = $labels[$index]
      set time_step = $steps[$index]
      set stop = $stops[$index]
      set start = $starts[$index]
      alterparam level=$level
      alterparam ftone=$tone
      reset
      tran $time_step $stop 0 $time_step
      set record = stress_att{$step}_p{$level}_$label
      echo "setting $step" > {$record}.cfg
      echo "level_dbm $level" >> {$record}.cfg
      echo "frequency $tone" >> {$record}.cfg
      echo "start $start" >> {$record}.cfg
      wrdata {$record}.txt $nodes
      destroy all
    end
  end
end
.endc

.end
