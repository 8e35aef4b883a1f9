* Biquad recovery from 50 uA overload pulses and from a supply ramp, nodes a and b against the operating point
* The supplies start flat and are ramped later by alter: with a ramp in place, the operating point's
* transient fallback solves the circuit at zero supply.
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vcm vcm 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})
Ib vdd ibias dc 1u pwl(0 1u 1 1u)
Cin in 0 0.5p
Iin 0 in dc 0 pwl(0 0 1 0)
Vlp lp vcm 0
Vbp bp vcm 0
Vhp hp vcm 0
X1 in lp bp hp vcm ibias vdd 0 biquad
* filter nodes start at VCM
.nodeset v(x1.a)={vdd/2} v(x1.b)={vdd/2} v(x1.xb)={vdd/2} v(in)={vdd/2}
.option noinit

.control
set num_threads=1

* quiescent point
op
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
set names = ( in out )
set pulse = 0
foreach amplitude 50u -50u
  alter @iin[pwl] = [ 0 0 1u 0 1.001u $amplitude 3u $amplitude 3.001u 0 ]
  tran 5n 9.001u 0 5n
  let window = time ge 8.001u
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

* VDD, VCM and IBIAS from 0 in 10 us
alter @iin[pwl] = [ 0 0 1 0 ]
alter @vdd[pwl] = [ 0 0 10u $supply ]
alter @vcm[pwl] = [ 0 0 10u $half ]
alter @ib[pwl] = [ 0 0 10u 1u ]
tran 5n 16u 0 5n
let window = time ge 15u
let error_a = abs(v(x1.a) - $node_a)
let error_b = abs(v(x1.b) - $node_b)
let recover_ramp_mv = vecmax((error_a + error_b + abs(error_a - error_b))/2*window)*1e3
echo recover_ramp_mv = $&recover_ramp_mv

let recover_mv = recover_ramp_mv
if $pulse > recover_mv
  let recover_mv = $pulse
end
echo recover_mv = $&recover_mv
.endc
.end
