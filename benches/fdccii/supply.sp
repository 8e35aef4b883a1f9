* FDCCII supply current: Y and Z at VCM, X through 10 kOhm to VCM, IBIAS from VDD
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib vdd ibias 1u
Ra xa vcm 10k
Rb xb vcm 10k
X1 vcm vcm vcm vcm xa xb vcm vcm vcm vcm vcm vcm vcm ibias vdd 0 fdccii
.control
op
let idd = -i(vdd)*1e6
echo idd_ua = $&idd
let offset_a = (v(xa) - v(vcm))*1e3
let offset_b = (v(xb) - v(vcm))*1e3
echo x_offset_a_mv = $&offset_a
echo x_offset_b_mv = $&offset_b
* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
