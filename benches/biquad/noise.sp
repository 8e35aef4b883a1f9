* Biquad input-referred and output current noise of the BP and LP taps, and the dynamic range at 10 uA peak
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib vdd ibias 1u
Cin in 0 0.5p
Iin 0 in dc 0 ac 1
Vlp lp vcm 0
Vbp bp vcm 0
Vhp hp vcm 0
X1 in lp bp hp vcm ibias vdd 0 biquad

* 1 V per A, so that the output noise in volts reads as amperes
Hbp bp_sense 0 Vbp 1
Hlp lp_sense 0 Vlp 1

.control
set num_threads=1
.endc
.include $ROOT/benches/biquad/power_up.inc
.control
op
.endc
.include $ROOT/benches/biquad/op_check.inc
.control

* The kit's poly resistor body is a behavioural resistor, which ngspice treats as noiseless, so only the
* resistor heads add noise. With linear bodies these figures rise by about 1 % at tt 1.2 V.
* Each analysis repeats the power-up and leaves two plots, the integrated noise after the densities.
* BP and LP from 10 kHz to 10 MHz
noise v(bp_sense) iin dec 100 10k 10meg
let bp_noise_na = onoise_total*1e9
let dynamic_range_db = 20*log10(7.071u/onoise_total)
echo bp_noise_na = $&bp_noise_na
echo dynamic_range_db = $&dynamic_range_db
noise v(lp_sense) iin dec 100 10k 10meg
let lp_noise_na = onoise_total*1e9
echo lp_noise_na = $&lp_noise_na

* Densities at f0, input-referred through the BP tap. A single point leaves no integrated plot, so the
* densities are the current plot here.
noise v(bp_sense) iin lin 1 1.5915e6 1.5915e6
let inoise_f0_pa = inoise_spectrum*1e12
let bp_noise_f0_pa = onoise_spectrum*1e12
echo inoise_f0_pa = $&inoise_f0_pa
echo bp_noise_f0_pa = $&bp_noise_f0_pa

* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
