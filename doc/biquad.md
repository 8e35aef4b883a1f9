# Biquad

The biquad is the single-input filter of "Current-Mode Biquad Filters Employing
Single FDCCII" (Section 2, Fig. 2) with R1 = R2 = 10 kOhm and C1 = C2 = 10 pF,
so f0 = 1.592 MHz and Q = 1. It is one FDCCII without ZAP (fdccii_nozap), the
passive arrays of the primitive library and three compensation elements that
offset the conveyor's lag at f0. The conveyor is the second version of the
FDCCII sizing document: a folded input stage, class-AB outputs, copies and
folds at L 1 um, and BP taken straight from port B's output gates.
barnacle/blocks/biquad.py writes the netlist, and every row is measured on the
schematic because the layout is step 6.

## Connection

| net | connected to |
|---|---|
| IN (XA) | input current, R1 to LP, 0.5 pF of pad and wiring (bench) |
| xb (XB) | R2 to VCM |
| b | C1 through R_b to VSS, Y1, Y4, ZB+ |
| a | C2 through R_a to VSS, C_a to VSS, Y2, Y3, ZA-, ZB- |
| LP | R1's lower end, 1 MOhm to VCM |
| BP | ZBPC |
| HP | ZANC and ZBNC |

## Pins

| pin | use |
|---|---|
| IN | current input into XA |
| LP | R1's lower end; the load must hold it at VCM |
| BP, HP | high-impedance current outputs, into a load held at VCM |
| VCM | analog ground, VDD/2 |
| IBIAS | 1 uA bias current in |
| VDD, VSS | 1.08 V to 1.2 V supply |

## Devices

| element | cell | value (tt) | purpose |
|---|---|---|---|
| R1, R2 | res_w2p85_l6p92_s2_n2 | 10.0 kOhm each | filter |
| C1, C2 | mim_8x8_w24p85_l24p85_ring | 10.0 pF each | filter |
| LP hold | res_w0p35_l13p5_s10_n1 | about 1 MOhm | DC feedback for node b with LP open |
| R_a | res_w2p85_l1p6_s1_n1 | about 1.15 kOhm | lead on node a, in series with C2 |
| R_b | res_w2p85_l0p985_s1_n1 | about 0.71 kOhm | lead on node b, in series with C1 |
| C_a | mim_2_w17p015_l17p015 | about 1.2 pF | brings f0 back after the leads |
| C_c (in the conveyor, each port) | mim_1_w8_l8 | 133 fF | Ahuja capacitor, X into the fold node |

## Compensation

The X ports follow their Y inputs with a lag at f0, and the folds add their
own lag to alpha_an and alpha_bn. Left alone, that lag sits in the damping loop
(node a, XB, ZB-) and in the loop that sets f0 (node b, XA, ZA-, node a, XB,
ZB+), so Q and f0 both rise. A resistor in series with each integrating
capacitor gives that node a lead of atan(w R C). R_a cancels the damping loop's
lag and R_b the rest of the f0 loop's. A lead also lifts the loop gain at f0,
and C_a on node a takes f0 back.

The three values come from `make compensation`. It scales both leads together
and sets C_a's area by Newton steps, so that the middle of f0_ratio's spread and
the middle of Q's spread both sit at 1. The spread is taken over the six
corners at -40, 27 and 85 C (18 ac runs) and the 40-sample mean of each 1.08 V
corner, so the mismatch shift of the mean counts as well. Its last run gives
f0_ratio 0.963 to 1.037 and Q 0.953 to 1.047, each centred within 0.0001.
Centred over the six corners at 27 C alone, as in the conveyor study, the
design left Q at 1.083 at ss 1.08 V -40 C (folded_short_bp25).

Compensation can't reach bp_gain and hp_gain. Both taps are copies outside the
filter loop, and the leads that correct the loop's phase lift the BP tap's
peak (1.018 to 1.062) and keep node a from falling above f0, which leaves the
HP tap high at 2 f0 (1.108 to 1.129). No compensation that was tried brought
either row inside its limits:

| attempt | leads, C_a | bp_gain | hp_gain | Q |
|---|---|---|---|---|
| first version, kept | R_a 2.35 kOhm, R_b 1.45 kOhm, 2.0 pF | 1.056 to 1.181 | 1.239 to 1.358 | 0.974 to 1.045 |
| folded_short_bp25, centred at 27 C | R_a 1.08 kOhm, R_b 0.66 kOhm, 1.2 pF | 1.028 to 1.069 | 1.107 to 1.146 | 0.958 to 1.042 |
| chosen, centred over the spread | R_a 1.15 kOhm, R_b 0.71 kOhm, 1.2 pF | 1.018 to 1.062 | 1.108 to 1.129 | 0.953 to 1.013 |

The gain rows stay on signoff/pending with these figures. Closing them needs a
tap whose copy carries the same lead as the node it copies, which no attempt
built.

## Results on the schematic

| row | limit | worst | where | range | status |
|---|---|---|---|---|---|
| supply_current | at most 60 uA | 56.12 uA | ff 1.2 V | 52.14 to 56.12 | met |
| f0_ratio | 0.95 to 1.05 | 0.9870 | ss 1.08 V | 0.9870 to 1.0091 | met |
| q | 0.9 to 1.1 | 0.9531 | ff 1.2 V | 0.9531 to 1.0133 | met |
| thd_bp | at most 1 % | 3.83 % | ss 1.08 V | 0.81 to 3.83 | missed |
| zout_bp | at least 1 MOhm | 1.111 MOhm | ff 1.08 V | 1.111 to 1.247 | met |
| zout_hp | at least 1 MOhm | 0.532 MOhm | ff 1.08 V | 0.532 to 0.621 | missed |
| mc_f0_q | at least 0.95 | 0.575 | ss 1.08 V | 0.575 to 0.65 | missed |
| lp_offset (stretch) | at most 100 nA | 226.8 nA | ff 1.2 V | 9.5 to 226.8 | missed |
| thd_bp_mc (stretch) | at most 1 % | 2.86 % | tt 1.2 V, sample 1 | 0.78 to 2.86 | missed |
| lp_gain | 0.95 to 1.05 | 0.9818 | ff 1.08 V | 0.9818 to 0.9841 | met |
| bp_gain | 0.95 to 1.05 | 1.062 | ss 1.08 V | 1.018 to 1.062 | missed |
| hp_gain | 0.95 to 1.05 | 1.129 | ff 1.08 V | 1.108 to 1.129 | missed |
| hp_rejection | at most 0.02 | 0.0112 | ff 1.08 V | 0.0112 | met |
| lp_rejection (stretch) | at most 0.02 | 2.57 | ff 1.2 V | 1.85 to 2.57 | missed |
| settle | at most 3 us | 50.0 us | every corner | | missed |
| ringing_open | at most 0.1 mV | 587 mV | ff 1.2 V | 445 to 587 | missed |
| recover | at most 20 mV | 0.056 mV | ss 1.2 V | 0.009 to 0.056 | met |
| recover_release | at most 20 mV | 0.121 mV | tt 1.2 V | 0.087 to 0.121 | met |
| recover_slow_cold, recover_slow_hot | at most 20 mV | 0.379 mV | ss 1.08 V -40 C | 0.203 and 0.379 | met |
| pm | at least 45 degrees | -211 degrees | ss 1.2 V | -211 to -132 | missed |
| pm_2p | at least 45 degrees | -82.8 degrees | ff 1.2 V | -82.8 to -70.1 | missed |
| loop_lock | at most 20 mV | 0.18 mV | ss 1.08 V | 0.14 to 0.18 | met |
| loop_lock_temps | at most 20 mV | 0.33 mV | ss 1.08 V 85 C | 0.06 to 0.33 | met |
| f0_ratio_temps | 0.95 to 1.05 | 0.9628 | ss 1.08 V -40 C | 0.9628 to 1.0372 | met |
| q_temps | 0.9 to 1.1 | 1.0467 | ss 1.08 V -40 C | 0.9551 to 1.0467 | met |
| sat_margin | at least 50 mV | -57.7 mV | ss 1.08 V -40 C | -57.7 to -9.2 | missed |
| mc_f0_sigma | at most 1.5 % | 5.06 % | ss 1.08 V | 5.03 to 5.06 | missed |
| mc_q_mean | 0.985 to 1.015 | 1.0384 | ss 1.08 V | 0.9974 to 1.0384 | missed |
| mc_q_sigma | at most 3.5 % | 8.53 % | ss 1.08 V | 7.96 to 8.53 | missed |
| mc_f0_mean (stretch) | 0.98 to 1.02 | 1.0105 | ff 1.08 V | 0.9936 to 1.0105 | met |
| supply_spread_1v20 (stretch) | at most 60 uA | 61.8 uA | tt 1.2 V, sample 9 | 47.0 to 61.8 | missed |
| supply_spread_1v08 (stretch) | at most 60 uA | 62.3 uA | ff 1.08 V, sample 9 | 44.3 to 62.3 | missed |
| op_ac to op_sat | 1 | 1 | every corner, temperature and sample | | met |

The first seven rows are the specification's, the rest are the project's own
(signoff/biquad_rows.toml and signoff/biquad.toml). "met" means met on the
schematic, and every row stays on signoff/pending until the layout and its
extraction exist. The figures come from `signoff run signoff/biquad.toml` in
`.ci/run` on commit ab1ba06 (schematic, six corners, -40, 27 and 85 C where a
row asks, 40 samples for the Monte Carlo rows), which gave the same table as
the run of the same netlists before that commit.

With the primitives' extracted netlists in place of their schematics, Q already
falls under 0.9 at most corners, every output carries a resonance above f0 that
is larger than BP's gain at f0, and some mismatch samples oscillate, so every
figure here is a schematic figure. In that run (the ac bench and a transient
with no input but a 10 nA kick, outside CI on commit 56da75f, each primitive
from the netlist that `signoff run signoff/primitives.toml` extracts), Q reads
0.823 to 0.917 at 27 C, 0.923 to 1.070 at -40 C and 0.240 to 0.285 at 85 C,
f0_ratio 1.015 to 1.032 at 27 C, 0.966 to 0.979 at -40 C and 1.069 to 1.090 at
85 C, BP peaks again at 6.2 to 6.8 MHz with 1.36 to 2.23 times its gain near f0,
and the gains of LP and HP reach 3.2 to 4.7 and 3.7 to 6.3 above 3 f0. Mismatch
sample 9 oscillates at tt 1.2 V (BP 12 uA peak to peak, VDD 75 uA); the
transient's other samples and corners were stopped unfinished. The fold-source
bank (bank_p_1x3x3x3x3_w1_l4_f4) runs its drain tracks side by side and couples
each neighbouring pair by 24.3 fF, which puts 24 fF across each port's folded
input (fm to fg) and between the ports (fg_A to fm_B). Without those four
capacitors Q reads 0.932 to 1.032 at 27 C. No bench of the biquad or the
conveyor runs the primitives' extracted netlists.

The supply's spread beside its row comes from each sample's own operating
point in the thd_mc and mc runs: 47.0 to 61.8 uA at tt 1.2 V (mean 53.8 uA,
sigma 3.5 uA), and at 1.08 V 45.6 to 59.8 uA (tt), 44.3 to 57.5 uA (ss) and
47.1 to 62.3 uA (ff). Five of the 40 samples at tt 1.2 V draw more than 60 uA.

The ideal f0 comes from a lone copy of R1 and of C1 in the ac deck, drawn from
the kit's devices with the filter's geometry. They read 10.00 kOhm and 10.00 pF
at every corner, because no signoff corner sets the resistor or capacitor
corner. Their mult of 1e6 scales the kit's mismatch term by 1e-3, so in a
mismatch sample the ideal f0 is the corner's and f0_ratio carries only the
filter's own mismatch (fifth review, finding 26).

## Temperature and power-up

The first version latched at 85 C at tt 1.2 V, ff 1.2 V and ff 1.08 V, and
after slow supply ramps at ss 1.08 V -40 C. The folded input stage keeps both X
loops closed at every corner and temperature. The table gives f0_ratio, Q and
the least Vds - Vdsat at the quiescent point and with node b 0.1 V under VCM
(the trough of the THD row's signal).

| corner | f0_ratio -40, 27, 85 C | Q -40, 27, 85 C | least margin, quiescent, -40, 27, 85 C (mV) | at the trough, -40 C (mV) | loop error, 85 C (mV) |
|---|---|---|---|---|---|
| tt 1.2 V | 0.972, 1.001, 1.028 | 0.974, 0.970, 0.972 | -13.2, -20.3, -26.5 | -13.2 | 0.21 |
| tt 1.08 V | 0.965, 0.995, 1.022 | 0.997, 0.992, 1.002 | -15.8, -22.7, -28.8 | -24.7 | 0.29 |
| ss 1.2 V | 0.966, 0.994, 1.021 | 0.994, 0.986, 0.988 | -17.6, -25.0, -31.9 | -29.0 | 0.22 |
| ss 1.08 V | 0.963, 0.987, 1.013 | 1.047, 1.013, 1.024 | -20.1, -27.4, -34.2 | -57.7 | 0.33 |
| ff 1.2 V | 0.980, 1.009, 1.037 | 0.956, 0.953, 0.955 | -9.1, -15.9, -21.3 | -9.2 | 0.22 |
| ff 1.08 V | 0.973, 1.003, 1.033 | 0.975, 0.974, 0.983 | -11.7, -18.3, -23.6 | -11.7 | 0.28 |

Every ramp, pulse, late bias and release comes back within 0.4 mV 5 us after
it ends (recover bench at the six corners at 27 C, startup bench at ss 1.08 V
-40 C and ff 1.2 V 85 C):

| event | worst error after 5 us | where |
|---|---|---|
| supply ramp from 0 in 1 us | 0.031 mV | tt 1.2 V |
| supply ramp from 0 in 10 us | 0.0005 mV | every corner |
| IBIAS 20 us after VDD | 0.056 mV | ss 1.2 V |
| 50 uA into or out of IN for 2 us | 0.002 mV | ss 1.2 V |
| a and b released from each rail pair | 0.121 mV | tt and ff 1.2 V |
| ramps of 30 us, 100 us, 300 us and 1 ms | 0.002 mV | ff 1.2 V 85 C |
| release from each rail pair at the crossings | 0.379 mV | ss 1.08 V -40 C, both at VSS |

At the passive corners f0 leaves its row with the high resistor and capacitor
corners at -40 C at tt 1.08 V, ss 1.2 V and ss 1.08 V (0.940 to 0.945), and with
the low ones at 85 C at every corner (1.086 to 1.112) and at 27 C at tt and ff
(1.051 to 1.065); Q falls under 0.9 only at ff 1.2 V 85 C with the low ones
(0.886). The compensation is centred at the nominal resistor and capacitor
corner, which every signoff corner uses. The table comes from the ac bench on
the schematic with both passive corners set together, 36 runs outside CI on
commit 56da75f; f0_ratio is over the ideal f0 from the same corner's R and C.

| corner | high R and C: f0_ratio -40, 27, 85 C | Q -40, 27, 85 C | low R and C: f0_ratio -40, 27, 85 C | Q -40, 27, 85 C |
|---|---|---|---|---|
| tt 1.2 V | 0.953, 0.974, 0.993 | 0.963, 0.961, 0.967 | 1.011, 1.057, 1.102 | 0.978, 0.951, 0.908 |
| tt 1.08 V | 0.944, 0.967, 0.986 | 0.982, 0.979, 0.988 | 1.006, 1.051, 1.097 | 1.009, 0.986, 0.974 |
| ss 1.2 V | 0.945, 0.967, 0.986 | 0.981, 0.976, 0.981 | 1.006, 1.049, 1.094 | 1.003, 0.972, 0.930 |
| ss 1.08 V | 0.940, 0.959, 0.977 | 1.022, 0.997, 1.006 | 1.007, 1.044, 1.086 | 1.084, 1.016, 1.011 |
| ff 1.2 V | 0.961, 0.982, 1.002 | 0.947, 0.946, 0.951 | 1.019, 1.065, 1.112 | 0.957, 0.930, 0.886 |
| ff 1.08 V | 0.953, 0.975, 0.997 | 0.962, 0.963, 0.971 | 1.013, 1.060, 1.109 | 0.981, 0.960, 0.946 |

## Saturation margin

The plan asks every transistor of the signal path and the bias for at least
50 mV of Vds over Vdsat at every corner and temperature. The sat bench prints
each conveyor transistor's operating point twice, at the quiescent point and
with 10 uA drawn out of IN, and benches/biquad/sat_margin.py names the least.
No point reaches the row. At the quiescent point the least device is the bias
mirror's leg into a servo tail at every corner: the servo pair's sources sit
only 60 to 85 mV above VSS, so that leg runs at -9 to -34 mV. At node b's
trough at ss 1.08 V -40 C the leg into an input tail sits at 23 mV of Vds
against 81 mV of Vdsat (fifth review, finding 25).

| attempt | least at the quiescent point | least at the trough | cost |
|---|---|---|---|
| chosen | -34 mV (servo tail, ss 1.08 V 85 C) | -58 mV (input tail, ss 1.08 V -40 C) | |
| servo pair four times as wide (servo_wide) | -12 mV, +3 mV at every other point | -58 mV | THD 1.97, 5.44 and 1.26 % |
| native followers of 4/0.5 um (native_narrow) | -27 mV | -65 mV | |
| both | -27 mV | -65 mV | |

The three attempts are conveyor study lines (the conveyor study document, Taken
into the biquad). A wider servo pair lifts its tail but puts its gate on the
loop node and slows the X loop. A narrower follower raises the input's shift
where it is already large and not at the cold corner. The cold trough needs
the shift that is linear in its current (a servoed current in a res_xhigh_po
level shift), which is not built, so the row stays on signoff/pending with
-57.7 mV.

## Monte Carlo

The mc row needs 38 of 40 samples with both f0_ratio and q in their limits at
each 1.08 V corner, and finding 26 of the fifth review adds its own rows: Q's
mean within 1.5 % of 1, Q sigma at most 3.5 % and f0 sigma at most 1.5 %.

| corner | samples in both rows | f0 out | Q out | f0_ratio mean | f0 sigma | Q mean | Q sigma |
|---|---|---|---|---|---|---|---|
| tt 1.08 V | 24 of 40 | 10 | 8 | 1.001 | 5.04 % | 1.017 | 8.21 % |
| ss 1.08 V | 23 of 40 | 10 | 10 | 0.994 | 5.06 % | 1.038 | 8.53 % |
| ff 1.08 V | 26 of 40 | 11 | 5 | 1.011 | 5.03 % | 0.997 | 7.96 % |
| target | 38 of 40 | | | 0.98 to 1.02 | at most 1.5 % | 0.985 to 1.015 | at most 3.5 % |

The compensation centres the middle of the spread over corners, temperatures
and the three means, so Q's mean is within 1.5 % at ff 1.08 V only (1.017 at
tt and 1.038 at ss). The spread itself is the conveyor's. With both outputs at
L 1 um each class-AB half has twice the first version's mismatch (gm/ID 16.8
in 2/1 um, 9.2 % in the NMOS half by the sizing code), and alpha spreads 3.9 to
6.7 % (FDCCII sizing document, Mismatch), so f0 spreads 5 % where the budget
allows 1.5 %. Q spreads with the phase of L_X, which follows the servo's
offset, as in the first version.

| attempt | ss 1.08 V | f0 sigma | Q sigma | Q mean | note |
|---|---|---|---|---|---|
| first version (baseline) | 32 of 40 | 2.75 % | 7.47 % | 1.039 | L 2 um outputs, latched at 85 C |
| drive (study) | 33 of 40 | 2.42 % | 6.33 % | 1.030 | first version with a stronger gate buffer, THD 9.6 % at ss |
| short_bp (study) | 27 of 40 | 4.04 % | 5.51 % | 1.007 | L 1 um outputs with the mirror input stage |
| replica (study) | 21 of 40 | 3.04 % | 7.13 % | 1.050 | Iq from a PMOS replica, no servo |
| folded_short_bp25 with single-finger follower loads | 27 of 40 | 3.58 % | 7.46 % | 1.056 | loads 13 to 31 % over their unit at tt and ss |
| chosen | 23 of 40 | 5.06 % | 8.53 % | 1.038 | |

No lever of the study reaches the row. The two with the fewest misses, the
first version and its drive attempt, keep the mirror input stage and latch at
85 C (X loop error 0.50 to 0.58 V). The follower loads
drawn in the bias unit's own 0.5 um fingers carry exactly their unit at every
corner and bring the full FDCCII under its 60 uA row, and they cost about 1.3
points of f0 sigma against one 2 um finger (the conveyor study document, Taken
into the biquad). The remaining levers are the Q trim of the plan (a switched
segment on the alpha_bn copy with static pins, searched in the mc bench) for
Q, and longer output halves for f0, which the THD row pays for. Neither is
built, so the rows stay on signoff/pending with these figures.

## Distortion

BP THD at 10 uA peak and f0 is 1.16 % (tt 1.2 V), 2.08 % (tt 1.08 V), 2.06 %
(ss 1.2 V), 3.83 % (ss 1.08 V), 0.81 % (ff 1.2 V) and 1.27 % (ff 1.08 V),
against 1 %, and 0.78 to 2.86 % over 40 samples at tt 1.2 V. The first
version gave 7.1 to 15.3 %. Its THD was the X ports' tracking error while the
class-AB halves crossed over, and speed at the crossover mends it: L 1 um on
the outputs, copies and folds, BP straight from port B's gates, and the folded
input stage, which with the short outputs took the ff corner from 15 % to
about 1 %. At ss 1.08 V port A's
NMOS gate meets the fold cascode at the sink peak, so the ss corner is the
worst.

| attempt (conveyor study) | tt 1.2 V | ss 1.08 V | ff 1.2 V | why it was not kept |
|---|---|---|---|---|
| short | 2.70 % | 3.25 % | 9.77 % | ff, and latched at ff 1.2 V 85 C |
| folded_short_bp_ahuja, 392 fF Ahuja capacitors | 1.03 % | 2.75 % | 0.90 % | Q 1.17 at ss 1.08 V -40 C |
| combined (replica bias, 392 fF) | 1.99 % | 2.13 % | 2.24 % | 15 of 40 samples |
| folded_short_bp25, port B at 2.5 uA | 1.16 % | 3.52 % | 0.88 % | zout_bp 0.949 MOhm |
| chosen | 1.16 % | 3.83 % | 0.81 % | |

The best worst-corner figure of the attempts is 2.24 % (combined), and it
gives up the Monte Carlo and operating-point rows that come before THD in the
plan's order. The row stays on signoff/pending.

## Output impedance

BP is a direct copy of port B's output devices and measures 1.11 to 1.25 MOhm
at 100 kHz. HP is ZANC and ZBNC in parallel, each a fold output at L 1 um, and
measures 0.53 to 0.62 MOhm against 1 MOhm.

| attempt | zout_bp | zout_hp |
|---|---|---|
| first version, L 2 um | 1.64 to 1.78 MOhm | 0.83 to 0.89 MOhm |
| folded_short_bp25, L 1 um, port B at 2.5 uA | 0.95 to 0.99 MOhm | 0.49 to 0.55 MOhm |
| chosen, L 1 um, port B at 2 uA | 1.11 to 1.25 MOhm | 0.53 to 0.62 MOhm |

Output resistance goes with L / I, so the row needs about 2 MOhm from each HP
copy. That is a cascode on the fold outputs or L 2 um on them, and the latter
brings back the fold's lag and the first version's THD. The cascoded fold is
not built, so zout_hp stays on signoff/pending with 0.53 MOhm.

## Stability

| case | tt 1.2 V | ss 1.08 V | ff 1.2 V |
|---|---|---|---|
| port A margin, LP held, 0.5 pF | 21.2 deg | 24.5 deg | 21.0 deg |
| port A margin, LP held, 0 pF | 33.5 deg | 35.7 deg | 33.5 deg |
| port A margin, LP held, 2 pF | -14.4 deg | -5.5 deg | -16.1 deg |
| port A margin, LP open, 0.5 pF | -128 deg | -117 deg | -131 deg |
| port B margin, every case at 0 uA of DC input | 32.0 to 34.5 deg | 35.9 to 37.5 deg | 31.7 to 34.5 deg |
| 10 uA step, LP held, settled to 1 % | 0.96 us | 0.99 us | 0.95 us |
| 0.2 uA step, LP open, ringing left after 50 us | 544 mV p-p | 447 mV p-p | 587 mV p-p |

The pm bench cuts each X loop at its sense follower's output and combines
seven ac runs by superposition. With LP open, port A sees only the capacitance
at IN and limit-cycles, as in the first version, so settle, ringing_open, pm
and pm_2p are missed. With LP held the filter settles its 10 uA step within
the 3 us row. A 242 fF or 392 fF Ahuja capacitor gives port A 47 and 69
degrees held (conveyor study, folded_short_bp_ahuja11 and folded_short_bp_ahuja),
but moves Q at ss 1.08 V -40 C to 1.13 and 1.17, and Q comes first in the plan's
order. The first version's damping network from IN to VCM lost Q to 0.77 and
0.30. The rows stay on signoff/pending.

## Datasheet

All three outputs carry the X loops' resonance above f0 (lp_rejection), and BP's
gain there can reach its gain at f0. On the schematic at 27 C, BP peaks again at
11.0 to 11.9 MHz with 0.80 to 1.07 times its gain near f0, and the gains of LP
and HP reach 1.97 to 2.62 and 2.54 to 3.79 above 3 f0 (the ac bench with those
maxima added, outside CI on commit 56da75f).

### Input

IN is not a virtual ground. XA follows Y1 - Y2 + Y3, which is node b's voltage
in this connection, so IN sits at VCM plus node b's signal (0.1 V peak at f0
for 10 uA peak) and a DC input current moves it by I R1 (conditions below).
Any capacitance at IN sits across R1 while LP is held and lowers Q. The
conditions bench powers the filter up with each C_IN:

| C_IN | tt 1.2 V | tt 1.08 V | ss 1.2 V | ss 1.08 V | ff 1.2 V | ff 1.08 V | ideal matrix |
|---|---|---|---|---|---|---|---|
| 0 pF (1 fF) | 1.037 | 1.063 | 1.055 | 1.087 | 1.019 | 1.043 | 1.000 |
| 0.5 pF (the rows) | 0.970 | 0.992 | 0.986 | 1.013 | 0.953 | 0.974 | 0.952 |
| 1 pF | 0.906 | 0.925 | 0.921 | 0.944 | 0.891 | 0.908 | 0.909 |
| 2 pF | 0.787 | 0.798 | 0.799 | 0.811 | 0.775 | 0.785 | 0.833 |

The table gives Q, and f0 rises by 2.3 to 2.9 % from 0 to 2 pF. Q stays
inside its row with 0.5 pF at every corner and with 1 pF at all but ff 1.2 V
(0.891), so the pad, the wiring and the source together may bring about
0.5 pF. With 2 pF port A also loses its margin (pm_2p, Stability). A
photodiode needs the next release's current buffer in front of IN.

### LP load

The LP current leaves through R1's lower end, and the load must hold LP at VCM.
A load resistance R_L adds to R1, and f0 and Q both go with 1 / sqrt(R1 +
R_L), so 100 Ohm costs 0.5 % of each. With LP open, G1 falls to about 1 / (1.01
MOhm) through the internal hold resistor, f0 to 0.24 MHz and Q to 0.14, and
port A limit-cycles (Stability), so LP must never be left open in use.

### Cascading

A second biquad's IN can't take the first one's LP, because IN follows its own
node b and does not hold LP at VCM (the corner of the pair falls to about half,
on the ideal matrix too). A cascade takes BP or HP into the next IN, or LP
through a current buffer. BP and HP then see the next IN's signal swing of
0.1 V peak at f0, which is 0.1 uA into BP's 1.1 MOhm (1 % of 10 uA) and 0.2 uA
into HP's 0.53 MOhm.

### Noise

`make noise` runs benches/biquad/noise.sp at the six corners. LP, BP and HP
are held at VCM, IN is driven from an ideal current source with its 0.5 pF,
and the output currents are read through 1 V/A sensors. The input-referred
figure is the BP output noise at f0 divided by the BP gain at f0. These are
datasheet figures, and no row holds them.

| corner | input-referred at f0 | BP at f0 | BP, 10 kHz to 10 MHz | LP, 10 kHz to 10 MHz | dynamic range, BP at 10 uA peak |
|---|---|---|---|---|---|
| tt 1.2 V | 21.8 pA/rtHz | 22.4 pA/rtHz | 83.7 nA rms | 79.4 nA rms | 38.5 dB |
| tt 1.08 V | 22.4 pA/rtHz | 23.4 pA/rtHz | 86.4 nA rms | 82.6 nA rms | 38.3 dB |
| ss 1.2 V | 21.8 pA/rtHz | 22.6 pA/rtHz | 84.6 nA rms | 80.5 nA rms | 38.5 dB |
| ss 1.08 V | 22.5 pA/rtHz | 23.9 pA/rtHz | 86.1 nA rms | 83.7 nA rms | 38.3 dB |
| ff 1.2 V | 21.8 pA/rtHz | 22.1 pA/rtHz | 82.7 nA rms | 78.3 nA rms | 38.6 dB |
| ff 1.08 V | 22.4 pA/rtHz | 23.2 pA/rtHz | 86.1 nA rms | 81.8 nA rms | 38.3 dB |

The figures come from `make noise` in `.ci/run` on commit ab1ba06. The kit draws each res_xhigh_po body as a behavioural resistor, which
ngspice treats as noiseless, so only the resistor heads are counted. R1 and R2
would add 1.29 pA/rtHz each in quadrature, 22.00 against 21.92 pA/rtHz at tt
1.2 V in a scratch run, so every figure is low by up to about 1 %.

Nearly all of the noise at f0 comes from the input stages of the two X loops.
Each loop holds its X port at the sum of its Y inputs, so the noise of its
pairs, fold sources, fold load and input followers appears as an error
voltage at the port. Port A's error sits at IN across R1 and becomes an input
current of v / R1. Port B's sits at XB, which follows node a, and reaches IN
through node a's capacitance (C2 and C_a, 11.2 pF) as w0 C v. The two paths are
in quadrature, so the followers on Y1 and Y2, which feed both ports, add in
power like every other source.

benches/biquad/noise_estimate.py estimates the figure at tt 1.2 V by hand from
the operating point that benches/biquad/noise_op.sp prints. Each device's
channel noise is 4kT gamma gm, referred to its port's X through the pair's gm
and the X follower's gain, and to IN through 1/R1 or w0 C. The kit's BSIM4
cards use the holistic thermal-noise model, which gives far more than the
long-channel 2/3 at these densities. Measured on lone fingers at their
quiescent voltages, gamma is 1.55 to 1.79 for the nfet_01v8_lvt pair, load and
sink fingers, 0.86 for the pfet_01v8_lvt fold sources and 1.10 for the native
followers, and the estimate uses 1.65, 0.86 and 1.10. The fold load's noise
enters below the fold cascode, which passes only 0.77 of a fold-node current
because the fold sources and the pairs shunt it with 3.0 uS against its 10 uS.

| source | noise bench, share of power at f0 | estimate, share |
|---|---|---|
| port B pairs | 20.6 % | 22.3 % |
| port A pairs | 15.6 % | 17.8 % |
| port B fold load | 12.5 % | 11.7 % |
| port A fold load | 9.5 % | 9.3 % |
| followers on Y1 and Y2 | 13.4 % | 13.4 % |
| fold sources, port B and port A | 11.5 % | 12.1 % |
| followers on XA, XB, Y3 and Y4 | 12.9 % | 13.4 % |
| outputs, Z copies and their folds | 3.1 % | left out |
| bias, fold cascodes and resistor heads | 1.0 % | left out |
| total | 21.92 pA/rtHz | 21.14 pA/rtHz |

The estimate (21.14 pA/rtHz) is 2.9 % under the bench at tt 1.2 V
(21.77 pA/rtHz), about what the output stage and the bias leave out. With
gamma at 2/3 it would give 14.7 pA/rtHz, a third short.
tests/test_noise_estimate.py runs both decks at tt 1.2 V and holds the
estimate within 25 % of the bench. The bench's shares come from ngspice's
per-device contributions in a scratch copy of the noise deck, run on the
netlist with port B at 2.5 uA and C_a of mim_2_w17p79_l17p79, whose input
stage is the same; that run read 21.92 pA/rtHz.

## Conditions

`make conditions` (`signoff sim signoff/biquad.toml conditions`) gives these
datasheet figures, and no row holds them. Each case powers up with its
condition applied. The run is `make conditions` in `.ci/run` on commit ab1ba06.

| case | corner | V(IN) | V(a) | V(b) | I(LP) | f0 | Q | BP peak |
|---|---|---|---|---|---|---|---|---|
| VCM through 100 Ohm | tt 1.2 V | 0.601 V | 0.600 V | 0.601 V | 0.11 uA | 1.584 MHz | 0.987 | 1.047 |
| VCM through 100 Ohm | ss 1.08 V | 0.540 V | 0.540 V | 0.540 V | 0.01 uA | 1.560 MHz | 1.031 | 1.081 |
| VCM through 100 Ohm | ff 1.2 V | 0.602 V | 0.600 V | 0.602 V | 0.23 uA | 1.596 MHz | 0.970 | 1.037 |
| -10 uA DC input | tt 1.2 V | 0.503 V | 0.599 V | 0.503 V | -9.73 uA | 1.594 MHz | 0.970 | 1.030 |
| -10 uA DC input | ss 1.08 V | 0.442 V | 0.539 V | 0.442 V | -9.83 uA | 1.570 MHz | 1.028 | 1.073 |
| -10 uA DC input | ff 1.2 V | 0.504 V | 0.599 V | 0.504 V | -9.60 uA | 1.606 MHz | 0.952 | 1.019 |
| +10 uA DC input | tt 1.2 V | 0.699 V | 0.601 V | 0.699 V | 9.93 uA | 1.593 MHz | 0.971 | 1.028 |
| +10 uA DC input | ss 1.08 V | 0.638 V | 0.541 V | 0.639 V | 9.84 uA | 1.570 MHz | 1.012 | 1.062 |
| +10 uA DC input | ff 1.2 V | 0.700 V | 0.601 V | 0.701 V | 10.04 uA | 1.605 MHz | 0.955 | 1.019 |
| LP open | tt 1.2 V | 0.624 V | 0.601 V | 0.624 V | | 0.241 MHz | 0.14 | 0.92 |
| LP open | ss 1.08 V | 0.519 V | 0.541 V | 0.519 V | | 0.246 MHz | 0.15 | 0.92 |
| LP open | ff 1.2 V | 0.665 V | 0.601 V | 0.666 V | | 0.238 MHz | 0.14 | 0.92 |

A DC input current leaves through R1 and moves IN and node b by I R1 while
node a stays at VCM, and f0 and Q barely move. The first version latched with
+10 uA at ff 1.2 V, and the second version holds there. The other three
corners are in build/signoff/biquad_conditions after `make conditions`.

## Ideal matrix beside the transistors

doc/biquad_ideal.md has every row of both runs side by side, written by
`make ideal` (benches/biquad/ideal.toml on the same decks, with the Verilog-A
matrix in place of the conveyor and without the compensation elements). The
ideal filter meets f0 within 0.02 % and has Q of 0.952 and a BP peak of 0.952
because of the 0.5 pF at IN. Its THD is 0.0015 %, so the whole of the measured
THD is the conveyor's. The pm, sat and startup benches need the conveyor's
inner nets and zout an output impedance, so none of them runs on the matrix.

## Benches

Every biquad deck takes its operating point the same way.
benches/biquad/power_up.inc sets ngspice's transient operating point to a
power-up: 10 us of transient from 0 V with every source at its final value,
Gear integration at a 20 ns step ceiling (`optran 0 0 0 20n 10u 0`). Every
analysis runs this power-up for itself, and an ac run keeps its result as a plot
of its own. benches/biquad/op_check.inc then reads the deck's first operating
point before any figure is taken. IN, a and b must lie within 50 mV of the
rails and the VDD current between 0 and 1 mA. The verdict is printed as
op_physical and held by one row a bench (op_ac to op_sat) at every corner,
temperature and sample, so a sample is measured about a state that can exist
or fails its row, and is never left out. The transients are trapezoidal and
power up for themselves, so thd, settle and recover also hold the first point
of each transient that starts from the quiescent state to the checked one,
within 1 mV summed over IN, a and b. The 20 ns ceiling and Gear integration
come from two samples of the first version that landed far outside the rails
at 50 ns.

| bench | events | judged |
|---|---|---|
| recover | 50 uA into and out of IN for 2 us; VDD, VCM and IBIAS from 0 in 1 us and in 10 us; VDD and VCM in 10 us with IBIAS from 20 us; a and b clamped to each rail pair through the power-up and released at 1 us | larger error of a and b over 1 us, 5 us after each event |
| startup | ramps of 30 us, 100 us, 300 us and 1 ms at a 100 ns ceiling, and the four releases | as recover, at ss 1.08 V -40 C and ff 1.2 V 85 C |
| sat | quiescent point, then 10 uA drawn out of IN | every conveyor transistor's Vds - Vdsat, the bias-off pull-up, the dummy pair gates and the leg into the triode switch left out |
| pm | superposition of seven ac runs, 0, 0.5 and 2 pF at IN, LP held and open, 0 and +-10 uA | pm_deg over 0 and 0.5 pF, pm_2p_deg over 2 pF |
| conditions | LP open, VCM through 100 Ohm, -10 and +10 uA, C_IN of 0, 1 and 2 pF | datasheet figures |
| noise | ac noise from 10 kHz to 10 MHz | datasheet figures |

The judged windows carry breakpoints every 12.5 ns, which hold the time step
near that size there while the step ceiling elsewhere is coarse, so a 1 ms
ramp costs about 100 CPU seconds.

### Cost

Each signoff run prints the CPU table of its benches (barnacle/cputime.py reads
the last lines of every run's ngspice log), with each bench's budget on the
extracted netlist from benches/cpu_budget.toml. The biquad's budget is 4800 CPU
s in all, shared in proportion to each bench's schematic CPU in an 8-core run.

| bench | runs | CPU s, 2 cores | share |
|---|---|---|---|
| mc | 120 | 588 | 20.3 % |
| settle | 6 | 579 | 19.9 % |
| thd_mc | 40 | 443 | 15.3 % |
| pm | 6 | 391 | 13.5 % |
| recover | 6 | 267 | 9.2 % |
| startup | 2 | 166 | 5.7 % |
| sat | 18 | 97 | 3.3 % |
| thd | 6 | 87 | 3.0 % |
| ac | 18 | 82 | 2.8 % |
| supply | 3 | 47 | 1.6 % |
| offset | 6 | 39 | 1.3 % |
| zout | 6 | 38 | 1.3 % |
| four faults, ac | 24 | 82 | 2.8 % |
| total | 261 | 2,903 | |

The figures come from `.ci/run` on commit ab1ba06 under `taskset -c 0,1`,
where the biquad's signoff run took 1,531 s of the whole run's 2,406 s. The
first version's benches cost 2,046 CPU s on 2 cores. The folded conveyor
simulates about 1.4 times slower, the ac bench runs at three temperatures,
recover has five more events, and sat and startup are new. At the assumed
slowdown of 4 the extracted biquad would need 11,600 CPU s against its 4,800,
so every bench is marked over, and the extraction step must measure the
slowdown and cut again.

## Not run

- The layout, DRC, LVS and extraction of the biquad (step 6); every row is on
  the schematic.
- The recover bench at -40 C and 85 C; the crossings run the startup bench
  (slow ramps and releases) only.
- Q trim, the cascoded fold outputs and the cold-end level shift.
- alpha and beta extracted into (9a) and (9b) (step 7).
