* Two tones into a cubic behavioural amplifier, linearized record and sidecar for ruflex.twotone
* Each tone has -10 dBm available power, so the port sees 0.1 V per tone.
vtone1 s1 0 dc 0 sin(0 0.2 1g)
vtone2 s2 s1 dc 0 sin(0 0.2 1.02g)
rsource s2 in 50
rin in 0 50
bamp out 0 v = v(in) + 0.4/3*v(in)*v(in)*v(in)
rload out 0 50
.control
set wr_singlescale
set wr_vecnames
tran 0.2n 110n 0 1p
linearize v(out)
wrdata twotone_cubic.txt v(out)
echo "pin_dbm -10" > twotone_cubic.cfg
echo "f1 1e9" >> twotone_cubic.cfg
echo "f2 1.02e9" >> twotone_cubic.cfg
echo "rload 50" >> twotone_cubic.cfg
echo "window 100e-9" >> twotone_cubic.cfg
echo "name iip3_dbm_cubic" >> twotone_cubic.cfg
.endc
.end
