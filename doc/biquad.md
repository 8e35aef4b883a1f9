# Biquad

The biquad is the single-input filter of "Current-Mode Biquad Filters Employing
Single FDCCII" (Section 2, Fig. 2) with R1 = R2 = 10 kOhm and C1 = C2 = 10 pF,
so f0 = 1.592 MHz and Q = 1. It is one FDCCII without ZAP (fdccii_nozap), the
passive arrays of the primitive library and three compensation elements that
offset the conveyor's lag at f0. barnacle/blocks/biquad.py writes the netlist,
and the rows are measured on the schematic because the layout is step 6.

## Connection

| net | connected to |
|---|---|
| IN (XA) | input current, R1 to LP, 0.5 pF of pad and wiring (bench) |
| xb (XB) | R2 to VCM |
| b | C1 through R_b to VSS, Y1, Y4, ZB+ |
| a | C2 through R_a to VSS, 2 pF to VSS, Y2, Y3, ZA-, ZB- |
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
| R_a | res_w2p85_l3p25_s1_n1 | 2.35 kOhm | lead on node a, in series with C2 |
| R_b | res_w2p85_l2_s1_n1 | 1.45 kOhm | lead on node b, in series with C1 |
| C_a | mim_2_w22p3_l22p3 | 2.0 pF | brings f0 back after the leads |
| C_c (in the conveyor, each port) | mim_1_w8_l8 | 133 fF | Ahuja capacitor, X into the load cascode's source |

## Compensation

The conveyor's X ports follow their Y inputs with a lag at f0 of 11 to 14
degrees (beta with the port loaded by 10 kOhm), and the folds add 4.6 and 6.4
degrees to alpha_an and alpha_bn (gains bench on fdccii_nozap, tt 1.2 V). The
lags behave like delays: the magnitudes stay within 1 % of one. Left alone, they
put about 18 degrees of lag in the damping loop (node a, XB, ZB-) and about 29
degrees in the loop that sets f0 (node b, XA, ZA-, node a, XB, ZB+). The lag
in the damping loop adds a real part to the denominator of (2), so f0 rises by
about 12 % and Q by 80 % without compensation.

A resistor in series with each integrating capacitor gives that node a lead of
atan(w R C). R_a cancels the damping loop's lag and R_b the rest of the f0
loop's. A lead also lifts the loop gain at f0 by 1/cos of its angle, which
raised f0 by 8 to 14 %. The 2 pF on node a takes it back. The leads were set by
a grid of ac runs at tt 1.2 V and checked at the six corners.

The plan put lead capacitors across R1 and R2 (L_X / R^2, less C_IN on XA).
We tried them first, sized both from L_X at the middle of its spread (0.96 pF
and 1.95 pF) and from the measured beta lag (1.5 pF and 2.5 pF). The X loop
crosses over near 9 MHz, where the PMOS half of the class-AB output has its
buffer pole, and Z_X has a real part of -2.3 kOhm at 5 MHz and -9.5 kOhm at
10 MHz (port B, tt 1.2 V). A capacitor of 1 pF to 2.5 pF on the port rings
with that, so the BP tap peaked at 8 to 10 MHz and the ac bench read f0 at 2.4
to 4 times the design value. The leads on the integrators load no X port, so
the biquad uses those. An Ahuja capacitor of 590 fF takes the real part of Z_X
at 10 MHz to -1.1 kOhm (port A) and -1.9 kOhm (port B), but it adds about 12
degrees of beta lag, and the larger leads that this needs make Q more sensitive
to mismatch (attempt B below). The kept 133 fF adds 3.5 degrees and moves port
B's real part at 10 MHz only to -8.6 kOhm, yet it brings the biquad's LP peak
near 10 MHz down from 2.6 to 1.4 (tt 1.2 V, with the leads).

## Results on the schematic

| row | limit | worst | corner | range over the corners | status |
|---|---|---|---|---|---|
| supply_current | at most 60 uA | 55.28 uA | ss_1v20 | 54.99 to 55.28 | met |
| f0_ratio | 0.95 to 1.05 | 1.0114 | ff_1v08 | 0.9888 to 1.0114 | met |
| q | 0.9 to 1.1 | 1.044 | ss_1v08 | 0.974 to 1.044 | met |
| thd_bp | at most 1 % | 15.25 % | ff_1v20 | 7.11 to 15.25 | missed |
| zout_bp | at least 1 MOhm | 1.638 MOhm | ff_1v20 | 1.638 to 1.777 | met |
| zout_hp | at least 1 MOhm | 0.834 MOhm | ff_1v20 | 0.834 to 0.885 | missed |
| mc_f0_q | at least 0.95 | 0.75 | ff_1v08 | 0.75 to 0.875 | missed |
| lp_offset (stretch) | at most 100 nA | 80.5 nA | ff_1v08 | 15.0 to 80.5 | met |
| thd_bp_mc (stretch) | at most 1 % | 15.07 % | tt_1v20, sample 31 | 4.70 to 15.07 | missed |
| lp_gain | 0.95 to 1.05 | 0.9883 | ff_1v08 | 0.9883 to 0.9887 | met |
| bp_gain | 0.95 to 1.05 | 1.181 | ff_1v20 | 1.056 to 1.181 | missed |
| hp_gain | 0.95 to 1.05 | 1.358 | ff_1v20 | 1.239 to 1.358 | missed |
| hp_rejection | at most 0.02 | 0.0124 | ff_1v20 | 0.0121 to 0.0124 | met |
| lp_rejection (stretch) | at most 0.02 | 1.227 | ss_1v20 | 1.080 to 1.227 | missed |
| settle | at most 3 us | 50.0 us | every corner | | missed |
| ringing_open | at most 0.1 mV | 641 mV | ss_1v20 | 423 to 641 | missed |
| recover | at most 20 mV | 562 mV | ff_1v20 | 0.001 to 562 | missed |
| pm | at least 45 degrees | -180 degrees | ff_1v20 | -180 to -39.1 | missed |
| loop_lock | at most 20 mV | 7.3 mV | ff_1v20 | 0.9 to 7.3 | met |
| op_ac to op_pm | 1 | 1 | every corner and sample | | met |
| mc_f0_mean (stretch) | 0.98 to 1.02 | 0.986 | ss_1v08 | 0.986 to 1.008 | met |
| mc_f0_sigma (stretch) | at most 1.5 % | 2.85 % | ff_1v08 | 2.75 to 2.85 | missed |
| mc_q_mean (stretch) | 0.985 to 1.015 | 1.039 | ss_1v08 | 0.975 to 1.039 | missed |
| mc_q_sigma (stretch) | at most 3.5 % | 8.39 % | ff_1v08 | 7.22 to 8.39 | missed |

The first seven rows are the specification's, the rest are the project's own
(signoff/biquad_rows.toml). "met" means met on the schematic: every row stays on
signoff/pending until the layout and its extraction exist. The table comes from
`signoff run signoff/biquad.toml` in `.ci/run` on commit 1cc3ee7 (schematic,
27 C, every corner, 40 samples for the Monte Carlo rows).

The ideal f0 comes from a lone copy of R1 and of C1 in the ac deck, drawn from
the kit's devices with the filter's geometry. They read 10.00 kOhm and 10.00 pF
at every corner, because no signoff corner sets the resistor or capacitor
corner. Their mult of 1e6 scales the kit's mismatch term by 1e-3, so in a
mismatch sample the ideal f0 is the corner's and f0_ratio carries only the
filter's own mismatch (fifth review, finding 26). The lone copies of the first
version drew a mismatch of their own, which added about 0.7 % of f0 spread.

## Monte Carlo

The mc row needs 38 of 40 samples with both f0_ratio and q in their limits at
each 1.08 V corner. No attempt reached it.

| attempt | compensation | tt 1.08 V | ss 1.08 V | ff 1.08 V | f0 sigma | Q sigma |
|---|---|---|---|---|---|---|
| A (kept) | C_c 133 fF, R_a 2.35 kOhm, R_b 1.45 kOhm, C_a 2 pF | 33 of 39 | 29 of 39 | 30 of 40 | 2.9 % | 6.6 to 7.6 % |
| B | C_c 590 fF, R_a 5.1 kOhm, R_b 2.2 kOhm, C_a 2 pF | 27 of 40 | 16 of 40 | 20 of 40 | 2.2 to 2.4 % | 9.2 to 10.4 % |
| C | C_c 76 fF, R_a 1.8 kOhm, R_b 1.45 kOhm, C_a 2 pF | 34 of 40 | 26 of 37 | 36 of 40 | 2.9 to 3.0 % | 6.6 to 7.5 % |

Each attempt ran 40 fixed seeds at each corner with a development copy of the
mc bench, and the counts give the samples in which the BP peak and both
half-power points were found in its sweep. The signoff run of the kept design
now gives 35, 32 and 30 of 40 at tt, ss and ff 1.08 V (0.875, 0.80 and 0.75).
The first signoff run gave 34, 28 and 31, but two of its ss samples (5 and 37)
were measured about operating points that the old ngspice start reached and a
power-up does not, with f0_ratio 1.78 and 0.85 and Q 1.77 and 2.07. From a
checked power-up they pass (0.982 and 0.966, 1.020 and 1.016, see Benches).

| corner | samples in both rows | f0_ratio mean | f0 sigma | Q mean | Q sigma |
|---|---|---|---|---|---|
| tt 1.08 V | 35 of 40 | 0.996 | 2.8 % | 0.995 | 7.2 % |
| ss 1.08 V | 32 of 40 | 0.986 | 2.8 % | 1.039 | 7.5 % |
| ff 1.08 V | 30 of 40 | 1.008 | 2.8 % | 0.975 | 8.4 % |
| target (finding 26) | 38 of 40 | | at most 1.5 % | 0.985 to 1.015 | at most 3.5 % |

The means and sigmas are the stretch rows mc_f0_mean, mc_f0_sigma, mc_q_mean and
mc_q_sigma, printed beside the count by every signoff run. On the ideal matrix
the same samples give an f0 sigma of 0.49 % and a Q sigma of 0.59 % at most,
which is the filter's own passive mismatch (doc/biquad_ideal.md). The Q
spread is twice the plan's estimate of 1.22 times the alpha sigma. A 30-sample
run of the gains bench on fdccii_nozap at tt 1.08 V shows why: alpha_an and
alpha_bn spread 2.9 %, and their phases spread 0.8 and 1.1 degrees, while the
beta phases spread 1.2 degrees (port A) and 1.7 degrees (port B), because the
class-AB quiescent current and with it L_X follow the output devices' offset.
At about 3.7 % of Q a degree, the phase spread alone costs 5 to 7 % of Q.
Larger leads (B) make Q more sensitive to the same spread. Closing the row needs
either output halves matched to about 1 % or an X loop whose speed does not
depend on the class-AB current, and neither fits the 60 uA supply row, where
the biquad already draws 55 to 56 uA. The row stays open with these figures.

## Distortion

BP THD at 10 uA peak is 7.1 % to 15.3 % over the corners, against 1 %. It
grows in proportion to the input: 1.0 %, 3.0 % and 8.1 % at 1, 3 and 10 uA
peak (tt 1.2 V, `signoff sim` of the thd bench with the amplitude changed), and
the same starting from a power-up ramp, so it is not a start-up effect. Second
order that grows with the signal points at the two halves of the class-AB
copies: each "-" output is the sum of a mirrored NMOS half and a mirrored PMOS
half, so any gain difference between the two fold paths turns into a
rectified, even-order error. At the peak the folds lose 2 % to 15 % (the
FDCCII document, the swing bench), which is finding 20 of the fourth review.
The level-shifted fold that the plan asks for is not built. The row stays open
with these figures, and no attempt on it was recorded in this change.

## Stability and recovery

| case | tt 1.2 V | ss 1.08 V | ff 1.2 V |
|---|---|---|---|
| 10 uA step, LP held, settled to 1 % | 1.00 us | 1.01 us | 1.37 us |
| 10 uA step, LP held, 0 pF at IN | 1.16 us | 1.19 us | 1.47 us |
| 0.2 uA step, LP open, loop error left after 50 us | 615 mV p-p | 605 mV p-p | 423 mV p-p |
| port A margin, LP held, 0.5 pF | 42.5 deg | 46.3 deg | 45.5 deg |
| port A margin, LP open, 0.5 pF | -42.6 deg | -37.3 deg | -36.5 deg |
| port A margin, LP open, 0 pF | 38.8 deg | 38.5 deg | 32.1 deg |
| port A margin, LP held, 2 pF | 23.3 deg | 27.7 deg | 28.0 deg |
| port A margin, LP open, 2 pF | -29.3 deg | -25.1 deg | -26.8 deg |
| port B margin, every case | 55 to 59 deg | 55 to 59 deg | 55 to 68 deg |
| 50 uA pulse into IN, error 5 us after | 549 mV | 0.001 mV | 562 mV |

The table comes from `signoff sim` of the settle, pm and recover benches at
three corners on the first version (the 2 pF row from the conveyor study's
baseline, whose pm deck gained that case), and the signoff run of this change gives
the same figures within the tolerances of Benches below. Its worst figures are
-45.4 degrees (pm, -180 at ff 1.2 V with +10 uA of DC input, see below),
423 to 641 mV of ringing and 562 mV (recover). With LP held the
filter settles well inside the 3 us row. With LP open, port A
sees only the 0.5 pF at IN, its loop has no margin left and it limit-cycles at
about 0.6 V peak to peak, so the settle, ringing_open and pm rows are missed.
The pm bench cuts each X loop at its sense follower's output and combines seven
ac runs by superposition (Blackman's impedance ratio), which agreed within 0.4
degree with a double injection at the follower gate in a scratch copy. We
tried a damping network from IN to VCM (10 kOhm with 1 pF, and 5 kOhm with
2 pF): the open-LP margin with 0.5 pF rose to -8 and -3 degrees, the one with
0 pF fell to 6 and 3 degrees, and Q fell to 0.77 and 0.30, so it was not kept.

A 50 uA pulse into IN latches the filter at tt and ff 1.2 V with node a at
1.15 V and node b at 1.04 V, and the supply ramp and the outward pulse
recover. The latch is a second DC state. A power-up with +10 uA of DC input
at ff 1.2 V lands on it as well, in the conditions bench and in the pm bench,
whose loops then have no crossover and count as -180 degrees.

## Conditions

`make conditions` (`signoff sim signoff/biquad.toml conditions`, in `.ci/run`
on commit 1cc3ee7). These are datasheet figures and no row holds them. Each
case powers up with its condition applied.

| case | corner | V(IN) | V(a) | V(b) | I(LP) | f0 | Q | BP peak |
|---|---|---|---|---|---|---|---|---|
| VCM through 100 Ohm | tt_1v20 | 0.600 V | 0.603 V | 0.604 V | 0.02 uA | 1.582 MHz | 0.995 | 1.096 |
| VCM through 100 Ohm | ss_1v08 | 0.540 V | 0.538 V | 0.538 V | -0.04 uA | 1.559 MHz | 1.063 | 1.072 |
| VCM through 100 Ohm | ff_1v20 | 0.601 V | 0.607 V | 0.608 V | 0.08 uA | 1.592 MHz | 1.038 | 1.201 |
| -10 uA DC input | tt_1v20 | 0.501 V | 0.603 V | 0.505 V | -9.87 uA | 1.600 MHz | 0.969 | 1.077 |
| -10 uA DC input | ss_1v08 | 0.441 V | 0.538 V | 0.439 V | -9.93 uA | 1.588 MHz | 1.049 | 1.076 |
| -10 uA DC input | ff_1v20 | 0.502 V | 0.606 V | 0.509 V | -9.81 uA | 1.614 MHz | 0.980 | 1.142 |
| +10 uA DC input | tt_1v20 | 0.699 V | 0.604 V | 0.703 V | 9.90 uA | 1.594 MHz | 0.996 | 1.103 |
| +10 uA DC input | ss_1v08 | 0.638 V | 0.539 V | 0.637 V | 9.85 uA | 1.571 MHz | 1.045 | 1.052 |
| +10 uA DC input | ff_1v20 | 0.630 V | 1.169 V | 0.911 V | 3.04 uA | latched | | |
| LP open | tt_1v20 | 0.613 V | 0.603 V | 0.616 V | | 0.226 MHz | 0.13 | 0.92 |
| LP open | ss_1v08 | 0.659 V | 0.518 V | 0.559 V | | 0.286 MHz | 0.11 | 0.85 |
| LP open | ff_1v20 | 0.673 V | 0.608 V | 0.681 V | | 0.233 MHz | 0.12 | 0.92 |

The 100 Ohm of VCM source resistance moves f0 by less than 1 %. A DC input
current leaves through R1 and shifts IN and node b by I R1 (0.1 V for 10 uA)
while node a stays at VCM, so f0 and Q barely move, except at ff 1.2 V with
+10 uA, where the bench lands on the latched state. With LP open, G1 becomes
about 1 / (1.01 MOhm), so f0 falls towards a tenth and Q towards 0.1. These
figures are small-signal figures about an operating point that port A does not
hold (it limit-cycles, see above), and V(IN) moves with how the operating point
is reached (0.17 V at ss 1.08 V from the first version's solver start, 0.66 V
from the power-up), so an open LP pin is not a state the filter can be used
in. The other three
corners are in build/signoff/biquad_conditions after `make conditions`.

## Ideal matrix beside the transistors

doc/biquad_ideal.md has every row of both runs side by side, written by
`make ideal` (benches/biquad/ideal.toml on the same decks, with the Verilog-A
matrix in place of the conveyor and without the compensation elements). The
ideal filter draws the 1 uA bias only, meets f0 within 0.02 %, and has Q of
0.952 and a BP peak of 0.952 because of the 0.5 pF at IN (finding 6 of the
first review predicted 0.952). Its THD is 0.0015 %, so the whole of the
measured THD is the conveyor's. The pm bench needs the conveyor's sense
followers and zout an output impedance, so neither runs on the matrix.

## Benches

Every biquad deck takes its operating point the same way.
benches/biquad/power_up.inc sets ngspice's transient operating point to a
power-up: 10 us of transient from 0 V with every source at its final value,
Gear integration at a 20 ns step ceiling (`optran 0 0 0 20n 10u 0`). Every
analysis runs this power-up for itself, and an ac run keeps its result as a plot
of its own. benches/biquad/op_check.inc then reads the deck's first operating
point before any figure is taken. IN, a and b must lie within 50 mV of the
rails and the VDD current between 0 and 1 mA. The verdict is printed as
op_physical and held by one row a bench (op_ac to op_pm) at every corner and
sample, so a sample is measured about a state that can exist or fails its row,
and is never left out. The transients are trapezoidal and power up for
themselves, so thd, settle and recover also hold the first point of each
transient that starts from the quiescent state to the checked one, within 1 mV
summed over IN, a and b.

The step ceiling and the integration method come from two samples that
landed far outside the rails. At a 50 ns ceiling, mc sample 35 at ss 1.08 V
came out with IN at 2.17 V, b at -1.15 V and -6.7 mA in VDD, and thd_mc sample
36 at tt 1.2 V (trapezoidal) with IN at 2.29 V and -21.5 mA. At 20 ns and at
10 ns each comes out at one state (sample 35: IN 0.545 V, b 0.5448 V,
59.79 uA), and so does a plain transient with a 1 us supply ramp for sample 35
(59.79 uA from 10 us to 40 us). Trapezoidal integration leaves ringing on the
last step that moves the branch currents: 56.5 against 55.0 uA at tt 1.2 V, with
the node voltages within 0.3 mV. The first version's ac deck took six
operating points at a 100 ns ceiling, each from whatever state the analysis
before it left, and a sample of a fresh seed (ss 1.08 V, `--seed 20261224`,
the 36th) came out with IN at -2.56 V and 61 mA in the LP source that way.
From the power-up it sits at IN 0.539 V, a 0.530 V, b 0.537 V and 61.8 uA,
with f0_ratio 0.971 and Q 1.004, and passes. All 40 samples of that seed are physical, and 32 pass
both rows (`signoff sim signoff/biquad.toml mc --corner ss_1v08 --seed
20261224`).

### Cost

The signoff run of the first version took 64 CPU minutes on 8 cores, and this
one takes 36 (2,153 CPU s on 8 cores and 2,046 on 2, in `.ci/run` on commit
1cc3ee7). Each signoff run prints the CPU table below
(barnacle/cputime.py reads the last lines of every run's ngspice log), with the
budget of each bench on the extracted netlist from benches/cpu_budget.toml.

| bench | runs | first version, 8 cores | this change, 8 cores | this change, 2 cores |
|---|---|---|---|---|
| ac | 6 | 46 | 26 | 18 |
| mc | 120 | 802 | 528 | 418 |
| thd | 6 | 141 | 69 | 65 |
| thd_mc | 40 | 868 | 454 | 399 |
| settle | 6 | 718 | 441 | 454 |
| recover | 6 | 269 | 95 | 97 |
| pm | 6 | 752 | 350 | 398 |
| zout | 6 | 70 | 36 | 36 |
| supply | 3 | 13 | 25 | 22 |
| offset | 6 | 17 | 43 | 42 |
| four faults, ac | 24 | 157 | 86 | 97 |
| total | 229 | 3,853 | 2,153 | 2,046 |

The figures are CPU seconds. Those of the first version are each run's wall
time (one thread a run, 8 runs on 8 cores) from the file times of its signoff
run on commit 95f9c04, because its decks did not print their CPU time. The
biquad's signoff run took 1,121 s on 2 cores (2,162 s on the first version)
and 335 s on 8. The supply and offset benches grew, because each now powers up
twice, for 10 us and for 20 us, where the first version ran one 60 us
transient at a 100 ns ceiling.

| bench | change |
|---|---|
| ac, mc | one sweep of 1321 points from 10 kHz to 20 MHz holds every figure, so the deck powers up once where it did six times |
| thd, thd_mc | the input starts at the settled operating point instead of 10 us later, and 100 steps a period instead of 200 |
| settle | the steps come 0.1 us after the start instead of 1 us, the held-LP runs end 5 us after the step instead of 10 us, at a 5 ns ceiling instead of 2 ns |
| recover | the pulses come at 0.1 us and the run ends 6 us after them, at a 20 ns ceiling, and the supply ramp runs at a 50 ns ceiling with breakpoints every 12.5 ns in its judged window |
| pm, zout, supply, offset | the power-up in place of ngspice's gmin and source stepping, which failed here and took 4.5 s for each operating point of pm |

The THD's steps a period were chosen by a convergence run (tt 1.2 V and
ss 1.08 V, input from the settled operating point):

| steps a period | tt 1.2 V | ss 1.08 V |
|---|---|---|
| 100 | 8.051 % | 9.489 % |
| 200 | 7.987 % | 9.511 % |
| 400 | 8.076 % | 9.460 % |

100 steps lie within 0.3 % of the figure at 400, where 200 lay 0.5 to 1.1 %
off, so the figure is held to 1 % of itself.

### Figures before and after

Every figure of every changed bench at tt 1.2 V and ss 1.08 V, from the
signoff runs of the first version (95f9c04) and of this change (1cc3ee7). The
supply row is at 1.2 V only, so its second column is ss 1.2 V.

| figure | tt 1.2 V before | tt 1.2 V after | ss 1.08 V before | ss 1.08 V after | held to |
|---|---|---|---|---|---|
| f0_ratio | 1.0037 | 1.0037 | 0.9888 | 0.9887 | 0.1 % |
| q | 0.9738 | 0.9741 | 1.0450 | 1.0436 | 0.3 % |
| bp_gain | 1.0783 | 1.0781 | 1.0561 | 1.0555 | 0.3 % |
| lp_gain | 0.9885 | 0.9885 | 0.9887 | 0.9887 | 0.1 % |
| hp_rejection | 0.01215 | 0.01215 | 0.01208 | 0.01208 | 0.3 % |
| hp_gain | 1.2734 | 1.2734 | 1.2396 | 1.2391 | 0.3 % |
| lp_rejection | 1.1976 | 1.1983 | 1.1813 | 1.1809 | 0.3 % |
| idd_ua | 54.995 | 54.994 | 55.276 | 55.275 | 0.01 uA |
| lp_offset_na | 15.05 | 15.05 | 38.58 | 38.58 | 0.1 nA |
| zout_bp_mohm | 1.6893 | 1.6893 | 1.7769 | 1.7770 | 0.1 % |
| zout_hp_mohm | 0.8555 | 0.8556 | 0.8851 | 0.8852 | 0.1 % |
| thd_bp_pct | 7.987 | 8.051 | 9.514 | 9.491 | 1 % of the figure |
| settle_held_us | 0.995 | 0.996 | 1.007 | 1.006 | 0.01 us |
| settle_held_0p_us | 1.163 | 1.161 | 1.186 | 1.186 | 0.01 us |
| settle_open_us | 49.996 | 49.996 | 49.996 | 49.996 | 0.01 us |
| ringing_open_mv | 615.0 | 615.1 | 604.8 | 604.9 | 1 % |
| recover_mv | 549.2 | 549.2 | 0.063 | 0.005 | 0.1 % latched, under 1 mV recovered |
| quiescent_error_mv | 3.90 | 3.41 | 1.70 | 1.63 | 1 mV |
| pm_deg | -45.35 | -45.37 | -39.10 | -39.11 | 0.2 degrees |

Every figure holds its tolerance. The recovered errors and loop_lock's
quiescent error fall by up to 0.5 mV because the quiescent point they are taken
against is now settled. The first version's came from a 10 us transient at a
100 ns ceiling. The Monte Carlo counts moved where samples had been measured
about other states (see Monte Carlo). The same holds for thd_mc: its sample 31
read 4.06 % and now reads 15.07 %, and a plain transient with a 1 us supply
ramp lands on the new state (46.79 uA, a 0.585 V, b 0.619 V) and not on the
old one. The rows that use the open-LP error are unaffected, but the error
left at the end of that run (error_open_mv, a datasheet figure) is the
instantaneous value of port A's limit cycle and moves with where the run ends
(33 to 198 mV at tt 1.2 V).

The slowdown of an extracted netlist is not measured yet, and 4 is assumed
until the FDCCII's extraction measures it (fifth review, finding 28). At that
slowdown the biquad's benches would take about 140 CPU minutes, almost twice
the budget that 2 cores for 60 minutes leave them, so the budget table marks
every biquad bench over. The largest are settle, where port A's limit cycle
holds the open-LP run at its 5 ns ceiling for 50 us, and the two Monte Carlo
benches. Slow ramps of the next issue run as the recover deck's does: a coarse
step ceiling, and breakpoints only in the window where the state is judged.

## Not run

- The layout, DRC, LVS and extraction of the biquad (step 6); every row is on
  the schematic.
- The crossings (ss -40 C 1.08 V, ff 85 C 1.08 V, passive corners) of the
  biquad, so study:crossings stays open.
- The X loops at +-10 uA of port current: the pm bench's DC input leaves
  through R1 with no port current, so it does not test the class-AB gm rise.
- alpha and beta extracted into (9a) and (9b) (step 7).
