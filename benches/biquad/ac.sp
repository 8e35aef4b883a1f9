* Biquad LP, BP and HP responses with every output held at VCM, against equation (2) from this corner's R and C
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
Vr1 r1 0 dc 0 ac 0
Vr2 r2 0 dc 0 ac 0
Xr r1 0 r2 0 0 res_w2p85_l6p92_s2_n2
Vc1 c1 0 dc 0 ac 0
Vc2 c2 0 dc 0 ac 0
Xc c1 0 c2 0 0 mim_8x8_w24p85_l24p85_ring

.control
set num_threads=1
* straight to the transient operating point, as the mc bench does
optran 0 0 0 100n 10u 0

* passives at f0
alter @vr1[acmag] = 1
alter @vr2[acmag] = 1
alter @vc1[acmag] = 1
alter @vc2[acmag] = 1
ac lin 1 1.5915e6 1.5915e6
let r1_ohm = 1/mag(i(vr1))
let r2_ohm = 1/mag(i(vr2))
let c1_pf = mag(i(vc1))/(2*pi*1.5915e6)*1e12
let c2_pf = mag(i(vc2))/(2*pi*1.5915e6)*1e12
let g1 = 1/r1_ohm
let g2 = 1/r2_ohm
let c1 = c1_pf*1e-12
let c2 = c2_pf*1e-12
let f_ideal = sqrt(g1*g2/(c1*c2))/(2*pi)
let f_ideal_mhz = f_ideal/1e6
echo r1_ohm = $&r1_ohm
echo r2_ohm = $&r2_ohm
echo c1_pf = $&c1_pf
echo c2_pf = $&c2_pf
echo f_ideal_mhz = $&f_ideal_mhz
* each analysis starts a new plot, so the values travel as variables
set g1 = $&g1
set g2 = $&g2
set c1 = $&c1
set c2 = $&c2
set f_ideal = $&f_ideal
alter @vr1[acmag] = 0
alter @vr2[acmag] = 0
alter @vc1[acmag] = 0
alter @vc2[acmag] = 0

* f0 at the BP tap's first peak, Q from its half-power points on either side
ac dec 400 159.15e3 15.915e6
let bp = mag(i(vbp))
let slope = deriv(bp)
meas ac f0 when slope=0 fall=1
meas ac bp_peak find bp at=f0
let half = bp_peak/sqrt(2)
meas ac f_low when bp=half rise=1
meas ac f_high when bp=half fall=1
let f0_mhz = f0/1e6
let f0_ratio = f0/$f_ideal
let q = f0/(f_high - f_low)
echo f0_mhz = $&f0_mhz
echo f0_ratio = $&f0_ratio
echo q = $&q
echo bp_gain = $&bp_peak
* for the Monte Carlo row, which runs this deck as its mc bench
let f0_q_pass = (f0_ratio ge 0.95) & (f0_ratio le 1.05) & (q ge 0.9) & (q le 1.1)
echo f0_q_pass = $&f0_q_pass

* gains at f0/100, f0/10, 2 f0 and 10 f0 against equation (2)
let fl = $f_ideal/100
set fl = $&fl
ac lin 1 $fl $fl
let s = j(2*pi*$fl)
let d = s*s*$c1*$c2 + s*$c1*$g2 + $g1*$g2
let lp_gain = mag(i(vlp))/mag($g1*$g2/d)
echo lp_gain = $&lp_gain
let fr = $f_ideal/10
set fr = $&fr
ac lin 1 $fr $fr
let hp_rejection = mag(i(vhp))
echo hp_rejection = $&hp_rejection
let fh = 2*$f_ideal
set fh = $&fh
ac lin 1 $fh $fh
let s = j(2*pi*$fh)
let d = s*s*$c1*$c2 + s*$c1*$g2 + $g1*$g2
let hp_gain = mag(i(vhp))/mag(s*s*$c1*$c2/d)
echo hp_gain = $&hp_gain
let ft = 10*$f_ideal
set ft = $&ft
ac lin 1 $ft $ft
let lp_rejection = mag(i(vlp))
echo lp_rejection = $&lp_rejection
.endc
.end
