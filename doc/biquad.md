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
| q | 0.9 to 1.1 | 1.045 | ss_1v08 | 0.974 to 1.045 | met |
| thd_bp | at most 1 % | 15.26 % | ff_1v20 | 7.11 to 15.26 | missed |
| zout_bp | at least 1 MOhm | 1.638 MOhm | ff_1v20 | 1.638 to 1.777 | met |
| zout_hp | at least 1 MOhm | 0.833 MOhm | ff_1v20 | 0.833 to 0.885 | missed |
| mc_f0_q | at least 0.95 | 0.70 | ss_1v08 | 0.70 to 0.85 | missed |
| lp_offset (stretch) | at most 100 nA | 80.5 nA | ff_1v08 | 15.0 to 80.5 | met |
| thd_bp_mc (stretch) | at most 1 % | 11.95 % | tt_1v20, sample 34 | 4.06 to 11.95 | missed |
| lp_gain | 0.95 to 1.05 | 0.9883 | ff_1v08 | 0.9883 to 0.9887 | met |
| bp_gain | 0.95 to 1.05 | 1.181 | ff_1v20 | 1.056 to 1.181 | missed |
| hp_gain | 0.95 to 1.05 | 1.358 | ff_1v20 | 1.240 to 1.358 | missed |
| hp_rejection | at most 0.02 | 0.0124 | ff_1v20 | 0.0121 to 0.0124 | met |
| lp_rejection (stretch) | at most 0.02 | 1.227 | ss_1v20 | 1.080 to 1.227 | missed |
| settle | at most 3 us | 50.0 us | every corner | | missed |
| ringing_open | at most 0.1 mV | 641 mV | ss_1v20 | 423 to 641 | missed |
| recover | at most 20 mV | 562 mV | ff_1v20 | 0.06 to 562 | missed |
| pm | at least 45 degrees | -45.4 degrees | tt_1v20 | -45.4 to -39.1 | missed |
| loop_lock | at most 20 mV | 7.4 mV | ff_1v20 | 1.1 to 7.4 | met |

The first seven rows are the specification's, the rest are the project's own
(signoff/biquad_rows.toml). "met" means met on the schematic: every row stays on
signoff/pending until the layout and its extraction exist. The table comes from
`signoff run signoff/biquad.toml` on this change (schematic, 27 C, every corner,
40 samples for mc_f0_q and thd_bp_mc).

The lone copies of R1, R2, C1 and C2 that set the ideal f0 read 10.00 kOhm and
10.00 pF at every corner, because no signoff corner sets the resistor or
capacitor corner. In the mismatch samples the lone copies draw their own
mismatch, independent of R1 and R2 in the filter, so f0_ratio carries about
0.7 % of resistor mismatch that the filter does not have.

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
gives 34, 28 and 31 of 40 at tt, ss and ff 1.08 V (0.85, 0.70 and 0.775). The Q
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
| port B margin, every case | 55 to 59 deg | 55 to 59 deg | 55 to 68 deg |
| 50 uA pulse into IN, error 5 us after | 549 mV | 0.06 mV | 562 mV |

The table comes from `signoff sim` of the settle, pm and recover benches at
three corners on this design; the signoff run gives the same worst figures
(pm -45.4 degrees, ringing 423 to 641 mV, recover 562 mV). With LP held the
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
recover. The latch is a second DC state. The conditions bench lands on it as
well at ff 1.2 V with +10 uA of DC input, and ngspice's own operating-point
solvers find different states depending on how they start, which is why the
supply and offset benches take their figures from a power-up ramp.

## Conditions

`make conditions` (`signoff sim signoff/biquad.toml conditions`, this change).
These are datasheet figures and no row holds them.

| case | corner | V(IN) | V(a) | V(b) | I(LP) | f0 | Q | BP peak |
|---|---|---|---|---|---|---|---|---|
| VCM through 100 Ohm | tt_1v20 | 0.600 V | 0.603 V | 0.604 V | 0.06 uA | 1.582 MHz | 0.996 | 1.096 |
| VCM through 100 Ohm | ss_1v08 | 0.540 V | 0.538 V | 0.538 V | -0.05 uA | 1.559 MHz | 1.063 | 1.073 |
| VCM through 100 Ohm | ff_1v20 | 0.601 V | 0.607 V | 0.608 V | 0.03 uA | 1.592 MHz | 1.038 | 1.200 |
| -10 uA DC input | tt_1v20 | 0.501 V | 0.603 V | 0.505 V | -9.82 uA | 1.600 MHz | 0.971 | 1.078 |
| -10 uA DC input | ss_1v08 | 0.441 V | 0.538 V | 0.439 V | -9.97 uA | 1.588 MHz | 1.051 | 1.077 |
| -10 uA DC input | ff_1v20 | 0.502 V | 0.606 V | 0.509 V | -9.86 uA | 1.613 MHz | 0.979 | 1.141 |
| +10 uA DC input | tt_1v20 | 0.699 V | 0.604 V | 0.703 V | 9.95 uA | 1.595 MHz | 0.999 | 1.104 |
| +10 uA DC input | ss_1v08 | 0.638 V | 0.539 V | 0.637 V | 9.85 uA | 1.571 MHz | 1.044 | 1.051 |
| +10 uA DC input | ff_1v20 | 0.630 V | 1.169 V | 0.911 V | 2.99 uA | latched | | |
| LP open | tt_1v20 | 0.736 V | 0.596 V | 0.644 V | | 0.258 MHz | 0.17 | 0.87 |
| LP open | ss_1v08 | 0.173 V | 0.586 V | 0.561 V | | 1.068 MHz | 8.9 | 6.37 |
| LP open | ff_1v20 | 0.818 V | 0.601 V | 0.708 V | | 0.236 MHz | 0.14 | 0.90 |

The 100 Ohm of VCM source resistance moves f0 by less than 1 %. A DC input
current leaves through R1 and shifts IN and node b by I R1 (0.1 V for 10 uA)
while node a stays at VCM, so f0 and Q barely move, except at ff 1.2 V with
+10 uA, where the bench lands on the latched state. With LP open, G1 becomes
about 1 / (1.01 MOhm), so f0 falls towards a tenth and Q towards 0.1. These
figures are small-signal figures about an operating point that port A does not
hold (it limit-cycles, see above), and V(IN) moves with the solver's start, so
an open LP pin is not a state the filter can be used in. The other three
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

## Not run

- The layout, DRC, LVS and extraction of the biquad (step 6); every row is on
  the schematic.
- The crossings (ss -40 C 1.08 V, ff 85 C 1.08 V, passive corners) of the
  biquad, so study:crossings stays open.
- The X loops at +-10 uA of port current: the pm bench's DC input leaves
  through R1 with no port current, so it does not test the class-AB gm rise.
- alpha and beta extracted into (9a) and (9b) (step 7).
