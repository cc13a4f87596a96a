* Resistive Pi pads with port capacitance, forward and reverse AC for each setting
v1 s1 0 dc 0 ac 1
rsource1 s1 p1 50
v2 s2 0 dc 0 ac 0
rsource2 s2 p2 50
rshunt1 p1 0 1k
rseries p1 p2 10
rshunt2 p2 0 1k
cport1 p1 0 0.3p
cport2 p2 0 0.3p
.control
set wr_singlescale
set wr_vecnames
foreach step 0 6 12 18 24
  let k = 10^(($step + 0.8)/20)
  let rsh = 50*(k+1)/(k-1)
  let rse = 50*(k*k-1)/(2*k)
  alter rshunt1 = $&rsh
  alter rshunt2 = $&rsh
  alter rseries = $&rse
  alter v1 ac = 1
  alter v2 ac = 0
  ac lin 47 50meg 1.2g
  let v1f = v(p1)
  let v2f = v(p2)
  set forward = $curplot
  alter v1 ac = 0
  alter v2 ac = 1
  ac lin 47 50meg 1.2g
  let v1r = v(p1)
  let v2r = v(p2)
  wrdata sparam_att{$step}.txt {$forward}.v1f {$forward}.v2f v1r v2r
  echo "$step $&rsh $&rse"
end
.endc
.end
