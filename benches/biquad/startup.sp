* Biquad recovery from slow supply ramps and from nodes a and b released at the rails
* The supplies start flat for the operating point and are ramped later by alter.
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vcm vcm 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})
Ib vdd ibias dc 1u pwl(0 1u 1 1u)
Cin in 0 0.5p
Vlp lp vcm 0
Vbp bp vcm 0
Vhp hp vcm 0
X1 in lp bp hp vcm ibias vdd 0 biquad


* Judged window: its edges are breakpoints every 12.5 ns, which hold the time step near that size
* there while the step ceiling elsewhere is coarse. Moved by alter to 5 us to 6 us after each event.
Vwindow window 0 dc 0 pulse(0 0 1 12.5n 12.5n 12.5n 50n 20)
Rwindow window 0 1k
.option noinit

.control
set num_threads=1
* only what the figures read, because a millisecond ramp keeps tens of thousands of points
save v(in) v(x1.a) v(x1.b) v(x1.xb) v(vdd) v(vcm) i(vdd)
.endc
.include $ROOT/benches/biquad/power_up.inc
.control
op
.endc
.include $ROOT/benches/biquad/op_check.inc
.control
let supply = v(vdd)
let half = v(vcm)
set supply = $&supply
set half = $&half

* Both X loops must hold at the quiescent point, or every figure below is taken against a latched state.
let error_a = abs(v(in) - v(x1.b))
let error_b = abs(v(x1.xb) - v(x1.a))
let quiescent_error_mv = (error_a + error_b + abs(error_a - error_b))/2*1e3
echo quiescent_error_mv = $&quiescent_error_mv

* trapezoidal transients
option method=trap
.endc
.include $ROOT/benches/biquad/release.inc
.control
set slowest = $released

* VDD, VCM and IBIAS from 0 V, every node starting at 0 V
* A ramp takes a 100 ns step ceiling, and the window holds the judged microsecond to 12.5 ns. At 50 ns
* no ramp figure moved by more than 0.02 uV at tt 1.2 V or at ss 1.08 V and -40 C.
foreach ramp 30u 100u 300u 1m
  let start = $ramp + 5u
  let stop = $ramp + 6u
  set start = $&start
  set stop = $&stop
  alter @vdd[pwl] = [ 0 0 $ramp $supply ]
  alter @vcm[pwl] = [ 0 0 $ramp $half ]
  alter @ib[pwl] = [ 0 0 $ramp 1u ]
  alter @vwindow[pulse] = [ 0 0 $start 12.5n 12.5n 12.5n 50n 20 ]
  tran 5n $stop 0 100n uic
  let window = time ge $start
  let error_a = abs(v(x1.a) - $op_a_v)
  let error_b = abs(v(x1.b) - $op_b_v)
  let found = vecmax((error_a + error_b + abs(error_a - error_b))/2*window)*1e3
  echo recover_ramp_{$ramp}_mv = $&found
  if found > $slowest
    set slowest = $&found
  end
end
echo recover_slow_mv = $slowest

* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
