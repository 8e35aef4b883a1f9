* Biquad THD of the BP, HP and LP output currents for a 10 uA peak input at f0, over the last four of twelve periods
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib vdd ibias 1u
Cin in 0 0.5p
Iin 0 in dc 0 sin(0 10u 1.5915e6 0)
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

* the transient is trapezoidal
option method=trap

* Twelve periods from the settled operating point, 100 steps a period: within 0.3 % of the THD at 400
* steps at tt 1.2 V and ss 1.08 V, where 200 steps lay 0.5 to 1.1 % off.
tran 6.2834e-9 7.5401e-6 0 6.2834e-9
* its own power-up must land on the checked operating point, 1 mV in all on IN, a and b
let start_mv = 1e3*abs(v(in)[0] - $op_in_v)
let start_mv = start_mv + 1e3*abs(v(x1.a)[0] - $op_a_v) + 1e3*abs(v(x1.b)[0] - $op_b_v)
let op_physical = $op_physical & (start_mv le 1)
echo op_physical = $&op_physical

* A fundamental of f0/4 spans the last four periods, so the harmonics of f0 fall on every fourth bin.
* ngspice's own THD counts every bin, so it is computed here from harmonics 2 to 9 of f0.
set nfreqs = 37
set fourgridsize = 1600
fourier 397875 i(vbp) i(vhp) i(vlp)
let bp = fourier11[1]
let hp = fourier12[1]
let lp = fourier13[1]

foreach tap bp hp lp
  let magnitude = $tap
  let power = 0
  let harmonic = 2
  while harmonic le 9
    let power = power + magnitude[4*harmonic]^2
    let harmonic = harmonic + 1
  end
  let thd = 100*sqrt(power)/magnitude[4]
  echo thd_{$tap}_pct = $&thd
end

* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
