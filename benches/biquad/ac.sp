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

* Lone R1 and C1 as drawn: two 2.85 by 6.92 um bars in series, eight 24.85 um MiM units in parallel.
* mult=1e6 scales the kit's mismatch term by 1e-3, so that a mismatch sample's ideal f0 comes from the
* corner's passives and carries no second draw of their mismatch.
Vr r 0 dc 0 ac 1
Xr_bar1 r r_mid 0 sky130_fd_pr__res_xhigh_po_2p85 l=6.92 mult=1e6
Xr_bar2 r_mid 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=6.92 mult=1e6
Vc c 0 dc 0 ac 1
Xc_unit1 c 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1e6
Xc_unit2 c 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1e6
Xc_unit3 c 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1e6
Xc_unit4 c 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1e6
Xc_unit5 c 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1e6
Xc_unit6 c 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1e6
Xc_unit7 c 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1e6
Xc_unit8 c 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1e6

.control
set num_threads=1
.endc
.include $ROOT/benches/biquad/power_up.inc
.control

* One sweep holds every figure, because each analysis repeats the 10 us power-up.
* The passives and the filter share it: they meet only at ground.
ac dec 400 10e3 20e6
setplot op1
.endc
.include $ROOT/benches/biquad/op_check.inc
.control
setplot ac1

* passives at 1.5915 MHz
let r_mag = mag(i(vr))
let c_mag = mag(i(vc))
meas ac r_at find r_mag at=1.5915e6
meas ac c_at find c_mag at=1.5915e6
let r1_ohm = 1/r_at
let c1_pf = c_at/(2*pi*1.5915e6)*1e12
let g1 = 1/r1_ohm
let c1 = c1_pf*1e-12
let f_ideal = g1/(2*pi*c1)
let f_ideal_mhz = f_ideal/1e6
echo r1_ohm = $&r1_ohm
echo c1_pf = $&c1_pf
echo f_ideal_mhz = $&f_ideal_mhz

* f0 at the BP tap's first peak, Q from its half-power points on either side
* A response that loses its peak or a half-power point prints f0_ratio, q and f0_q_pass as 0.
let bp = mag(i(vbp))
let slope = deriv(bp)
let f0 = 0
let f_low = 0
let f_high = 0
meas ac f0 when slope=0 fall=1
let bp_peak = 0
if f0 > 0
  meas ac bp_peak find bp at=f0
  let half = bp_peak/sqrt(2)
  meas ac f_low when bp=half rise=1
  meas ac f_high when bp=half fall=1
end
let found = (f0 gt 0) & (f_low gt 0) & (f_high gt f_low)
let f0_mhz = f0/1e6
let f0_ratio = f0/f_ideal
let q = found*f0/(f_high - f_low + (1 - found))
echo f0_mhz = $&f0_mhz
echo f0_ratio = $&f0_ratio
echo q = $&q
echo bp_gain = $&bp_peak
* for the Monte Carlo row, which runs this deck as its mc bench
let f0_q_pass = $op_physical & found & (f0_ratio ge 0.95) & (f0_ratio le 1.05) & (q ge 0.9) & (q le 1.1)
echo f0_q_pass = $&f0_q_pass

* gains at f0/100, f0/10, 2 f0 and 10 f0 against equation (2), with R1 = R2 and C1 = C2
let lp = mag(i(vlp))
let hp = mag(i(vhp))
let f_lp = f_ideal/100
meas ac lp_at find lp at=f_lp
let s = j(2*pi*f_lp)
let lp_gain = lp_at/mag(g1*g1/(s*s*c1*c1 + s*c1*g1 + g1*g1))
echo lp_gain = $&lp_gain
let f_rejection = f_ideal/10
meas ac hp_at_rejection find hp at=f_rejection
let hp_rejection = hp_at_rejection
echo hp_rejection = $&hp_rejection
let f_hp = 2*f_ideal
meas ac hp_at find hp at=f_hp
let s = j(2*pi*f_hp)
let hp_gain = hp_at/mag(s*s*c1*c1/(s*s*c1*c1 + s*c1*g1 + g1*g1))
echo hp_gain = $&hp_gain
let f_stop = 10*f_ideal
meas ac lp_at_stop find lp at=f_stop
let lp_rejection = lp_at_stop
echo lp_rejection = $&lp_rejection

* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
