* Biquad f0 and Q in short form for the mismatch samples, f0 against equation (2) from this sample's lone R and C
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib vdd ibias 1u
Cin in 0 0.5p
Iin 0 in dc 0 ac 1
Vlp lp vcm 0
Vbp bp vcm 0
Vhp hp vcm 0
X1 in lp bp hp vcm ibias vdd 0 biquad

* lone copies of R1, R2, C1 and C2, as drawn
Vr1 r1 0 dc 0 ac 1
Vr2 r2 0 dc 0 ac 1
Xr r1 0 r2 0 0 res_w2p85_l6p92_s2_n2
Vc1 c1 0 dc 0 ac 1
Vc2 c2 0 dc 0 ac 1
Xc c1 0 c2 0 0 mim_8x8_w24p85_l24p85_ring

.control
set num_threads=1
* Straight to the transient operating point: gmin and source stepping drive the kit resistor's body
* expression out of range in some samples, and that error voids the run. The ac figures agree with
* the stepped operating point within 0.1 % at the six corners.
optran 0 0 0 100n 10u 0
ac dec 400 159.15e3 15.915e6

* Only the three figures are printed, so the measures write to /dev/null.
* A failed measure still reports itself in the log and voids the sample.

* ideal f0 from the lone copies, read at f0
let g1 = mag(i(vr1))
let g2 = mag(i(vr2))
let c1 = mag(i(vc1))/(2*pi*real(frequency))
let c2 = mag(i(vc2))/(2*pi*real(frequency))
let ideal = sqrt(g1*g2/(c1*c2))/(2*pi)
meas ac f_ideal find ideal at=1.5915e6 > /dev/null

* f0 at the BP tap's first peak, Q from its half-power points on either side
let bp = mag(i(vbp))
let slope = deriv(bp)
meas ac f0 when slope=0 fall=1 > /dev/null
meas ac bp_peak find bp at=f0 > /dev/null
let half = bp_peak/sqrt(2)
meas ac f_low when bp=half rise=1 > /dev/null
meas ac f_high when bp=half fall=1 > /dev/null

let f0_ratio = f0/f_ideal
let q = f0/(f_high - f_low)
let f0_q_pass = (f0_ratio ge 0.95) & (f0_ratio le 1.05) & (q ge 0.9) & (q le 1.1)
echo f0_ratio = $&f0_ratio
echo q = $&q
echo f0_q_pass = $&f0_q_pass
.endc
.end
