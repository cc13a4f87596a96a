Ruflex branch array alone: loss of the 24 dB branch at 600 MHz between 50 Ohm ports

.include ../build/trim.spice

.param vdd=1.2 vddh=3.3

* supplies
vvb vb 0 {vdd}
von on 0 {vddh}

* array, 24 dB branch on
xdut rfin rfout sri sro gser6 gseg6_0 gseg6_1 gseg6_2 gshi6 gsho6 gser12 gseg12_0 gseg12_1
+ gseg12_2 gshi12 gsho12 gser18 gseg18_0 gseg18_1 gseg18_2 gshi18 gsho18 gser24 gseg24_0
+ gseg24_1 gseg24_2 gshi24 gsho24 0 ruflex_branches

* gate resistors as in ruflex_bias
xrgser24 on gser24 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgshi24 on gshi24 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgsho24 on gsho24 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
vseg0 seg0 0 {(floor(trim24/1) - 2*floor(trim24/2) > 0.5) ? vddh : 0}
vseg1 seg1 0 {(floor(trim24/2) - 2*floor(trim24/4) > 0.5) ? vddh : 0}
vseg2 seg2 0 {(floor(trim24/4) - 2*floor(trim24/8) > 0.5) ? vddh : 0}
xrgseg240 seg0 gseg24_0 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgseg241 seg1 gseg24_1 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgseg242 seg2 gseg24_2 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0

* other branches off
xrgser6 0 gser6 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgseg60 0 gseg6_0 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgseg61 0 gseg6_1 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgseg62 0 gseg6_2 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgshi6 0 gshi6 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgsho6 0 gsho6 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgser12 0 gser12 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgseg120 0 gseg12_0 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgseg121 0 gseg12_1 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgseg122 0 gseg12_2 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgshi12 0 gshi12 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgsho12 0 gsho12 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgser18 0 gser18 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgseg180 0 gseg18_0 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgseg181 0 gseg18_1 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgseg182 0 gseg18_2 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgshi18 0 gshi18 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrgsho18 0 gsho18 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0

* bias feeds and return capacitors as in the core
xrbin vb rfin 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrbout vb rfout 0 rhigh w=0.5e-6 l=6.08e-6 m=1 b=0
xrbsri vb sri 0 rhigh w=0.5e-6 l=30.78e-6 m=1 b=0
xrbsro vb sro 0 rhigh w=0.5e-6 l=30.78e-6 m=1 b=0
xcsri0 sri 0 cap_cmim w=72e-6 l=72e-6 m=1
xcsri1 sri 0 cap_cmim w=72e-6 l=72e-6 m=1
xcsri2 sri 0 cap_cmim w=72e-6 l=72e-6 m=1
xcsri3 sri 0 cap_cmim w=72e-6 l=72e-6 m=1
xcsri4 sri 0 cap_cmim w=72e-6 l=72e-6 m=1
xcsro0 sro 0 cap_cmim w=72e-6 l=72e-6 m=1
xcsro1 sro 0 cap_cmim w=72e-6 l=72e-6 m=1
xcsro2 sro 0 cap_cmim w=72e-6 l=72e-6 m=1
xcsro3 sro 0 cap_cmim w=72e-6 l=72e-6 m=1
xcsro4 sro 0 cap_cmim w=72e-6 l=72e-6 m=1

* 50 Ohm ports, AC-coupled as on the board
vs src 0 dc 0 ac 1
rs src p1 50
cin p1 rfin 1n
cout rfout p2 1n
rl p2 0 50

.control
set num_threads=1
op
ac lin 3 500e6 700e6
meas ac out_db find vdb(p2) at=600e6
let loss = -(out_db + 20 * log10(2))
echo loss24_db = $&loss
.endc

.end
