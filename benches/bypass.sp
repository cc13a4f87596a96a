Ruflex bypass alone: on-state loss at 1.2 GHz between 50 Ohm ports

.param vdd=1.2 vddh=3.3

* supplies
vvb vb 0 {0.3*vddh}
von on 0 {vddh}

* bypass, S1 and S3 on, S2 off
xdut rfin rfout mid sri gs1 gs2 gs3 0 ruflex_bypass

* gate resistors as in ruflex_bias
xrgs1 on gs1 0 rhigh w=0.5e-6 l=9.00e-6 m=1 b=0
xrgs2 0 gs2 0 rhigh w=0.5e-6 l=83.87e-6 m=1 b=0
xrgs3 on gs3 0 rhigh w=0.5e-6 l=9.00e-6 m=1 b=0

* bias feeds as in ruflex_bias, SRI returned as in ruflex_return
xrbin vb rfin 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrbout vb rfout 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrbmid vb mid 0 rhigh w=0.5e-6 l=30.78e-6 m=1 b=0
xrbsri vb sri 0 rhigh w=0.5e-6 l=30.78e-6 m=1 b=0
xcsri0 sri 0 cap_cmim w=72e-6 l=72e-6 m=1
xcsri1 sri 0 cap_cmim w=72e-6 l=72e-6 m=1
xcsri2 sri 0 cap_cmim w=72e-6 l=72e-6 m=1
xcsri3 sri 0 cap_cmim w=72e-6 l=72e-6 m=1
xcsri4 sri 0 cap_cmim w=72e-6 l=72e-6 m=1

* 50 Ohm ports, AC-coupled as on the board
vs src 0 dc 0 ac 1
rs src p1 50
cin p1 rfin 1n
cout rfout p2 1n
rl p2 0 50

.control
set num_threads=1
op
ac lin 3 1.1e9 1.3e9
meas ac out_db find vdb(p2) at=1.2e9
let loss = -(out_db + 20 * log10(2))
echo loss_db = $&loss
.endc

.end
