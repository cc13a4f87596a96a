Ruflex step error at 600 MHz for every trim code of every branch

.include ../spice/ruflex_core.spice
.include drive.spice
.include board.spice

.param vdd=1.2 vddh=3.3 setting=0
.param trim6=4 trim12=4 trim18=4 trim24=4

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
xdrive byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive

vsource src 0 dc 0 ac 1
rsource src p1 50
xb1 p1 rfin ruflex_board
xdut rfin rfout vdd vddh 0 byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0
+ seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1
+ seg_24_2 ruflex_core
xb2 p2 rfout ruflex_board
rload p2 0 50

.control
* 0 dB reference
alterparam setting=0
reset
ac lin 1 600e6 600e6
let reference = mag(2*v(p2))
set reference = "$&reference"
foreach step 6 12 18 24
  foreach code 0 1 2 3 4 5 6 7
    alterparam setting=$step
    alterparam trim$step=$code
    reset
    ac lin 1 600e6 600e6
    let error = abs(20*log10($reference/mag(2*v(p2))) - $step)
    echo step_error_db_att{$step}_code$code = $&error
  end
  alterparam trim$step=4
end
.endc

.end
