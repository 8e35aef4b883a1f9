* Biquad quiescent VDD current after power-up, with no input and the IBIAS source included
Vdd vdd 0 pwl(0 0 10u {vdd})
Vcm vcm 0 pwl(0 0 10u {vdd/2})
Ib vdd ibias pwl(0 0 10u 1u)
Cin in 0 0.5p
Vlp lp vcm 0
Vbp bp vcm 0
Vhp hp vcm 0
X1 in lp bp hp vcm ibias vdd 0 biquad

.control
set num_threads=1
* The operating point is taken from a power-up ramp: ngspice's own solvers land on states that
* the circuit leaves within 10 us (58 uA against 55 uA at ff 1.2 V), because the PMOS gates' DC
* path is the 800 kOhm bias resistor alone. 50 us and 60 us must agree.
tran 20n 60u 0 100n uic
let idd = -i(vdd)*1e6
meas tran idd_50 find idd at=50u
meas tran idd_ua find idd at=60u
let drift = abs(idd_ua - idd_50)
if drift > 0.01
  echo supply not settled: $&drift uA between 50 us and 60 us
  idd_ua_not_settled
end
echo idd_ua = $&idd_ua
.endc
.end
