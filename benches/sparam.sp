Ruflex S-parameters of every setting, 50 MHz to 1.2 GHz

.include ../spice/ruflex_core.spice
.include drive.spice
.include board.spice
.include ../build/trim.spice

.param vdd=1.2 vddh=3.3 setting=0

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* static control shared by both copies
xdrive byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive

* forward: source at port 1
vsf srcf 0 dc 0 ac 1
rsf srcf p1f 50
xb1f p1f rfinf ruflex_board
xdutf rfinf rfoutf vdd vddh 0 byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0
+ seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1
+ seg_24_2 ruflex_core
xb2f p2f rfoutf ruflex_board
rlf p2f 0 50

* reverse: source at port 2
rlr p1r 0 50
xb1r p1r rfinr ruflex_board
xdutr rfinr rfoutr vdd vddh 0 byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0
+ seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1
+ seg_24_2 ruflex_core
xb2r p2r rfoutr ruflex_board
rsr srcr p2r 50
vsr srcr 0 dc 0 ac 1

.options klu

.control
set wr_singlescale
set wr_vecnames
foreach step 0 6 12 18 24
  alterparam setting=$step
  reset

  * bias check
  op
  let offset = vector(5)
  let offset[0] = abs(v(rfinf) - v(xdutf.vb))
  let offset[1] = abs(v(rfoutf) - v(xdutf.vb))
  let offset[2] = abs(v(xdutf.mid) - v(xdutf.vb))
  let offset[3] = abs(v(xdutf.sri) - v(xdutf.vb))
  let offset[4] = abs(v(xdutf.sro) - v(xdutf.vb))
  let offset_mv = 1000 * vecmax(offset)
  echo bias_offset_mv_att$step = $&offset_mv
  if offset_mv > 20
    echo bias check failed at $step dB: a core node is more than 20 mV from VB
    quit
  end

  * 10 MHz grid, so 600 MHz and 1.2 GHz are sweep points
  ac lin 116 50e6 1.2e9
  wrdata sparam_att{$step}.txt v(p1f) v(p2f) v(p1r) v(p2r)
end
.endc

.end
