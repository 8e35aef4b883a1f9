* Biquad quiescent VDD current after power-up, with no input and the IBIAS source included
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

* The PMOS gates' DC path is the 800 kOhm bias resistor alone, so the current is taken again after a
* 20 us power-up, and the two must agree.
let idd_ua = -i(vdd)*1e6
set idd_10us = $&idd_ua
optran 0 0 0 20n 20u 0
op
let idd_ua = -i(vdd)*1e6
let drift = abs(idd_ua - $idd_10us)
if drift > 0.01
  echo supply not settled: $&drift uA between 10 us and 20 us of power-up
  idd_ua_not_settled
end
echo idd_ua = $&idd_ua

* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
