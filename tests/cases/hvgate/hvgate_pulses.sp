Gate-voltage records of the ruflex_core bench with known pulses
* Every node that ruflex.stress --gate reads under the ruflex_core bench is held at 0 V through
* 1 kOhm, VDDH too, and VCN sits at 0.2 V. From 40 to 60 ns the output bar of xshift_seg121 rises to
* outb and the gate of S1 to gate, which XMPC1 of that shifter and XS1 then carry: 2.9 and 2.6 V in
* the first record, 2.5 and 2.8 V in the second. The output of xshift_byp rises to 3.5 V from 80 to
* 90 ns, after the window closes at 70 ns.
.param outb=2.9 gate=2.6

.subckt ruflex_shifter IN OUT OUTB
rinb inb 0 1k
rp1 p1 0 1k
rp2 p2 0 1k
rn1 n1 0 1k
rn2 n2 0 1k
.ends

.subckt ruflex_branches
rs6a s6a 0 1k
rs6b s6b 0 1k
rh6i h6i 0 1k
rh6o h6o 0 1k
rs12a s12a 0 1k
rs12b s12b 0 1k
rh12i h12i 0 1k
rh12o h12o 0 1k
rs18a s18a 0 1k
rs18b s18b 0 1k
rh18i h18i 0 1k
rh18o h18o 0 1k
rs24a s24a 0 1k
rs24b s24b 0 1k
rh24i h24i 0 1k
rh24o h24o 0 1k
.ends

.subckt ruflex_vref
rvg vg 0 1k
rvr vr 0 1k
.ends

.subckt ruflex_core RFIN RFOUT VDDH BYP SH_6 SER_6 SEG_6_0 SEG_6_1 SEG_6_2 SH_12 SER_12 SEG_12_0 SEG_12_1 SEG_12_2 SH_18 SER_18 SEG_18_0 SEG_18_1 SEG_18_2 SH_24 SER_24 SEG_24_0 SEG_24_1 SEG_24_2
xbranches ruflex_branches
xvref ruflex_vref
xshift_byp BYP dbyp dbypb ruflex_shifter
xshift_sh6 SH_6 dsh6 dsh6_b ruflex_shifter
xshift_ser6 SER_6 dser6 dser6_b ruflex_shifter
xshift_seg60 SEG_6_0 dseg6_0 dseg6_0_b ruflex_shifter
xshift_seg61 SEG_6_1 dseg6_1 dseg6_1_b ruflex_shifter
xshift_seg62 SEG_6_2 dseg6_2 dseg6_2_b ruflex_shifter
xshift_sh12 SH_12 dsh12 dsh12_b ruflex_shifter
xshift_ser12 SER_12 dser12 dser12_b ruflex_shifter
xshift_seg120 SEG_12_0 dseg12_0 dseg12_0_b ruflex_shifter
xshift_seg121 SEG_12_1 dseg12_1 dseg12_1_b ruflex_shifter
xshift_seg122 SEG_12_2 dseg12_2 dseg12_2_b ruflex_shifter
xshift_sh18 SH_18 dsh18 dsh18_b ruflex_shifter
xshift_ser18 SER_18 dser18 dser18_b ruflex_shifter
xshift_seg180 SEG_18_0 dseg18_0 dseg18_0_b ruflex_shifter
xshift_seg181 SEG_18_1 dseg18_1 dseg18_1_b ruflex_shifter
xshift_seg182 SEG_18_2 dseg18_2 dseg18_2_b ruflex_shifter
xshift_sh24 SH_24 dsh24 dsh24_b ruflex_shifter
xshift_ser24 SER_24 dser24 dser24_b ruflex_shifter
xshift_seg240 SEG_24_0 dseg24_0 dseg24_0_b ruflex_shifter
xshift_seg241 SEG_24_1 dseg24_1 dseg24_1_b ruflex_shifter
xshift_seg242 SEG_24_2 dseg24_2 dseg24_2_b ruflex_shifter
rvb vb 0 1k
rvcp vcp 0 1k
rmid mid 0 1k
rsri sri 0 1k
rsro sro 0 1k
rgs2 gs2 0 1k
rgs3 gs3 0 1k
rgser6 gser6 0 1k
rgseg6_0 gseg6_0 0 1k
rgseg6_1 gseg6_1 0 1k
rgseg6_2 gseg6_2 0 1k
rgshi6 gshi6 0 1k
rgsho6 gsho6 0 1k
rgser12 gser12 0 1k
rgseg12_0 gseg12_0 0 1k
rgseg12_1 gseg12_1 0 1k
rgseg12_2 gseg12_2 0 1k
rgshi12 gshi12 0 1k
rgsho12 gsho12 0 1k
rgser18 gser18 0 1k
rgseg18_0 gseg18_0 0 1k
rgseg18_1 gseg18_1 0 1k
rgseg18_2 gseg18_2 0 1k
rgshi18 gshi18 0 1k
rgsho18 gsho18 0 1k
rgser24 gser24 0 1k
rgseg24_0 gseg24_0 0 1k
rgseg24_1 gseg24_1 0 1k
rgseg24_2 gseg24_2 0 1k
rgshi24 gshi24 0 1k
rgsho24 gsho24 0 1k
rdbypb dbypb 0 1k
rdsh6 dsh6 0 1k
rdsh6_b dsh6_b 0 1k
rdser6 dser6 0 1k
rdser6_b dser6_b 0 1k
rdseg6_0 dseg6_0 0 1k
rdseg6_0_b dseg6_0_b 0 1k
rdseg6_1 dseg6_1 0 1k
rdseg6_1_b dseg6_1_b 0 1k
rdseg6_2 dseg6_2 0 1k
rdseg6_2_b dseg6_2_b 0 1k
rdsh12 dsh12 0 1k
rdsh12_b dsh12_b 0 1k
rdser12 dser12 0 1k
rdser12_b dser12_b 0 1k
rdseg12_0 dseg12_0 0 1k
rdseg12_0_b dseg12_0_b 0 1k
rdseg12_1 dseg12_1 0 1k
rdseg12_2 dseg12_2 0 1k
rdseg12_2_b dseg12_2_b 0 1k
rdsh18 dsh18 0 1k
rdsh18_b dsh18_b 0 1k
rdser18 dser18 0 1k
rdser18_b dser18_b 0 1k
rdseg18_0 dseg18_0 0 1k
rdseg18_0_b dseg18_0_b 0 1k
rdseg18_1 dseg18_1 0 1k
rdseg18_1_b dseg18_1_b 0 1k
rdseg18_2 dseg18_2 0 1k
rdseg18_2_b dseg18_2_b 0 1k
rdsh24 dsh24 0 1k
rdsh24_b dsh24_b 0 1k
rdser24 dser24 0 1k
rdser24_b dser24_b 0 1k
rdseg24_0 dseg24_0 0 1k
rdseg24_0_b dseg24_0_b 0 1k
rdseg24_1 dseg24_1 0 1k
rdseg24_1_b dseg24_1_b 0 1k
rdseg24_2 dseg24_2 0 1k
rdseg24_2_b dseg24_2_b 0 1k
vvcn vcn 0 0.2
voutb dseg12_1_b 0 pwl(0 0 40n 0 41n {outb} 59n {outb} 60n 0)
vgate gs1 0 pwl(0 0 40n 0 41n {gate} 59n {gate} 60n 0)
vlate dbyp 0 pwl(0 0 80n 0 81n 3.5 89n 3.5 90n 0)
.ends

xdut rfin rfout vddh byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 ruflex_core
rrfin rfin 0 1k
rrfout rfout 0 1k
rvddh vddh 0 1k
rbyp byp 0 1k
rsh_6 sh_6 0 1k
rser_6 ser_6 0 1k
rseg_6_0 seg_6_0 0 1k
rseg_6_1 seg_6_1 0 1k
rseg_6_2 seg_6_2 0 1k
rsh_12 sh_12 0 1k
rser_12 ser_12 0 1k
rseg_12_0 seg_12_0 0 1k
rseg_12_1 seg_12_1 0 1k
rseg_12_2 seg_12_2 0 1k
rsh_18 sh_18 0 1k
rser_18 ser_18 0 1k
rseg_18_0 seg_18_0 0 1k
rseg_18_1 seg_18_1 0 1k
rseg_18_2 seg_18_2 0 1k
rsh_24 sh_24 0 1k
rser_24 ser_24 0 1k
rseg_24_0 seg_24_0 0 1k
rseg_24_1 seg_24_1 0 1k
rseg_24_2 seg_24_2 0 1k

.control
set wr_singlescale
set wr_vecnames

* first record
alterparam outb=2.9
alterparam gate=2.6
reset
tran 2n 100n 0 2n
wrdata hvgate_first.txt all
echo "circuit core" > hvgate_first.cfg
echo "start 10e-9" >> hvgate_first.cfg
echo "stop 70e-9" >> hvgate_first.cfg
echo "label first record" >> hvgate_first.cfg
destroy all

* second record
alterparam outb=2.5
alterparam gate=2.8
reset
tran 2n 100n 0 2n
wrdata hvgate_second.txt all
echo "circuit core" > hvgate_second.cfg
echo "start 10e-9" >> hvgate_second.cfg
echo "stop 70e-9" >> hvgate_second.cfg
echo "label second record" >> hvgate_second.cfg
destroy all
.endc
.end
