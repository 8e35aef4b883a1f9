# Proof of the filter equations

We prove the paper's equations on an ideal conveyor before we trust any transistor result. The ideal conveyor is a hand-written Verilog-A model of the terminal matrix of equation (1), with every tracking gain of matrix (8) as a parameter ("Current-Mode Biquad Filters Employing Single FDCCII", Sections 2 and 3). It is placed in the connections of Fig. 2, Fig. 3a and Fig. 3b with plain SPICE resistors and capacitors (R1 = R2 = 10 kOhm, C1 = C2 = 10 pF), run through an ngspice ac analysis, and every response is held against its equation at every frequency point.

## The ideal matrix

models/fdccii_ideal.va is compiled by OpenVAF into build/osdi/fdccii_ideal.osdi (`make osdi`, which `make` runs as part of the views). Its terminals are those of the transistor cell, in the same order, so a bench can swap one for the other. Currents are taken as flowing into each terminal, and every voltage is referred to VSS.

| terminal | behaviour |
|---|---|
| Y1, Y2, Y3, Y4 | no current |
| XA | V_XA = beta1 V_Y1 - beta2 V_Y2 + beta3 V_Y3 |
| XB | V_XB = -beta1 V_Y1 + beta2 V_Y2 + beta4 V_Y4 |
| ZAP, ZAN | I_ZAP = alpha_ap I_XA, I_ZAN = -alpha_an I_XA |
| ZBP, ZBN | I_ZBP = alpha_bp I_XB, I_ZBN = -alpha_bn I_XB |
| ZBPC, ZANC, ZBNC | copies of ZB+, ZA- and ZB-: alpha_bpc I_XB, -alpha_anc I_XA, -alpha_bnc I_XB |
| IBIAS | 100 kOhm to VSS (parameter rbias), so the bias current that every bench forces in has a DC path |
| VDD | no current |
| VSS | reference |

Every alpha and beta defaults to 1. Each X port is an ideal voltage-source branch, and its current is the branch current that the Z outputs copy. There is no series resistance, so the X ports add no error of their own. The ideal runs below agree with the equations to 3e-7 % at worst, which is rounding in the solver and in the 13 digits that ngspice writes.

ngspice 45 loads the model at run time with `pre_osdi` in a `.control` block at the top of the deck, before the netlist is parsed. A relative path is taken from the deck's own folder, so the decks in benches/proof/ name `../../build/osdi/fdccii_ideal.osdi` and can be run from any folder. The instance name must begin with N, and the model card names the module (`.model fdccii fdccii_ideal beta1=...`). A misspelled parameter is only a warning in the ngspice log, and the proof fails on any line in the log that it does not expect.

## The three connections

Fig. 2 is the connection of architecture.md ("The filter"). Its outputs are the currents in the four passives and the two taps, each measured by a 0 V source. The taps and ZA+ go into VCM-held loads.

| node | connected to |
|---|---|
| XA | input current I_IN, R1 to VCM (LP) |
| XB | R2 to VCM (BP1) |
| b | C1 to VSS (BP2), Y1, Y4, ZB+ |
| a | C2 to VSS (HP), Y2, Y3, ZA-, ZB- |
| BP tap | ZBPC |
| HP tap | ZANC and ZBNC |

Fig. 3a and Fig. 3b are not legible in our copy of the paper, so we found them by search (benches/proof/connections.py, with its output in benches/proof/connections.txt). C1 and C2 are grounded on two nodes b and a, R1 and R2 may sit on XA, XB, a or b, each Y input on one of those nodes or on VCM, and each Z output on one of those nodes or on VCM. The output is one Z output or a copy of one, and each input current may go into any of the four nodes. With random values for the passives, the script keeps every connection whose nodal determinant is the equation's denominator and whose output gives each input's numerator. It then works each one out with non-ideal gains and compares every coefficient with Tab. 3. Equation (4) is met by 16 connections and equation (6) by 272 (each choice of output and input nodes counted). Most of the 272 differ from one another only in ways that the ideal matrix can't see, such as a Y input moved onto an X node or ZB- feeding XA instead of node a. Tab. 3 leaves exactly one of each, and the tables below are those two. The search takes about 40 s and is not part of `make proof`.

Fig. 3a has four inputs and takes its output from ZB-.

| node | connected to |
|---|---|
| XA | input I2, R1 to VCM |
| XB | input I3, R2 to VCM |
| a | input I4, C2 to VSS, Y1, Y3, ZB+ |
| b | input I1, C1 to VSS, Y4, ZA- |
| VCM | Y2, ZA+, ZBPC, ZANC, ZBNC |
| output | ZB- into a VCM-held load |

Fig. 3b has three inputs and is the loop of Fig. 2. Its output is a copy of ZB-, because ZB- itself is in the loop at node a, so our cell takes it from ZBNC.

| node | connected to |
|---|---|
| XA | R1 to VCM |
| XB | input I2, R2 to VCM |
| a | input I3, C2 to VSS, Y2, Y3, ZA-, ZB- |
| b | input I1, C1 to VSS, Y1, Y4, ZB+ |
| VCM | ZA+, ZBPC, ZANC |
| output | ZBNC into a VCM-held load |

Each response of the paper's lists after (4) and (6) is its own ac run, with the named inputs driven at 1 A and the rest at 0. With C1 = C2 every response in the lists exists.

| connection | response | inputs driven |
|---|---|---|
| Fig. 3a | lp | I1, I4 |
| Fig. 3a | bp_i1 | I1 |
| Fig. 3a | bp_i2 | I2 |
| Fig. 3a | hp | I3 |
| Fig. 3a | bs_i1 | I1, I3, I4 |
| Fig. 3a | bs_i2 | I2, I3, I4 |
| Fig. 3a | ap | I1, I2, I3, I4 |
| Fig. 3b | lp | I1 |
| Fig. 3b | hp | I2 |
| Fig. 3b | bp | I3 |
| Fig. 3b | bs | I1, I2 |
| Fig. 3b | ap | I1, I2, I3 |

## How the proof runs

`make proof` compiles the model if needed and runs `python -m barnacle.proof`. Every deck in benches/proof/ is written by benches/proof/generate.py from barnacle/proof/benches.py, and the proof first checks that the committed decks are exactly what the generator writes today. Each connection has two decks, one with unit gains and one with every gain skewed (beta1 0.97, beta2 1.02, beta3 0.95, beta4 1.04, alpha_ap 0.94, alpha_an 1.06, alpha_bp 0.96, alpha_bn 1.05, alpha_bpc 0.98, alpha_anc 1.03, alpha_bnc 0.93). Each deck runs in its own folder under build/proof/, on one thread (`set num_threads=1` and OMP_NUM_THREADS=1), with its iteration limits set by count in the deck and no time limit.

The sweep runs from 1.591549 kHz to 159.1549 MHz (f0/1000 to 100 f0 of Fig. 2) at 40 points a decade, 201 points, with f0 itself on a point. A response passes when, at every point:

- its magnitude is within 0.5 % of the equation's,
- its phase is within 0.29 degrees of the equation's, which is the angle of a 0.5 % error at right angles to the response, so that magnitude and phase share one budget,
- and the poles of a biquad fitted to the simulated response (least squares on all 201 points) give w0 and Q within 0.5 % of (3), (5) or (7), or of their non-ideal forms (9a) and (9b), (11a) and (11b).

The unit-gain runs are held against equations (2), (4) and (6). The skewed runs are held against the non-ideal forms. For Fig. 2 that is the node analysis of architecture.md with the denominator C1 C2 (s^2 + s w0'/Q' + w0'^2) from (9a) and (9b), and for Fig. 3a and Fig. 3b it is Tab. 3 with the changes given below. A missing, empty, truncated or garbled output file, a log line that is not expected, a wrong number of data rows, a point off the expected frequency or a missing tool fails the proof, and `make proof` exits non-zero. tests/test_proof.py holds these cases, and `make test` runs the proof after the unit tests.

## Results

All 36 responses pass. This is the run of `make proof` on 2026-12-24. Magnitude and f0 and Q errors are in percent, phase errors in degrees, frequencies in MHz.

| connection | response | worst magnitude error | at | worst phase error | at | f0 error | Q error |
|---|---|---|---|---|---|---|---|
| Fig. 2 | lp | -3.6e-11 % | 1.419 | -8.4e-12 | 3.563 | 1.7e-11 % | 1.4e-11 % |
| Fig. 2 | bp1 | -4.2e-11 % | 159.2 | -6.5e-12 | 0.0024 | 1.5e-11 % | 3.0e-11 % |
| Fig. 2 | bp2 | -4.2e-11 % | 159.2 | 6.1e-12 | 2.998 | 1.5e-11 % | 3.0e-11 % |
| Fig. 2 | hp | -4.0e-11 % | 1.892 | -9.2e-12 | 0.895 | 1.4e-11 % | 1.2e-11 % |
| Fig. 2 | bp_tap | -4.2e-11 % | 159.2 | -6.5e-12 | 0.0024 | 1.5e-11 % | 3.0e-11 % |
| Fig. 2 | hp_tap | 8.3e-09 % | 0.0016 | 2.0e-11 | 0.0020 | 9.6e-12 % | 5.9e-12 % |
| Fig. 2, skewed | lp | -4.9e-11 % | 0.1418 | 1.1e-11 | 15.92 | 8.0e-13 % | -3.2e-12 % |
| Fig. 2, skewed | bp1 | -4.8e-11 % | 16.86 | -7.8e-12 | 1.339 | -3.4e-12 % | 5.0e-12 % |
| Fig. 2, skewed | bp2 | -4.4e-11 % | 1.419 | 7.1e-12 | 4.486 | 4.2e-12 % | -2.6e-11 % |
| Fig. 2, skewed | hp | 4.6e-11 % | 39.98 | 1.4e-11 | 3.364 | -1.1e-09 % | -9.1e-10 % |
| Fig. 2, skewed | bp_tap | -4.4e-11 % | 0.0169 | -9.1e-12 | 1.892 | 3.3e-12 % | 1.5e-11 % |
| Fig. 2, skewed | hp_tap | 8.7e-11 % | 0.0071 | -8.2e-10 | 0.0019 | -8.1e-10 % | -5.4e-10 % |
| Fig. 3a | lp | -7.3e-11 % | 159.2 | 1.4e-11 | 1.502 | -5.1e-12 % | -4.2e-12 % |
| Fig. 3a | bp_i1 | 4.7e-11 % | 150.3 | -9.1e-12 | 0.895 | -3.7e-12 % | -9.5e-11 % |
| Fig. 3a | bp_i2 | 4.7e-11 % | 150.3 | -9.1e-12 | 0.895 | -3.7e-12 % | -9.5e-11 % |
| Fig. 3a | hp | 5.0e-11 % | 39.98 | 3.4e-11 | 0.0021 | 1.4e-09 % | 7.4e-10 % |
| Fig. 3a | bs_i1 | 7.5e-11 % | 2.248 | -5.9e-12 | 2.830 | 3.0e-11 % | 6.1e-10 % |
| Fig. 3a | bs_i2 | 7.5e-11 % | 2.248 | -5.9e-12 | 2.830 | 3.0e-11 % | 6.1e-10 % |
| Fig. 3a | ap | 6.2e-12 % | 3.774 | -3.2e-12 | 0.2830 | 2.5e-11 % | 3.9e-10 % |
| Fig. 3a, skewed | lp | -4.6e-11 % | 0.1064 | 1.1e-11 | 75.30 | 4.0e-13 % | -3.8e-12 % |
| Fig. 3a, skewed | bp_i1 | -4.5e-11 % | 0.2998 | 1.0e-11 | 2.004 | -4.6e-12 % | -5.8e-11 % |
| Fig. 3a, skewed | bp_i2 | -4.0e-11 % | 0.0034 | -1.4e-11 | 0.0020 | -8.3e-13 % | 4.0e-11 % |
| Fig. 3a, skewed | hp | 3.1e-08 % | 0.0016 | -4.5e-11 | 0.0017 | -1.7e-09 % | -8.2e-10 % |
| Fig. 3a, skewed | bs_i1 | 4.7e-11 % | 31.76 | -5.8e-12 | 11.93 | 8.9e-11 % | 2.7e-09 % |
| Fig. 3a, skewed | bs_i2 | -4.7e-11 % | 126.4 | -6.6e-12 | 0.6712 | 1.3e-10 % | 3.8e-09 % |
| Fig. 3a, skewed | ap | -4.7e-11 % | 63.36 | 1.2e-11 | 1.264 | 8.6e-11 % | 1.7e-09 % |
| Fig. 3b | lp | -3.6e-11 % | 1.419 | -8.4e-12 | 3.563 | 1.7e-11 % | 1.4e-11 % |
| Fig. 3b | bp | -4.2e-11 % | 159.2 | -6.5e-12 | 0.0024 | 1.5e-11 % | 3.0e-11 % |
| Fig. 3b | hp | -4.0e-11 % | 1.892 | -9.9e-12 | 0.0016 | 1.4e-11 % | 1.2e-11 % |
| Fig. 3b | bs | 3.0e-07 % | 1.591 | -2.3e-09 | 1.591 | 8.6e-11 % | 8.4e-10 % |
| Fig. 3b | ap | 6.2e-12 % | 1.339 | -3.5e-12 | 0.5033 | 2.2e-14 % | -1.7e-10 % |
| Fig. 3b, skewed | lp | 4.0e-11 % | 4.751 | -1.2e-11 | 15.92 | -8.7e-13 % | -5.2e-12 % |
| Fig. 3b, skewed | bp | 4.1e-11 % | 0.0018 | 1.4e-11 | 0.0021 | 6.7e-12 % | 2.4e-11 % |
| Fig. 3b, skewed | hp | -4.7e-11 % | 0.0024 | -1.7e-10 | 0.0021 | -3.3e-10 % | -2.7e-10 % |
| Fig. 3b, skewed | bs | 2.1e-11 % | 1.686 | 8.2e-12 | 1.686 | -9.2e-12 % | -1.2e-10 % |
| Fig. 3b, skewed | ap | 4.5e-11 % | 0.895 | -5.9e-12 | 0.895 | -2.9e-11 % | -3.5e-10 % |

The largest errors sit where the response is smallest or is a difference of larger currents: the notch of the Fig. 3b band-stop at f0, and the HP tap well below f0, where I_IN - LP - BP1 loses digits. Even there the error is six decades under the limit.

## The form of (4)

The printed denominator of (4) is s^2 C1 C2 + s C1 G2 + s C1 G2, which repeats its s term and has no constant term. (5a) gives w02^2 = 2 G1 G2 / (C1 C2), and Tab. 3 has the constant G1 G2 alpha_an alpha_bp beta4 (beta1 + beta3), which is 2 G1 G2 at unit gains. The connection that the search found gives that constant too. We therefore use s^2 C1 C2 + s C1 G2 + 2 G1 G2, with the numerator as printed. Held against the same Fig. 3a run, the printed form is off by up to 147 % (at 2.38 MHz) and by 90 degrees at the low end of the sweep. `make proof` prints these figures after the results, without judging them.

## What Tab. 3 says, and where it disagrees

Tab. 3 gives the non-ideal transfer functions of Fig. 3a and Fig. 3b. With the connections above, every coefficient of Tab. 3 comes out of the circuit except these.

| connection | Tab. 3 prints | the circuit gives | evidence |
|---|---|---|---|
| Fig. 3a | s C1 G2 alpha_bn beta1 in the denominator | s C1 G2 alpha_bp beta1 | the damping current comes from ZB+ on node a, and (11b) has the square root of alpha_bp under its fraction, which alpha_bp here gives (with alpha_bn, Q' would go with the square root of alpha_bp over alpha_bn) |
| Fig. 3b | C2 G2 alpha_bn (beta1 - beta4) in the s term of the denominator | C2 G2 alpha_bp (beta1 - beta4) | the text says Fig. 3b has the denominator of Fig. 2, which is (9a) and (9b) with alpha_bp in both places |
| Fig. 3b | G1 G2 alpha_an alpha_bn (beta1 beta3 + (beta2 - beta3) beta4) as the constant of the denominator | the same with alpha_bp | same |
| Fig. 3b | + I3 C1 G2 alpha_bn beta2 in the numerator | - I3 C1 G2 alpha_bn beta2 | (6) has -I3 s C1 G2 |

The alpha_bn that Tab. 3 puts in every numerator term of Fig. 3b is the gain of the output copy, which is alpha_bnc in our cell. The proof uses the circuit's column. With the skewed gains, Tab. 3 as printed is off from the runs by 9.4 % (Fig. 3a, at 2.25 MHz) and 9.4 % (Fig. 3b, at 0.42 MHz), and by 33.6 % and 180 degrees in the Fig. 3b all-pass, where the sign of I3 matters. Both are far outside the 0.5 % limit, while the circuit's column meets it to 3e-8 %.

The sensitivities printed for Fig. 3a in (12b) give Q a sensitivity of -1/2 to alpha_bn, which fits neither column. We did not use (12) or Tab. 4.

## What was not run

- The proof is of the equations, on plain resistors and capacitors. The kit's passives, the 0.5 pF at IN and the transistor conveyor are not part of it.
- One set of skewed gains was run, and the copies' gains (alpha_bpc, alpha_anc, alpha_bnc) enter only the outputs that use them. alpha_ap enters no response in any of the three connections.
- The connection search is not rerun by `make proof`, and it covers only the space described above. A connection outside it (a floating element, an input into a Y-only node, an output that sums several Z currents) was not searched.
- The alpha and beta extraction from the transistor netlist against (9a) and (9b), and the +-5 % study of Tab. 5, are not part of this proof.
