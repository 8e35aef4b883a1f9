* Biquad DC current out of LP after power-up, with no input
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
* settled state from a power-up ramp, as in the supply bench; 50 us and 60 us must agree
tran 20n 60u 0 100n uic
let lp = i(vlp)*1e9
meas tran lp_50 find lp at=50u
meas tran lp_60 find lp at=60u
let drift = abs(lp_60 - lp_50)
if drift > 0.1
  echo offset not settled: $&drift nA between 50 us and 60 us
  lp_offset_not_settled
end
* the row has a lone max, so the offset is judged by its magnitude
let lp_offset_na = abs(lp_60)
echo lp_offset_na = $&lp_offset_na
.endc
.end
