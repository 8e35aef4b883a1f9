* Biquad recovery from 50 uA overload pulses, supply ramps, a late bias and nodes a and b released at the rails
* The supplies start flat for the operating point and are ramped later by alter.
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vcm vcm 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})
Ib vdd ibias dc 1u pwl(0 1u 1 1u)
Cin in 0 0.5p
Iin 0 in dc 0 pwl(0 0 1 0)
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
.endc
.include $ROOT/benches/biquad/power_up.inc
.control
op
.endc
.include $ROOT/benches/biquad/op_check.inc
.control
let node_a = v(x1.a)
let node_b = v(x1.b)
let supply = v(vdd)
let half = v(vcm)
set node_a = $&node_a
set node_b = $&node_b
set supply = $&supply
set half = $&half

* Both X loops must hold at the quiescent point, or every figure below is taken against a latched state.
let error_a = abs(v(in) - v(x1.b))
let error_b = abs(v(x1.xb) - v(x1.a))
let quiescent_error_mv = (error_a + error_b + abs(error_a - error_b))/2*1e3
echo quiescent_error_mv = $&quiescent_error_mv

* 50 uA into and then out of IN for 2 us
* Each figure is the larger deviation of a and b from 5 us to 6 us after the disturbance ends, so that a
* node held at a rail or a loop still ringing shows as a large figure.
alter @vwindow[pulse] = [ 0 0 7.1u 12.5n 12.5n 12.5n 50n 20 ]
set names = ( in out )
set pulse = 0
foreach amplitude 50u -50u
  alter @iin[pwl] = [ 0 0 0.1u 0 0.101u $amplitude 2.1u $amplitude 2.101u 0 ]
  * trapezoidal, from a power-up of its own
  option method=trap
  tran 5n 8.1u 0 20n
  * its own power-up must land on the checked operating point, 1 mV in all on IN, a and b
  let start_mv = 1e3*abs(v(in)[0] - $op_in_v)
  let start_mv = start_mv + 1e3*abs(v(x1.a)[0] - $op_a_v) + 1e3*abs(v(x1.b)[0] - $op_b_v)
  let op_physical = $op_physical & (start_mv le 1)
  echo op_physical = $&op_physical
  let window = time ge 7.1u
  let error_a = abs(v(x1.a) - $node_a)
  let error_b = abs(v(x1.b) - $node_b)
  let found = vecmax((error_a + error_b + abs(error_a - error_b))/2*window)*1e3
  echo recover_pulse_{$names[1]}_mv = $&found
  shift names
  let larger = found
  if $pulse > found
    let larger = $pulse
  end
  set pulse = $&larger
end
echo recover_pulse_mv = $pulse

* VDD, VCM and IBIAS from 0 in 1 us and in 10 us, every node starting at 0 V, coarse steps until the
* judged window
alter @iin[pwl] = [ 0 0 1 0 ]
set ramps = $pulse
foreach ramp 1u 10u
  let start = $ramp + 5u
  let stop = $ramp + 6u
  set start = $&start
  set stop = $&stop
  alter @vdd[pwl] = [ 0 0 $ramp $supply ]
  alter @vcm[pwl] = [ 0 0 $ramp $half ]
  alter @ib[pwl] = [ 0 0 $ramp 1u ]
  alter @vwindow[pulse] = [ 0 0 $start 12.5n 12.5n 12.5n 50n 20 ]
  tran 5n $stop 0 50n uic
  let window = time ge $start
  let error_a = abs(v(x1.a) - $node_a)
  let error_b = abs(v(x1.b) - $node_b)
  let found = vecmax((error_a + error_b + abs(error_a - error_b))/2*window)*1e3
  echo recover_ramp_{$ramp}_mv = $&found
  if found > $ramps
    set ramps = $&found
  end
end

* VDD and VCM from 0 in 10 us, IBIAS from 20 us to 21 us, judged 5 us after it has arrived
alter @vdd[pwl] = [ 0 0 10u $supply ]
alter @vcm[pwl] = [ 0 0 10u $half ]
alter @ib[pwl] = [ 0 0 20u 0 21u 1u ]
alter @vwindow[pulse] = [ 0 0 26u 12.5n 12.5n 12.5n 50n 20 ]
tran 5n 27u 0 50n uic
let window = time ge 26u
let error_a = abs(v(x1.a) - $node_a)
let error_b = abs(v(x1.b) - $node_b)
let recover_late_bias_mv = vecmax((error_a + error_b + abs(error_a - error_b))/2*window)*1e3
echo recover_late_bias_mv = $&recover_late_bias_mv

let recover_mv = recover_late_bias_mv
if $ramps > recover_mv
  let recover_mv = $ramps
end
echo recover_mv = $&recover_mv

.endc
.include $ROOT/benches/biquad/release.inc
.control

* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
