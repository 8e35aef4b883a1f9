* Biquad outside the specification's rows: LP open, VCM through 100 Ohm, -10 uA and +10 uA of DC input, C_IN
Vdd vdd 0 {vdd}
* The loads hold their taps on the block's VCM net, behind Rvcm, as a shared reference would.
Vcm vcmref 0 {vdd/2}
Rvcm vcmref vcm 1m
Ib vdd ibias 1u
Cin in 0 0.5p
Iin 0 in dc 0 ac 1
* LP load, 1 mOhm held or 1 TOhm open
Vlp lp lpload 0
Rlp lpload vcm 1m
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

foreach case lp_open vcm_100 dc_minus_10u dc_plus_10u cin_0p cin_1p cin_2p
  * LP held, VCM ideal, no DC input, 0.5 pF at IN, and the sweep of the ac bench
  alter rlp = 1m
  alter rvcm = 1m
  alter iin = 0
  alter cin = 0.5p
  set start = 159.15e3
  set held = 1

  * With LP open G1 is about 1/(1.01 MOhm), so f0 falls near 160 kHz and Q near 0.1.
  strcmp differs "$case" lp_open
  if $differs = 0
    alter rlp = 1e12
    set start = 1.5915e3
    set held = 0
  end
  strcmp differs "$case" vcm_100
  if $differs = 0
    alter rvcm = 100
  end
  strcmp differs "$case" dc_minus_10u
  if $differs = 0
    alter iin = -10u
  end
  strcmp differs "$case" dc_plus_10u
  if $differs = 0
    alter iin = 10u
  end
  strcmp differs "$case" cin_0p
  if $differs = 0
    alter cin = 1f
  end
  strcmp differs "$case" cin_1p
  if $differs = 0
    alter cin = 1p
  end
  strcmp differs "$case" cin_2p
  if $differs = 0
    alter cin = 2p
  end

  * DC voltages, and the LP current where LP is held
  op
  let in_v = v(in)
  let a_v = v(x1.a)
  let b_v = v(x1.b)
  echo {$case}_in_v = $&in_v
  echo {$case}_a_v = $&a_v
  echo {$case}_b_v = $&b_v
  if $held = 1
    let lp_ua = i(vlp)*1e6
    echo {$case}_lp_ua = $&lp_ua
  end

  * f0 at the BP tap's first peak, Q from its half-power points on either side
  * A case that loses the peak prints its f0, Q and gain as failed and goes on to the next.
  * A failed measure leaves its vector as it was, so each is preset to 0 and tested before use.
  * The measures write to /dev/null because their names repeat in every case.
  ac dec 400 $start 15.915e6
  let bp = mag(i(vbp))
  let slope = deriv(bp)
  let f0 = 0
  let f_low = 0
  let f_high = 0
  meas ac f0 when slope=0 fall=1 > /dev/null
  if f0 > 0
    meas ac bp_peak find bp at=f0 > /dev/null
    let half = bp_peak/sqrt(2)
    meas ac f_low when bp=half rise=1 > /dev/null
    meas ac f_high when bp=half fall=1 > /dev/null
    let f0_mhz = f0/1e6
    echo {$case}_f0_mhz = $&f0_mhz
    echo {$case}_bp_gain = $&bp_peak
  else
    echo {$case}_f0_mhz = failed
    echo {$case}_bp_gain = failed
  end
  if (f_low > 0) & (f_high > 0)
    let q = f0/(f_high - f_low)
    echo {$case}_q = $&q
  else
    echo {$case}_q = failed
  end
end

* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)
rusage totalcputime
shell cat /proc/$$/stat
.endc
.end
