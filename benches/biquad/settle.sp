* Biquad step response: 10 uA into IN with LP held, and 0.2 uA with LP open judged by the port A loop error
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib vdd ibias 1u
Cin in 0 0.5p
Iin 0 in dc 0 pwl(0 0 0.1u 0 0.101u 10u)
* LP is held through 1 mOhm, raised to 1 TOhm for the open case
Rlp lp vcm 1m
Vbp bp vcm 0
Vhp hp vcm 0
X1 in lp bp hp vcm ibias vdd 0 biquad
.option noinit

.control
set num_threads=1
.endc
.include $ROOT/benches/biquad/power_up.inc
.control
op
.endc
.include $ROOT/benches/biquad/op_check.inc
.control

set figures = ( settle_held_us settle_held_0p_us )
set errors = ( error_held_mv error_held_0p_mv )
set slowest = 0

* 10 uA step with LP held, 0.5 pF and then 0 pF at IN
* Node a returns to VCM after the step, so the band for all three nodes is 1 % of the step at IN.
foreach cap 0.5p 0
  alter cin $cap
  * trapezoidal, from a power-up of its own
  option method=trap
  tran 5n 5.1u 0 5n
  * its own power-up must land on the checked operating point, 1 mV in all on IN, a and b
  let start_mv = 1e3*abs(v(in)[0] - $op_in_v)
  let start_mv = start_mv + 1e3*abs(v(x1.a)[0] - $op_a_v) + 1e3*abs(v(x1.b)[0] - $op_b_v)
  let op_physical = $op_physical & (start_mv le 1)
  echo op_physical = $&op_physical
  let last = length(time) - 1
  let band = 0.01*abs(v(in)[last] - v(in)[0])
  let outside = (abs(v(in) - v(in)[last]) gt band) + (abs(v(x1.a) - v(x1.a)[last]) gt band) + (abs(v(x1.b) - v(x1.b)[last]) gt band)
  let settle = (vecmax((outside gt 0)*time) - 0.1u)*1e6
  echo $figures[1] = $&settle
  shift figures
  if settle > $slowest
    set slowest = $&settle
  end

  * a latched port A settles too, but far from node b
  let error = abs(v(in)[last] - v(x1.b)[last])*1e3
  echo $errors[1] = $&error
  shift errors
end

* 0.2 uA step with LP open
* The slow pole (1 MOhm and C1, about 10 us) moves IN for five time constants, so the loop error is
* judged against its value at the end and any drift of it with IN counts against the settling time.
alter cin 0.5p
alter rlp 1e12
alter @iin[pwl] = [ 0 0 0.1u 0 0.101u 0.2u ]
tran 5n 50.1u 0 5n
let error = v(in) - v(x1.b)
let last = length(time) - 1
let outside = abs(error - error[last]) gt 1m
let settle_open_us = (vecmax(outside*time) - 0.1u)*1e6
* an error that never left the band has settled at the step
if settle_open_us < 0
  let settle_open_us = 0
end
echo settle_open_us = $&settle_open_us
let settle_us = $slowest
if settle_open_us > settle_us
  let settle_us = settle_open_us
end
echo settle_us = $&settle_us
let error_open_mv = abs(error[last])*1e3
echo error_open_mv = $&error_open_mv

* ringing over the last 1 us
let tail = time ge 49.1u
let high = vecmax(error*tail - (1 - tail))
let low = vecmin(error*tail + (1 - tail))
let ringing_open_mv = (high - low)*1e3
echo ringing_open_mv = $&ringing_open_mv

* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
