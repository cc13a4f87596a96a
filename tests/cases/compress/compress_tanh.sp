* 1 GHz tone stepped from -4 to +16 dBm into a tanh limiter, linearized record and sidecar for ruflex.compress
* The source steps by 1 dB every 10 ns, with open-circuit amplitude twice the port amplitude.
bsource s 0 v = 2*sqrt(0.1*pow(10, (-4 + floor(time/10n))/10))*sin(2*pi*1g*time)
rsource s in 50
rin in 0 50
blimit out 0 v = tanh(v(in))
rload out 0 50
.control
set wr_singlescale
set wr_vecnames
tran 0.2n 210n 0 1p
linearize v(out)
wrdata compress_tanh.txt v(out)
echo "f0 1e9" > compress_tanh.cfg
echo "rload 50" >> compress_tanh.cfg
echo "levels_dbm -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16" >> compress_tanh.cfg
echo "step 10e-9" >> compress_tanh.cfg
echo "start 0" >> compress_tanh.cfg
echo "settle 2e-9" >> compress_tanh.cfg
echo "name p1db_dbm_tanh" >> compress_tanh.cfg
.endc
.end
