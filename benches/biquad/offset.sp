* Biquad DC current out of LP after power-up, with no input
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib vdd ibias 1u
Cin in 0 0.5p
Vlp lp vcm 0
Vbp bp vcm 0
Vhp hp vcm 0
X1 in lp bp hp vcm ibias vdd 0 biquad

.control
set num_threads=1
.endc
.include $ROOT/benches/biquad/power_up.inc
.control
op
.endc
.include $ROOT/benches/biquad/op_check.inc
.control

* taken again after a 20 us power-up, as in the supply bench; the two must agree
let lp_na = i(vlp)*1e9
set lp_10us = $&lp_na
optran 0 0 0 20n 20u 0
op
let lp_na = i(vlp)*1e9
let drift = abs(lp_na - $lp_10us)
if drift > 0.1
  echo offset not settled: $&drift nA between 10 us and 20 us of power-up
  lp_offset_not_settled
end
* the row has a lone max, so the offset is judged by its magnitude
let lp_offset_na = abs(lp_na)
echo lp_offset_na = $&lp_offset_na

* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
