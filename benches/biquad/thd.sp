* Biquad THD of the BP, HP and LP output currents for a 10 uA peak input at f0, over the last four of twelve periods
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib vdd ibias 1u
Cin in 0 0.5p
Iin 0 in dc 0 sin(0 10u 1.5915e6 10u)
Vlp lp vcm 0
Vbp bp vcm 0
Vhp hp vcm 0
X1 in lp bp hp vcm ibias vdd 0 biquad

.control
set num_threads=1
* Straight to the transient operating point (no stepping, which voids some mismatch samples), then
* 10 us for the PMOS gate bias to settle before the input starts.
optran 0 0 0 100n 10u 0

* twelve periods after the settling time, 200 steps a period (8.0 % at tt 1.2 V against 8.1 % at 400)
tran 3.1416e-9 17.5401e-6 0 3.1416e-9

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
.endc
.end
