# Conveyor study: the second version's levers

The conveyor's X stage decides almost every row of the biquad. Each X port is a
differential difference input stage driving a class-AB output whose NMOS gate
sits on the loop node (gn) and whose PMOS gate follows gn through a native
buffer and a 2 pF coupling capacitor, with Iq set by a small servo pair. The
first version meets supply, f0 and Q at the six 27 C corners and misses THD,
the Monte Carlo row, the X loop margins and every hot or slow power-up case.
This study puts each lever of the second version into the generator as an
option of the conveyor's parameters (barnacle/blocks/fdccii.py) and runs every
attempt through the same biquad benches, so the attempts can be compared line
by line. `make conveyor-study` runs it outside CI (barnacle/sizing/conveyor_study.py)
and writes doc/conveyor_study.csv, from which doc/conveyor_study_plot.py draws
doc/conveyor_study.png.

## Benches

Every attempt is a biquad netlist of its own, built with the filter of
barnacle/blocks/biquad.py and the attempt's conveyor, and run by `signoff sim`
on the project's decks. Before its runs, each attempt except the baseline gets
its integrator leads and node a's capacitor centred for f0_ratio and Q over
the six 27 C corners (two Newton steps of three ac runs each), because a
conveyor with a different lag at f0 needs a different lead.

| bench | deck | corners | figures |
|---|---|---|---|
| ac | ac.sp | six 27 C corners | f0_ratio and Q, least and largest |
| ac at the crossings | ac.sp | tt and ff 1.2 V 85 C, ff 1.08 V 85 C, ss 1.08 V -40 C | f0_ratio, Q |
| sat | sat.sp with sat_margin.py | six 27 C corners and the four crossings | least Vds - Vdsat with the device, X loop error at the quiescent point |
| startup | startup.sp | ss 1.08 V -40 C, ff 1.2 V 85 C | nodes a and b 5 us after 30 us, 100 us, 300 us and 1 ms supply ramps (ss -40 C), and after release from each rail pair of a and b |
| thd | thd.sp | tt 1.2 V, ss 1.08 V, ff 1.2 V | BP THD at 10 uA peak |
| mc | ac.sp | ss 1.08 V, 40 samples | samples meeting f0 and Q, mean and sigma of f0 and Q |
| xport_mc, xport | benches/fdccii/xport.sp on the FDCCII cell | ss 1.08 V (40 samples), ss 1.08 V and ff 1.2 V | L_X of both ports, its sigma |
| supply, supply_mc | supply.sp | 1.2 V corners, and 40 samples at each | supply current and its spread |
| pm | pm.sp | tt 1.2 V, ss 1.08 V, ff 1.2 V | X loop margin, LP held and open, 0, 0.5 and 2 pF at IN, at 0 and +-10 uA |
| noise | noise.sp | tt 1.2 V | input-referred current noise at f0, BP noise 10 kHz to 10 MHz, range at 10 uA peak |

The gate area is the sum of W L over every transistor of fdccii_nozap in the
attempt's netlist, dummies included. The pm deck gained the 2 pF case for this
study (1.5 pF added at IN by superposition, as the 0 pF case takes 0.5 pF out),
and it now runs in CI with the rest of the pm bench.

## Attempts

Each attempt is a set of the conveyor's parameters in `attempts()` of
barnacle/sizing/conveyor_study.py, never a copied netlist. The generator
options that the levers needed are `bp_direct`, `nout_b` and `pout_b`,
`input_stage = "folded"` and `iq_source = "replica"` (barnacle/blocks/fdccii.py).
The first version stays the generator's default, so CI still builds and signs
off the baseline.

| attempt | lever | what changes against the first version |
|---|---|---|
| baseline | none | the first version with its own compensation |
| bp_direct | fewer devices on the BP path | ZBPC is a third drain of port B's output devices instead of a second fold, and port B idles at 3 uA (outputs and fold 1.5 times as wide) |
| short | speed | outputs, copies, folds and the quiescent replica at L 1 um with the same W/L |
| short_bp | both | short and bp_direct together |
| drive | symmetric class-AB drive | the PMOS gate buffer at 4 uA instead of 2 uA and twice the coupling capacitance, so the PMOS half gets more of gn's swing |
| servo | Iq accuracy | the servo pair 1/4 um with four fingers a side instead of 0.5/1 um, 8 times the gate area, for about a third of the offset |
| folded | input stage | the pairs drain into PMOS sources of 3 uA and fold down through PMOS cascodes into an NMOS mirror, so gn is no longer one pair Vds above the tails |
| folded_short | input stage and speed | folded and short |
| folded_short_bp | input stage, speed, BP path | folded, short and bp_direct |
| folded_short_bp_ahuja | X loop margin | folded_short_bp with 392 fF Ahuja capacitors instead of 133 fF |
| folded_short_bp_ahuja11 | X loop margin | folded_short_bp with 242 fF Ahuja capacitors |
| folded_short_bp25 | supply | folded_short_bp with port B at 2.5 uA |
| folded_short_bp_wide | peak drive | folded_short_bp with the PMOS outputs, copies and folds twice as wide |
| replica | Iq from a replica | folded_short_bp without the servo: both PMOS gates take their DC from one PMOS diode at the outputs' density through the 0.8 MOhm gate resistors |
| replica_plong | Iq from a replica, matching | replica with the PMOS outputs, copies, folds and the diode back at L 2 um |
| combined | all of them | folded, short, bp_direct, 392 fF Ahuja capacitors and the PMOS replica |

## Results

The tables come from doc/conveyor_study.csv. The runs behind it were made on
2026-12-25 with `python -m barnacle.sizing.conveyor_study --attempt NAME -j 2`
(or -j 3) for several attempts side by side, which took about two hours on 8
cores, and the file was then written by the same module with `--read`. `--tables`
prints these tables from it. They follow the plan's order of rows: the operating point at every
temperature first, then f0 and Q, THD and the Monte Carlo row, and supply last.
Every figure of every attempt was measured, so no cell reads none.

![Supply against the worst THD and against the 40-sample count](conveyor_study.png)

The plot is drawn from the same file by doc/conveyor_study_plot.py. The dashed
lines are the rows: 60 uA, 1 % and 38 of 40.

Operating point at the crossings (X loop error in mV, then f0_ratio and Q from the ac bench):

| attempt | tt 1.2 V 85 C | f0 | Q | ff 1.2 V 85 C | f0 | Q | ff 1.08 V 85 C | f0 | Q | ss 1.08 V -40 C | f0 | Q |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| baseline | 568 | 6.27 | 1.3 | 575 | 6.48 | 1.34 | 498 | 5.97 | 1.29 | 4.53 | 0.958 | 1.01 |
| bp_direct | 557 | 6.63 | 1.21 | 567 | 6.82 | 1.23 | 486 | 6.28 | 1.2 | 4.54 | 0.955 | 1.01 |
| short | 9.68 | 0.989 | 1.23 | 570 | 7.34 | 1.24 | 481 | 6.81 | 1.23 | 4.99 | 0.96 | 1.01 |
| drive | 567 | 6.34 | 1.29 | 575 | 6.59 | 1.32 | 497 | 6.06 | 1.28 | 4.53 | 0.96 | 0.997 |
| servo | 567 | 6.11 | 1.3 | 575 | 6.27 | 1.34 | 498 | 5.81 | 1.28 | 4.54 | 0.959 | 1.01 |
| short_bp | 9.69 | 0.992 | 1.18 | 563 | 7.33 | 1.22 | 21.4 | 0.753 | 1.37 | 4.99 | 0.961 | 1.02 |
| folded | 0.38 | 1.05 | 1.07 | 0.335 | 1.07 | 0.996 | 0.424 | 1.07 | 1.14 | 0.568 | 0.95 | 1.16 |
| folded_short | 0.215 | 1.03 | 0.994 | 0.218 | 1.04 | 0.963 | 0.277 | 1.04 | 0.99 | 0.267 | 0.965 | 1.08 |
| folded_short_bp | 0.216 | 1.03 | 0.99 | 0.218 | 1.05 | 0.955 | 0.278 | 1.04 | 0.984 | 0.27 | 0.963 | 1.09 |
| folded_short_bp_ahuja | 0.216 | 1.02 | 1.04 | 0.218 | 1.04 | 1 | 0.278 | 1.03 | 1.07 | 0.27 | 0.962 | 1.17 |
| folded_short_bp_ahuja11 | 0.216 | 1.03 | 1.01 | 0.218 | 1.05 | 0.973 | 0.278 | 1.04 | 1.02 | 0.27 | 0.962 | 1.13 |
| folded_short_bp25 | 0.216 | 1.03 | 0.992 | 0.218 | 1.04 | 0.957 | 0.278 | 1.04 | 0.986 | 0.269 | 0.964 | 1.08 |
| folded_short_bp_wide | 0.209 | 1.03 | 0.988 | 0.21 | 1.05 | 0.952 | 0.267 | 1.04 | 0.983 | 0.263 | 0.957 | 1.09 |
| replica | 0.328 | 1.03 | 0.993 | 0.355 | 1.04 | 0.965 | 0.489 | 1.04 | 0.998 | 0.515 | 0.965 | 1.09 |
| replica_plong | 0.333 | 1.02 | 0.997 | 0.331 | 1.03 | 0.973 | 0.451 | 1.03 | 1.02 | 0.876 | 1.01 | 1.16 |
| combined | 0.333 | 1.02 | 1.04 | 0.357 | 1.04 | 1.01 | 0.492 | 1.03 | 1.08 | 0.517 | 0.963 | 1.16 |

PMOS gate less NMOS gate at the quiescent point, the lesser port (mV):

| attempt | tt 1.2 V 85 C | ff 1.2 V 85 C | ff 1.08 V 85 C | ss 1.08 V -40 C |
|---|---|---|---|---|
| baseline | 274 | 381 | 262 | -226 |
| bp_direct | 259 | 369 | 250 | -257 |
| short | 280 | 399 | 278 | -233 |
| drive | 274 | 381 | 262 | -225 |
| servo | 274 | 380 | 262 | -227 |
| short_bp | 279 | 404 | 273 | -239 |
| folded | 276 | 376 | 260 | -226 |
| folded_short | 280 | 390 | 273 | -233 |
| folded_short_bp | 278 | 387 | 271 | -239 |
| folded_short_bp_ahuja | 278 | 387 | 271 | -239 |
| folded_short_bp_ahuja11 | 278 | 387 | 271 | -239 |
| folded_short_bp25 | 279 | 388 | 272 | -236 |
| folded_short_bp_wide | 313 | 422 | 305 | -218 |
| replica | 294 | 399 | 290 | -215 |
| replica_plong | 281 | 383 | 277 | -222 |
| combined | 292 | 396 | 288 | -216 |

Recovery at the crossings (mV off the quiescent point 5 us after the event):

| attempt | ramp 30 us | ramp 100 us | ramp 300 us | ramp 1 ms | release, ss -40 C | release, ff 1.2 V 85 C | least Vds - Vdsat (mV) | at |
|---|---|---|---|---|---|---|---|---|
| baseline | 0.000273 | 546 | 546 | 546 | 546 | 15.4 | -241 | ff_1v20_temp_85.0 x32 (input pair) |
| bp_direct | 0.000198 | 547 | 547 | 547 | 547 | 14.8 | -241 | ff_1v20_temp_85.0 x32 (input pair) |
| short | 0.00017 | 546 | 546 | 546 | 546 | 4.9 | -229 | ff_1v20_temp_85.0 x32 (input pair) |
| drive | 0.0143 | 546 | 546 | 546 | 546 | 72.5 | -241 | ff_1v20_temp_85.0 x32 (input pair) |
| servo | 0.000202 | 546 | 546 | 546 | 546 | 15.5 | -240 | ff_1v20_temp_85.0 x32 (input pair) |
| short_bp | 0.000357 | 547 | 547 | 547 | 547 | 1.65 | -229 | ff_1v20_temp_85.0 x32 (input pair) |
| folded | 0.000291 | 0.00113 | 0.000314 | 0.000509 | 34.3 | 0.143 | -42.3 | ss_1v08 x1 (bias) |
| folded_short | 0.000317 | 0.000308 | 0.000306 | 0.000305 | 0.365 | 0.121 | -27.4 | ss_1v08 x1 (bias) |
| folded_short_bp | 0.00049 | 0.000485 | 0.000485 | 0.000484 | 0.5 | 0.292 | -27.4 | ss_1v08 x1 (bias) |
| folded_short_bp_ahuja | 0.00049 | 0.000486 | 0.000485 | 0.000484 | 0.471 | 0.176 | -27.4 | ss_1v08 x1 (bias) |
| folded_short_bp_ahuja11 | 0.000482 | 0.000483 | 0.000484 | 0.000484 | 0.5 | 0.178 | -27.4 | ss_1v08 x1 (bias) |
| folded_short_bp25 | 0.000508 | 0.000502 | 0.0005 | 0.0005 | 0.444 | 0.262 | -27.4 | ss_1v08 x1 (bias) |
| folded_short_bp_wide | 0.000463 | 0.000363 | 0.000337 | 0.000329 | 0.451 | 0.877 | -27.2 | ss_1v08 x1 (bias) |
| replica | 1.14 | 0.724 | 0.579 | 0.529 | 7.66 | 2.81 | -17.5 | ss_1v08_temp_-40.0 x1 (bias) |
| replica_plong | 1.36 | 0.95 | 0.797 | 0.744 | 14.5 | 2.93 | -17.3 | ss_1v08_temp_-40.0 x1 (bias) |
| combined | 1.08 | 0.717 | 0.574 | 0.524 | 6.18 | 2 | -17.5 | ss_1v08_temp_-40.0 x1 (bias) |

f0 and Q at the six 27 C corners, and THD:

| attempt | f0_ratio | Q | THD tt 1.2 V (%) | THD ss 1.08 V (%) | THD ff 1.2 V (%) |
|---|---|---|---|---|---|
| baseline | 0.989 to 1.01 | 0.974 to 1.04 | 8.05 | 9.49 | 15.3 |
| bp_direct | 0.987 to 1.01 | 0.957 to 1.04 | 5.09 | 6.72 | 11.8 |
| short | 0.982 to 1.02 | 0.973 to 1.02 | 2.7 | 3.25 | 9.77 |
| drive | 0.99 to 1.01 | 0.969 to 1.03 | 7.18 | 9.61 | 14.9 |
| servo | 0.988 to 1.01 | 0.944 to 1.06 | 9.38 | 11.6 | 16.6 |
| short_bp | 0.983 to 1.02 | 0.971 to 1.02 | 1.94 | 1.73 | 7.97 |
| folded | 0.985 to 1.01 | 0.915 to 1.1 | 9.02 | 16 | 6.77 |
| folded_short | 0.987 to 1.01 | 0.961 to 1.04 | 1.56 | 4.24 | 1.19 |
| folded_short_bp | 0.984 to 1.02 | 0.956 to 1.04 | 1.22 | 3.01 | 1.01 |
| folded_short_bp_ahuja | 0.982 to 1.02 | 0.935 to 1.06 | 1.03 | 2.75 | 0.901 |
| folded_short_bp_ahuja11 | 0.984 to 1.02 | 0.945 to 1.05 | 1.15 | 2.89 | 0.982 |
| folded_short_bp25 | 0.985 to 1.01 | 0.958 to 1.04 | 1.16 | 3.2 | 0.891 |
| folded_short_bp_wide | 0.982 to 1.02 | 0.954 to 1.05 | 1.44 | 2.67 | 1.25 |
| replica | 0.986 to 1.01 | 0.957 to 1.04 | 2.21 | 2.34 | 2.48 |
| replica_plong | 0.996 to 1 | 0.95 to 1.05 | 9.08 | 7.4 | 10.4 |
| combined | 0.983 to 1.02 | 0.937 to 1.06 | 1.99 | 2.13 | 2.24 |

Monte Carlo, 40 samples at ss 1.08 V:

| attempt | pass | f0 mean | f0 sigma (%) | Q mean | Q sigma (%) | L_X A (uH) | sigma (%) | L_X B (uH) | sigma (%) |
|---|---|---|---|---|---|---|---|---|---|
| baseline | 32 | 0.985 | 2.75 | 1.04 | 7.47 | 178 | 17.3 | 181 | 21 |
| bp_direct | 31 | 0.979 | 2.9 | 1.03 | 8.42 | 178 | 17.3 | 211 | 16.4 |
| short | 23 | 0.98 | 3.9 | 1.02 | 7.42 | 68.3 | 18.9 | 70.3 | 22.8 |
| drive | 33 | 0.983 | 2.42 | 1.03 | 6.33 | 173 | 14.6 | 182 | 19.5 |
| servo | 27 | 0.984 | 2.79 | 1.05 | 11 | 239 | 18.1 | 246 | 21.6 |
| short_bp | 27 | 0.975 | 4.04 | 1.01 | 5.51 | 68.3 | 18.9 | 72.3 | 21.2 |
| folded | 17 | 0.992 | 2.82 | 1.15 | 12.5 | 224 | 19.7 | 229 | 21.7 |
| folded_short | 23 | 0.996 | 3.12 | 1.07 | 8.02 | 76.6 | 22.1 | 77.7 | 23.4 |
| folded_short_bp | 26 | 0.996 | 3.47 | 1.07 | 7.21 | 76.6 | 22.1 | 83.9 | 19.3 |
| folded_short_bp_ahuja | 20 | 0.991 | 3.35 | 1.09 | 7.81 | 81.3 | 20.7 | 87.1 | 18.5 |
| folded_short_bp_ahuja11 | 23 | 0.995 | 3.45 | 1.08 | 7.56 | 79.3 | 21.5 | 85.8 | 18.9 |
| folded_short_bp25 | 25 | 0.997 | 3.57 | 1.06 | 7.58 | 76.6 | 22.1 | 86.3 | 19.8 |
| folded_short_bp_wide | 26 | 0.993 | 3.24 | 1.07 | 6.87 | 73.1 | 23.9 | 81.4 | 20.7 |
| replica | 21 | 0.975 | 3.04 | 1.05 | 7.13 | 70.9 | 22.9 | 82.1 | 13.7 |
| replica_plong | 23 | 0.99 | 3.49 | 1.06 | 8.08 | 75 | 23.7 | 100 | 18.2 |
| combined | 15 | 0.972 | 3.03 | 1.07 | 7.71 | 74.6 | 20.3 | 84.5 | 12.9 |

X loop margin, worst of both ports at tt 1.2 V, ss 1.08 V and ff 1.2 V (degrees):

| attempt | held 0 pF | held 0.5 pF | held 2 pF | open 0 pF | open 0.5 pF | open 2 pF | with +-10 uA |
|---|---|---|---|---|---|---|---|
| baseline | 52 | 42.5 | 23.3 | 32.1 | -42.6 | -29.3 | -180 |
| bp_direct | 52.1 | 42.6 | 23.4 | 32.1 | -42.5 | -29.3 | -180 |
| short | 50.4 | 40.9 | 16.8 | -66.7 | -27.2 | -23.2 | -77.3 |
| drive | 53.9 | 44.5 | 25.7 | 35.9 | -34.2 | -25.4 | -36.5 |
| servo | 56.9 | 48.7 | 31.5 | 17.8 | -36.8 | -25.8 | -180 |
| short_bp | 48.3 | 41 | 16.9 | -66.8 | -27.2 | -23.2 | -79.4 |
| folded | 41.8 | 32.4 | 12.1 | -115 | -94.6 | -55.2 | -115 |
| folded_short | 32.6 | 19.9 | -16.5 | -195 | -131 | -80.9 | -206 |
| folded_short_bp | 33.7 | 21.4 | -15.8 | -195 | -131 | -82.6 | -205 |
| folded_short_bp_ahuja | 69 | 69 | -5.08 | -202 | -163 | -112 | -208 |
| folded_short_bp_ahuja11 | 52.3 | 46.7 | -6.26 | -200 | -151 | -100 | -205 |
| folded_short_bp25 | 33.6 | 21.2 | -15.7 | -195 | -131 | -82.3 | -206 |
| folded_short_bp_wide | 32.3 | 19.9 | -22.4 | 32.2 | -146 | -91.8 | -202 |
| replica | 35.8 | 24.6 | -7.41 | -210 | -128 | -72.5 | -211 |
| replica_plong | 33.3 | 20.4 | -19 | 35.4 | -154 | -91.6 | -154 |
| combined | 70.6 | 70.5 | 48.7 | 70.6 | -160 | -101 | -162 |

Supply, noise and area:

| attempt | supply, 1.2 V corners (uA) | over 120 samples | sigma | runs not settled in 20 us | noise at f0 (pA/rtHz) | BP noise (nA rms) | range (dB) | gate area (um^2) |
|---|---|---|---|---|---|---|---|---|
| baseline | 55 to 55.3 | 46.8 to 63.8 | 3.68 | 0 | 18.6 | 52.8 | 42.5 | 1639 |
| bp_direct | 58.4 to 60 | 47.4 to 69.7 | 4.2 | 0 | 18.9 | 56.5 | 41.9 | 1708 |
| short | 55.7 to 56.6 | 45.8 to 67.8 | 4.63 | 0 | 17.6 | 53.5 | 42.4 | 1064 |
| drive | 60.2 to 62.5 | 54.7 to 72.5 | 3.85 | 89 | 18.4 | 50.8 | 42.9 | 1655 |
| servo | 55 to 55.3 | 47.2 to 64.3 | 3.22 | 0 | 18.9 | 50 | 43 | 1709 |
| short_bp | 55.8 to 57.8 | 43.8 to 68.7 | 4.87 | 0 | 17.9 | 56 | 42 | 1081 |
| folded | 59.5 to 59.8 | 50.9 to 67 | 4 | 0 | 23.2 | 68.9 | 40.2 | 1859 |
| folded_short | 60.2 to 61.2 | 50.3 to 70.6 | 4.68 | 0 | 21.3 | 71.5 | 39.9 | 1284 |
| folded_short_bp | 60.4 to 62.3 | 49.1 to 71.3 | 4.97 | 0 | 21.6 | 77.6 | 39.2 | 1301 |
| folded_short_bp_ahuja | 60.4 to 62.3 | 49.1 to 71.3 | 4.97 | 0 | 21 | 64.3 | 40.8 | 1301 |
| folded_short_bp_ahuja11 | 60.4 to 62.3 | 49.1 to 71.3 | 4.97 | 0 | 21.5 | 71 | 40 | 1301 |
| folded_short_bp25 | 58.3 to 59.2 | 48 to 67.1 | 4.48 | 0 | 21.5 | 76.7 | 39.3 | 1278 |
| folded_short_bp_wide | 61.2 to 62.9 | 49.7 to 71.9 | 5.06 | 0 | 21.8 | 79.6 | 39 | 1472 |
| replica | 57.1 to 58.2 | 49.8 to 64.9 | 3.85 | 123 | 21.4 | 74.4 | 39.6 | 1193 |
| replica_plong | 54.2 to 54.6 | 47.3 to 60.1 | 3.35 | 123 | 22 | 85 | 38.4 | 1734 |
| combined | 57.1 to 58.2 | 49.9 to 64.8 | 3.85 | 123 | 20.8 | 61.8 | 41.2 | 1193 |

The baseline line reproduces the first version as the biquad document has it:
THD 8.05, 9.49 and 15.3 %, 32 of 40 samples with a Q sigma of 7.5 % and an f0
sigma of 2.75 %, 55.0 to 55.3 uA, a latched operating point at all three 85 C
crossings (node a near VDD, X loop error about 0.5 V, f0_ratio near 6), the
100 us, 300 us and 1 ms ramps and the release from (0, VDD) and (VDD, VDD)
latched at ss 1.08 V -40 C (546 mV, node b at VDD), and 18.6 pA/rtHz, 52.8 nA
rms and 42.5 dB of noise at tt 1.2 V.

## What each attempt taught

**bp_direct.** Taking BP straight from port B's output gates removes the
second fold and its two mirrors from the BP path. THD falls by about a third
(5.1, 6.7 and 11.8 %) and the Monte Carlo line hardly moves, but port B's
extra microampere costs 4.7 uA of supply, because seven branches run at
port B's Iq.

**short.** Outputs, copies and folds at L 1 um with the same W/L have a
quarter of the gate area, so L_X falls from about 180 uH to 70 uH and the
PMOS half gets more of gn's swing through the coupling capacitor. THD falls
to 2.7 and 3.3 % at tt 1.2 V and ss 1.08 V and stays at 9.8 % at ff 1.2 V.
The per-device mismatch doubles, so f0 sigma rises to 3.9 % and the count
falls to 23. At tt 1.2 V 85 C the operating point now holds, but at ff it is
still latched: speed is the THD lever at tt and ss, and something else limits
ff and the hot crossings.

**short_bp.** Both together give the lowest THD of the mirror-loaded stage at
tt and ss (1.9 and 1.7 %) and the lowest Q sigma of the study (5.5 %), but ff
1.2 V stays at 8 % and the 85 C crossings at ff stay latched.

**drive.** Twice the buffer current and twice the coupling capacitance give
the PMOS half more of gn's swing, and change THD by under 1 % (7.2, 9.6 and
14.9 %). The larger capacitor charges through the 0.8 MOhm gate resistor, so
89 of 123 supply runs still move by more than 0.01 uA between 10 us and 20 us
of power-up, and the supply is 60.2 to 62.5 uA. The count rises to 33 with a
Q sigma of 6.3 %, the best of the study, but not enough to matter. The first
version's THD is not set by the PMOS half's gain.

**servo.** A servo pair with 8 times the gate area has about a third of the
offset, but its gate sits on gn, so L_X rises by a third (239 and 246 uH) and
THD by 1 to 2 %. The L_X spread stays at 18 to 22 %, so the servo's offset is
not what spreads Iq. The output devices and the quiescent replica are.

**folded.** The pairs now drain into PMOS sources near VDD and fold down
through PMOS cascodes into an NMOS mirror, so gn no longer has to stay one
pair Vds above the tails. This is the lever that fixes the operating point:
every crossing holds (X loop error under 0.6 mV), every ramp at ss 1.08 V
-40 C comes back, and the releases from the rails come back to within 34 mV
after 5 us (under 0.5 mV once the outputs are short). With L 2 um outputs its
Q still spreads from 0.915 to 1.1 at 27 C and reaches 1.16 at ss 1.08 V
-40 C. At ff 1.2 V it also halves THD. In a scratch copy of the thd deck on the
short attempt, the pair on gn's side kept only 35 mV of Vds at gn's trough at
ff 1.2 V (64 mV at tt 1.2 V), so the loop lost its gain there every period. At
ss 1.08 V THD rises to 16 %. In the same kind of scratch run gn swung from
0.13 V to 0.77 V to drive the slow PMOS half, and ran into the NMOS mirror
below and the fold cascode above. The fold costs 5 uA (the fold current of 1 uA in each of four
branches and the bias diode).

**folded_short.** The folded stage with the fast outputs holds every crossing
and recovers from every ramp and release, and gives 1.6, 4.2 and 1.2 % THD.

**folded_short_bp.** With BP from port B's gates THD is 1.2, 3.0 and 1.0 %,
the count 26, and the supply 60.4 to 62.3 uA, over the row. Its X loops have
only 21 degrees of margin with LP held and 0.5 pF at IN, -16 degrees with
2 pF, and none with LP open. At ss 1.08 V the remaining THD comes from port A:
at the sink peak gn reaches 0.78 V, within 80 mV of the fold cascode's source,
so the loop loses gain there (HD2 1.9 %, HD3 1.7 %, and up to the seventh
harmonic).

**folded_short_bp25.** Port B at 2.5 uA brings the supply to 58.3 to 59.2 uA
with THD 1.2, 3.2 and 0.9 % and 25 of 40 samples.

**folded_short_bp_ahuja and folded_short_bp_ahuja11.** Larger Ahuja
capacitors (392 and 242 fF) raise the held margin to 69 and 47 degrees, but
the slower X loops lag more at f0 when cold: Q at ss 1.08 V -40 C rises to
1.17 and 1.13, out of its row, and the Q mean at ss 1.08 V to 1.09 and 1.08,
so the count falls to 20 and 23. Neither helps with 2 pF or with LP open.
The Ahuja capacitor trades X loop margin against Q at the cold crossing.

**folded_short_bp_wide.** PMOS outputs twice as wide need less gate swing at
the source peak, which lowers ss THD only from 3.0 to 2.7 % and raises the
other two corners and the supply (62.9 uA).

**replica.** Without the servo, both PMOS gates take their DC from one PMOS
diode at the outputs' density. Port B's L_X sigma falls from 19 % to 14 %,
port A's does not (23 %), THD evens out at 2.2 to 2.5 %, and the supply falls
to 57 to 58 uA. The count falls to 21, because the f0 mean moves down to 0.975. The
PMOS gates now settle only through the 0.8 MOhm resistors: none of 123 supply
runs settles within 0.01 uA between 10 us and 20 us, and the filter is still
1.1 mV off 5 us after a 30 us ramp and 7.7 mV after a release.

**replica_plong.** The PMOS devices back at L 2 um for matching slow the PMOS
half again (THD 7 to 10 %), and the L_X spread is no narrower (18 and 24 %).

**combined.** The folded stage, short outputs, BP from port B, 392 fF Ahuja
capacitors and the replica together give the best margins of the study (70
degrees held at 0 and 0.5 pF, 49 degrees with 2 pF), even THD (2.0 to 2.2 %)
and 57 to 58 uA, but Q at ss 1.08 V -40 C is 1.16 and only 15 of 40 samples
pass.

**Monte Carlo.** No lever brought the count near 38. In every attempt L_X
spreads by 13 to 24 % over the 40 samples, because the class-AB quiescent
current follows the threshold mismatch of small output, replica and servo
devices at a gm/ID near 20, and Q follows L_X's phase. Q sigma stays at 5.5
to 12.5 % and f0 sigma at 2.4 to 4.0 %, against the yardstick of 3.5 % and
1.5 % (fifth review, finding 26). Larger devices cost L_X and THD (servo,
replica_plong), and the short outputs that THD needs double the copies'
mismatch. The plan keeps the Q trim for this case. It fixes Q only, so f0
sigma needs its own cut, and the trim is the first lever of the next step.

## Chosen design

The second version is **folded_short_bp25**: the folded input stage, outputs,
copies and folds at L 1 um with the first version's W/L, BP as a third drain of
port B's output devices, port B at 2.5 uA and port A at 2 uA, with the first
version's servo, gate buffers and 133 fF Ahuja capacitors. In the plan's order
of rows:

| row | folded_short_bp25 | limit |
|---|---|---|
| operating point at the four crossings | X loop error 0.22 to 0.28 mV | the filter works |
| ramps of 30 us to 1 ms and release from each rail pair, ss 1.08 V -40 C | 0.0005 mV and 0.44 mV off after 5 us | 20 mV |
| release from each rail pair, ff 1.2 V 85 C | 0.26 mV | 20 mV |
| f0_ratio, six corners and four crossings | 0.964 to 1.04 | 0.95 to 1.05 |
| Q, six corners and four crossings | 0.957 to 1.083 | 0.9 to 1.1 |
| BP THD, tt 1.2 V, ss 1.08 V, ff 1.2 V | 1.16, 3.20, 0.89 % | 1 % |
| 40 samples at ss 1.08 V | 25 pass, f0 sigma 3.6 %, Q mean 1.065, Q sigma 7.6 % | 38 |
| supply, 1.2 V corners | 58.3 to 59.2 uA (48.0 to 67.1 uA over 120 samples, sigma 4.5 uA) | 60 uA |
| X loop margin, LP held, 0 and 0.5 pF | 34 and 21 degrees | 45 degrees |
| X loop margin, LP held with 2 pF, and LP open | -16 degrees, and negative with LP open | 45 degrees |
| least Vds - Vdsat | -27 mV, the bias mirror's leg into port B's servo tail at ss 1.08 V | 50 mV |
| noise at tt 1.2 V | 21.5 pA/rtHz at f0, 76.7 nA rms BP, 39.3 dB | datasheet |
| gate area of the conveyor | 1278 um^2 | none |

Two attempts hold the operating point and f0 and Q at every crossing, recover
from every ramp and release, and meet the supply row: this one and replica.
This one has the lower THD at two of the three corners, more passing samples
(25 against 21) and a supply that settles within 20 us. The replica attempt has
more even THD (2.5 % at worst), but its PMOS gates settle slowly and its f0
mean at ss 1.08 V is 2.5 % low. The attempts with larger Ahuja capacitors have the margins but lose Q
at ss 1.08 V -40 C, which comes first in the plan's order.

Its open rows go to the next step. The X loop margin is set by the Ahuja
capacitance, which moves Q at the cold crossing, so the compensation has to be
centred over the corners and the crossings together, not at 27 C alone. The
THD at ss 1.08 V is port A's gn meeting the fold cascode at the sink peak. The
Monte Carlo row needs the Q trim and a narrower L_X spread (section above).
The servo tails' bias leg sits 27 mV below saturation at ss 1.08 V, and the
replica attempts show the input tails at 63 mV, 17 mV short, at ss 1.08 V
-40 C (fifth review, finding 25).

## Taken into the biquad

The study's choice became the generator's default with two changes, and the
attempts below were added to the study for them (`conveyor_study --attempt
NAME`, runs of 2026-12-25, each with its own centred compensation unless
marked untuned). doc/conveyor_study.csv and the tables above keep the sixteen
lines of the first study run.

Port B went back to 2 uA. At 2.5 uA its L 1 um copies leave the FDCCII's
zout_zbp, zout_zbpc, zout_zbn and zout_zbnc rows at 0.92 to 0.99 MOhm and the
biquad's zout_bp at 0.949 MOhm (ff 1.08 V), against at least 1 MOhm, and the
first version met all of them. At 2 uA port B's outputs read as port A's.

The follower and gate-buffer loads were one 2 um or 4 um finger against the
bias unit's 0.5 um fingers, so they carried 13 % more than their units at tt,
31 % more at ss and 2 % less at ff (one 2 um finger against four 0.5 um
fingers at 1 uA, dc runs at -40, 27 and 85 C). They are now drawn in the
unit's own fingers, which put the full FDCCII (port B then at 2.5 uA) at 57.2
to 59.8 uA against 60.2 to 61.1 uA. That costs Monte Carlo spread, see the
last line below.

| attempt | change | THD tt 1.2, ss 1.08, ff 1.2 V | zout_bp, zout_hp (MOhm) | least Vds - Vdsat, quiescent and trough | other |
|---|---|---|---|---|---|
| folded_short_bp25 | port B at 2.5 uA, unit-finger loads | 1.16, 3.52, 0.88 % (signoff run) | 0.949 to 0.991, 0.490 to 0.551 | -34 mV (servo tail, ss 1.08 V 85 C), -58 mV (bias leg, ss 1.08 V -40 C) | |
| folded_short_bp20 (chosen) | port B at 2 uA | 1.18, 3.85, 0.82 % | 1.111 to 1.247, 0.532 to 0.621 | -27 mV (ss 1.08 V), -58 mV (ss 1.08 V -40 C) | |
| folded_short_bp20_servo_wide | servo pair 2/1 um a finger | 1.97, 5.44, 1.26 % | 1.109 to 1.245, 0.531 to 0.620 | -12 mV, -58 mV (ss 1.08 V -40 C) | the servo's gate adds to the loop node |
| servo_wide (untuned) | folded_short_bp25, servo pair 2/1 um | | | -12 mV, -58 mV | +3 mV quiescent at every other point |
| native_narrow (untuned) | folded_short_bp25, followers 4/0.5 um | | | -27 mV, -65 mV | |
| servo_wide_native_narrow (untuned) | both | | | -27 mV, -65 mV | |
| single-finger loads | folded_short_bp25 with the old follower loads, both at one compensation | | | | 40 samples at ss 1.08 V: f0 sigma 3.58 %, Q sigma 7.46 %, 27 pass, against 4.91 %, 8.09 % and 23 with unit-finger loads |

The sat runs of the first three lines cover the six corners at 27 C and ss
1.08 V -40 C, those of the untuned three add the four crossings. The cold
trough sits in the bias mirror's legs into the input tails in every attempt,
so neither the servo nor the followers' size reaches it (fifth review,
finding 25).

## Sizing code against simulation

The sizing code (barnacle/sizing/conveyor.py) now follows the generator's
options: port B's own width, the servo pair's gate only where there is a servo,
the folded stage's NMOS mirror on the loop node, and the fold's branches in the
count.

| figure | sizing code | simulation |
|---|---|---|
| L_X of port B, folded_short_bp25, ss 1.08 V | 78.0 uH | 84.3 uH (xport on the FDCCII cell; 74.7 uH at ff 1.2 V) |
| supply current, folded_short_bp25 | 56.5 uA by count | 58.3 uA at tt 1.2 V (supply bench) |
| L_X of port B, baseline, ss 1.08 V | 178.7 uH | 180.7 uH |
| phase of a 1:1 pfet_01v8_lvt mirror of 6.4/4 um at 2 uA, f0, tt 1.2 V | 9.19 degrees | 8.73 degrees, gain 0.988 (benches/study/mirror_lag.sp; machine notes: 8.7 degrees, 0.98 to 0.99) |

The estimate is 7.5 % under the simulated L_X of the chosen design and the
count 3 % under its supply. The mirror point reproduces a measured fact of
the machine notes with our own deck, and tests/test_conveyor_study.py holds the
tables' lag within 10 % of it. For the replica attempts the estimate is 19 %
low (65.8 against 81.0 uH), because it treats the PMOS half as driven by the
same coupling as before.

## Fifth review

| # | finding | study run |
|---|---|---|
| 24 | a floating class-AB control can't be biased | the sat bench prints PMOS gate less NMOS gate at each crossing: -215 to -257 mV at ss 1.08 V -40 C and +250 to +422 mV at 85 C over every attempt, so a drive between the gates must span both signs. THD at ff 1.2 V fell from 15.3 % to 0.9 % through the folded stage, not through the drive (drive attempt 14.9 %) |
| 25 | the cold end of the input stage | the folded stage mends the hot end (every 85 C crossing holds). At ss 1.08 V -40 C the input tails sit 17 mV under saturation (replica attempts, 63 mV against 80.5 mV), and the cold-end shift is not built |
| 26 | a Q sigma of 4.5 % does not give 38 of 40 | the mc line of every attempt prints the count, the mean and sigma of f0 and Q and the L_X spread against the yardstick (Q mean within 1.5 % of 1, Q sigma 3.5 %, f0 sigma 1.5 %). No attempt meets it |
| 27 | the recovery set steps over the latch | the startup bench runs 30 us, 100 us, 300 us and 1 ms ramps at ss 1.08 V -40 C and releases from each rail pair there and at ff 1.2 V 85 C. The baseline latches (546 mV). Every folded attempt with short outputs recovers, and the folded one with L 2 um outputs is 34 mV off after a release. It is a study bench and not yet a row |
| 28 | the CI budget on 2 cores | the study runs outside CI. Its startup runs take about 100 CPU s each at a 100 ns step ceiling during the ramps |

## Not run

The Q trim, the non-switching class AB with a minimum-current selector and the
replica-servoed level shift of the plan were not built. The drive attempt is
the nearest form of the symmetric drive that the existing coupling capacitor
allows. The study runs THD, margins and noise at the three corners that the
plan names and not at all six. The startup ramps run at ss 1.08 V -40 C only,
with releases at ff 1.2 V 85 C too. None of the study benches is a row of the
biquad's configuration yet, so CI does not hold any of these figures.

The noise figures leave out the thermal noise of the poly resistors' bodies,
because the kit models each body as a behavioural resistor, which ngspice
treats as noiseless. Only the resistor heads are counted. With a copy of the
kit model that has a linear body, R1 alone gives 1.2905 pA/rtHz against
sqrt(4kT/R) = 1.287 pA/rtHz, and the first version's figures rise by about
1 % (18.72 pA/rtHz, 53.3 nA rms, 42.45 dB at tt 1.2 V, scratch runs of the
noise deck). The noise deck's figures were checked against a hand calculation
on a resistor-only copy of the deck (10 kOhm from IN to LP and to BP), which
they matched to five digits. The CSV
and the plot are written by the study and are not hand-edited.
