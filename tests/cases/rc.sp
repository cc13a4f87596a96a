* RC low-pass written with wrdata, AC with two complex vectors and a linearized transient with two real vectors
vs in 0 dc 0 ac 1 sin(0 1 1meg)
r1 in out 1k
c1 out 0 159p
.control
set wr_singlescale
set wr_vecnames
ac lin 11 100k 1.1meg
wrdata rc_ac.txt v(in) v(out)
tran 50n 2u 0 1n
linearize v(in) v(out)
wrdata rc_tran.txt v(in) v(out)
.endc
.end
