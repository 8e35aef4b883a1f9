Design review
=============

The plan ("barnacle-cells architecture") was reviewed before any design work,
and its findings are kept in "Design review of the architecture". This table
carries each finding with the test or run that covers it. A row that a later
step of the plan covers names that step ("Order of work" in the plan). Nothing
in a row's last column has run unless the row says where it ran.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Z copies on the X loop's gate node make the loop slow. At tt 1.08 V port B sees
       0.5 pF to 0.95 pF there, so Z_X at f0 is 5 kOhm to 9 kOhm and inductive and
       the filter's poles cross into the right half plane.
     - high
     - Budget kept as excess phase and f0 error. Shared folds and no unused outputs
       on the loop nodes, a lead capacitor of about L_X / R^2 across R1 and R2, and
       sizing code that prints L_X, phase sum, f0 sum, sigmas and current for every
       candidate.
     - Step 2: the single MiM cells (206 fF and 499 fF) that the lead capacitors
       will be drawn from. Step 3, run: the sizing table prints L_X, phase, f0
       error, sigmas and the count for three candidates (`make sizing`), and the
       xport bench measures Z_X of 1732 to 2169 Ohm (L_X 173 to 217 uH, real
       part -79 to +60 Ohm) at the six corners (`signoff run
       signoff/fdccii.toml`). The 300 Ohm budget rows zx_a and zx_b are missed,
       with three attempts in the FDCCII document. Step 4, run: lead capacitors
       across R1 and R2 (0.96 and 1.95 pF, and 1.5 and 2.5 pF) ring with the X
       loop near 10 MHz, so the biquad takes leads in series with C1 and C2,
       2 pF on node a and a 133 fF Ahuja capacitor in each port instead. The ac
       bench gives f0_ratio 0.989 to 1.011 and Q 0.974 to 1.045 at the six
       corners (`signoff run signoff/biquad.toml`, the biquad document).
   * - 2
     - With followers on the Y inputs only, every beta is about 0.84 (native device,
       10/0.5, 1 uA) and the pair tails lose their headroom at ss 1.08 V. f0_ratio
       comes out near 0.83.
     - high
     - Six matched followers (Y1 to Y4, XA, XB). Native L held at 0.5 um in one
       model bin.
     - Step 2, done for the follower alone: the generator refuses a native L
       outside 0.5 to 0.59 um and a finger outside one model bin
       (tests/test_follower.py, bad input), and the follower_shift and
       follower_gain rows hold the shift and gain at 1 uA on the extracted
       netlists at every corner (`signoff run signoff/primitives.toml`). The
       crossings ss 1.08 V -40 C and ff 1.08 V 85 C miss those rows and are
       listed under study:crossings. Step 3, run: six matched followers in
       the generator, and the gains bench gives beta of 0.970 to 0.997 at
       the six corners, so the 0.99 budget rows miss at ff 1.2 V and ff
       1.08 V. The pair gate at the signal trough was not run. At ss 1.08 V,
       -40 C the tails already sit at 63 mV at the operating point
       (the FDCCII document, Crossings).
   * - 3
     - The f0 and Q budget did not add up, and magnitude-only alpha and beta miss
       phase. A fold with 0.991 magnitude but 5.7 degrees of lag moves f0 by +4 %
       and Q by +5 %.
     - high
     - Budget rewritten over both ports and both nodes with the Q sensitivity of
       about 3.7 % a degree. alpha and beta taken as complex numbers.
     - Step 3, run: the gains bench prints the phase of each alpha and beta at
       f0. The "+" copies lead by 0.06 degrees, the folds lag 5.1 to 7.8
       degrees (ZBPC 9.5 to 10.7), and beta lags 10.0 to 13.3 degrees. Step 7:
       (9a) and (9b) predict f0 and Q within 3 %. Not built yet (proof:alpha_beta).
   * - 4
     - The mismatch budget was too small for the PDK's A_VT (5.46 mV um n lvt,
       10.89 mV um p lvt). 40 seeds gave 2.0 % and 3.7 % copy sigma, and tail ratios
       move Q with a sensitivity of 1.5.
     - high
     - Copy sigma about 2 %, f0 systematic error within 1.5 %, tails inside the Q
       budget, and BP THD over 40 samples as a stretch row.
     - Step 3, run: 40 samples at ss 1.08 V (`make study`) give alpha sigma of
       1.8 % and 2.1 % on the "+" outputs and 2.8 % and 2.9 % on the "-"
       outputs, so the "-" outputs miss the 2.0 % budget. Step 4, run: the mc
       row gives 34, 28 and 31 of 40 at tt, ss and ff 1.08 V, and thd_bp_mc
       4.1 % to 11.9 % (`signoff run signoff/biquad.toml`). Q spreads 6.6 to
       7.6 %, because the beta phases spread 1.2 and 1.7 degrees with the
       class-AB current as well as alpha's 2.9 %. Three attempts are in the
       biquad document, and the row is open as biquad:spec:mc_f0_q. Step 6:
       the same rows after extraction. The common-centroid layouts these sigmas
       assume are held by the centroid check on every swept mirror, pair,
       two-resistor array and MiM pair (`make centroid`, run by `make test`),
       and their systematic match by the mirror_ratio, pair_offset,
       resistor_match and mim_ratio rows on the extracted netlists.
   * - 5
     - A 7/3 class-AB PMOS can't source the XA peak at 1.08 V (3.2 uA at ss -40 C
       where 16.1 uA is needed), and the HP tap, ZANC in parallel with ZBNC, halves
       the output impedance to about 0.65 MOhm.
     - high
     - The sizing code checks each class-AB half at quiescent plus peak current at
       ss, -40 C, 1.08 V. ZANC and ZBNC get at least 2 MOhm each.
     - Step 3, run: the sizing code sizes the PMOS half at ss 1.08 V, -40 C
       (19/2 um, gate 0.201 V at Iq plus 14.1 uA), and the swing bench on the
       full conveyor gives 0.194 V there, 6 mV under the floor. Every Z
       output measures 1.70 MOhm or more at the six corners (zout bench), so
       ZANC and ZBNC miss the 2 MOhm each that the fix asks for, and the HP
       tap will be about 0.85 MOhm. Step 4, run: zout_hp is 0.833 to 0.885
       MOhm and thd_bp 7.1 % to 15.3 % at the six corners, both open
       (biquad:spec:zout_hp, biquad:spec:thd_bp).
   * - 6
     - Capacitance at IN lowers Q (0.90 at 1.11 pF) and forms the XA loop's second
       pole with R1.
     - medium
     - Every bench carries 0.5 pF at IN. The datasheet sends larger sources to the
       next release's current buffer.
     - Step 4, run: every biquad bench carries 0.5 pF at IN. With the ideal
       matrix Q is 0.952 (doc/biquad_ideal.md). With the conveyor and LP open,
       port A has -45 to -37 degrees of margin and limit-cycles (biquad:spec:pm,
       settle and ringing_open). The datasheet is not written yet.
   * - 7
     - One class-AB transistor 30 % wider gives alpha about 1.15 and f0 +7.2 %,
       which an f0_ratio of 0.95 to 0.97 still passes, so the fault can be missed.
     - high
     - The planted fault widens both halves of the ZA- output (alpha 1.3, f0 about
       +14 %). The one-transistor case is kept and listed as a miss where it is not
       caught.
     - Step 4, run on the schematic: faults z_widened (both halves, f0_ratio
       1.09 to 1.13) and z_widened_one (PMOS half, f0_ratio up to 6.9 where
       the filter breaks) are both caught by f0_ratio (`signoff run
       signoff/biquad.toml`, faults). Step 5: the same patches on the layout.
   * - 8
     - With LP open, node b has no DC feedback and a 28 nA ZB+ error ramps it to a
       rail in about 0.2 ms.
     - medium
     - 1 MOhm res_xhigh_po from LP to VCM inside the biquad, and a bench with LP
       open.
     - Step 2, done for the part: res_w0p35_l13p585_s10_n1 draws the 1 MOhm
       resistor, held to the kit's nominal by the resistor_error row at every
       corner. Step 4, run: the biquad holds LP with res_w0p35_l13p5_s10_n1
       (about 1 MOhm), and the conditions bench (`make conditions`) finds the
       filter biased with LP open, but port A limit-cycles there (the biquad
       document, Conditions). Step 6: the resistor in the layout.
   * - 9
     - A NAME:* pending row hides a regression once its first item passes.
     - medium
     - Once an item of a configuration passes, NAME:* gives way to rows for the
       items still failing.
     - Steps 1 and 2, done: signoff/pending has no primitives:* row. Every
       swept primitive and every row of signoff/primitives.toml fails CI when
       missed (`signoff run signoff/primitives.toml` in `make test`). The one
       primitives row left is lvs of the guard rings alone, which signoff can't
       judge (a cell with no device), with the ring check standing in.
   * - 10
     - The supply count left out a branch of each fold (48 uA, not 40 uA, before
       control current).
     - medium
     - Count rewritten (46 uA at tt, 44 uA in the biquad) and owned by the sizing
       code.
     - Step 3, run: the sizing code counts 54 uA branch by branch, checked by
       hand (tests/test_sizing.py) and against a tt operating point
       (tests/test_fdccii.py, 54.4 uA). The supply bench gives 51.7 to 56.7 uA
       at the 1.2 V corners.

Cases of the second review
--------------------------

These cases were found by reading the plan, before any conveyor or filter
existed. No simulation was run for them, because the blocks they fall on are not
built yet. Each case holds for the plan as written, so its rule is given here
for the step that builds the block, and its rows stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Rule for the block
     - Covered by
   * - 1
     - With the pairs grouped as (Y1,Y2),(Y3,XA) and (Y2,Y1),(Y4,XB), an overload
       that leaves node b high and node a low fully steers pair (Y2,Y1). A tail of
       the (Y4,XB) pair 2 % larger then balances XB about 0.2 V under b, above VCM,
       so ZB+ keeps b high and the filter stays stuck. Every bench starts from a
       solved operating point and can pass.
     - high
     - The differential difference stage pairs (Y1,XA) with (Y3,Y2) and (Y2,XB)
       with (Y4,Y1). In Fig. 2 each pair then sees no difference and the tail
       ratios drop out of Q. A power-up and overload-recovery transient bench joins
       the biquad's rows.
     - Step 3: the FDCCII generator. Step 4, run: the recovery bench recovers
       from the supply ramp and an outward pulse, but a 50 uA pulse into IN
       leaves node a at 1.15 V and node b at 1.04 V at tt and ff 1.2 V (562 mV),
       a latched state that this grouping was meant to remove. Open as
       biquad:spec:recover, with loop_lock as a guard at the operating point.
   * - 2
     - No bench sees an X loop oscillate. With L_X of 30 uH, R1 of 10 kOhm and
       0.5 pF at IN, the XA loop has about 42 degrees of margin from the load pole
       alone, and with LP open L_X and 0.5 pF resonate near 41 MHz. The ac, zout,
       xport and supply benches are linear or DC, and the THD bench's harmonics stop
       at 14 MHz.
     - high
     - A binding row at every corner for the phase margin of both X loops, and a
       current step at IN that must settle, with LP held and open and with 0 and
       0.5 pF at IN.
     - Step 4, run: the settle bench settles with LP held in 1.0 to 1.4 us, and
       with LP open port A limit-cycles at about 0.6 V; the pm bench gives
       -45 to -37 degrees there (port B 55 to 68). Open as biquad:spec:pm,
       settle and ringing_open.
   * - 3
     - Nothing limits the gain or shape of the BP and HP outputs. If the generator
       leaves ZBNC off the HP net, HP carries HP + BP (1.41 at f0 instead of 1) and
       falls at first order below f0, and a ZBPC drawn at 0.7 size gives a BP gain
       of 0.7. f0 and Q come from BP
       and don't move, and LVS is clean because both views share the generator.
     - medium
     - Binding rows of the project at every corner against equation (2): LP gain
       at f0/100, BP gain at f0 and HP gain at 2 f0 (each within 5 %), and HP
       rejection at f0/10 (at most 0.02). The two cases become planted faults of
       the biquad.
     - Step 4, run: lp_gain 0.988 and hp_rejection 0.012 are met, bp_gain
       (1.06 to 1.18) and hp_gain (1.24 to 1.36) are missed because the
       integrator leads lift node a at and above f0. The zbnc_off fault is
       caught by hp_rejection (0.10); zbpc_small reads bp_gain 0.75 to 0.87 but
       can't be caught while bp_gain fails without it (biquad:faults:zbpc_small).

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 14
     - LP at 10 f0 and HP at 5 f0 are set by Z_X, not by the filter.
     - high
     - HP gain taken at 2 f0, lp_rejection a stretch row.
     - Step 4, run: lp_rejection is 1.08 to 1.23 (stretch) and hp_gain at
       2 f0 1.24 to 1.36, missed (the biquad document).
   * - 15
     - The open-LP step can never settle at 10 uA.
     - high
     - Open-LP step of 0.2 uA judged by V(XA) - V(b).
     - Step 4, run: the open-LP step of 0.2 uA is judged by V(IN) - V(b) in
       the settle bench; it does not settle because port A limit-cycles.
       Open as biquad:spec:settle.
   * - 16
     - The lead of C_IN and the f0 items overran their allocations.
     - high
     - Lead across R1 sized L_X / R1^2 - C_IN, which needs L_X of at least
       50 uH on port A.
     - Step 3, run: the xport bench gives L_X of 173 to 217 uH, so the lead is
       about 1.3 pF across R1 and 1.8 pF across R2. Step 4, run: those
       capacitors ring with the X loop, so the lead went into the integrators
       (the biquad document, Compensation).
   * - 17
     - Copies with 3.5 % halves miss both mismatch rows.
     - high
     - Alpha sigma at most 2.0 % end to end.
     - Step 3, run: 2.8 % and 2.9 % on the "-" outputs over 40 samples, so the
       budget is missed. Attempt 2 (halves at 2.5 %) breaks the X loop
       (Z_X 7.2 to 10 kOhm, beta 0.57). The FDCCII document keeps both.
   * - 18
     - The supply count left out what the levers add.
     - medium
     - Count owned by the sizing code.
     - Step 3, run: see finding 10.

Findings of the fourth review
-----------------------------

Each case below was run on the full conveyor by the swing bench, which forces
14.1 uA into and out of both X ports at the six corners and at -40 C, 27 C and
85 C (`signoff run signoff/fdccii.toml`, budget rows of our own).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 19
     - The count did not match the port that was measured.
     - high
     - Count restated, L_X printed against Iq and tail current.
     - Step 3, run: `make sizing` prints both for each candidate, and
       `make study` measures them (Iq 2 uA and 2 uA tails, 54 uA, L_X 173
       to 217 uH; Iq 1.5 uA and 3 uA tails, 49.5 uA, L_X 210 to 354 uH).
   * - 20
     - The fold's input copy saturates at the sink peak.
     - high
     - A fold whose diode gate is level-shifted.
     - Step 3, run and missed: the fold outputs lose 11.8 % at the sink peak
       and 14.7 % at the source peak (ss 1.08 V, -40 C). The level-shifted
       fold is not built, and two plain fold sizes that were tried miss too.
   * - 21
     - The PMOS gate range and the shift's sign were wrong.
     - high
     - PMOS half sized at ss 1.08 V, -40 C, gate at 0.2 V or more at the peak.
     - Step 3, run: the PMOS gate reaches 0.194 V at the source peak at ss
       1.08 V, -40 C, and 0.2 V or more at the other 17 points.
   * - 22
     - At the sink peak the NMOS gate node runs into the input stage's
       cascode.
     - medium
     - gm/ID and the cascode bias checked at the peak.
     - Step 3, run: the NMOS gate stays at 0.747 V or less, under 0.83 V. X
       moves 3.8 to 6.0 mV at the sink peak at 27 C and up to 17.8 mV at ff
       1.2 V, 85 C.
   * - 23
     - The measured port fails at the ff 85 C 1.08 V crossing.
     - medium
     - The cascode bias from a replica of the tail node.
     - Step 3, run and missed: at ff 1.08 V, 85 C Z_X is 7.1 kOhm and beta
       0.62. The tails rise to 0.36 V with the followers' shift, and the loop
       node falls to 0.48 V. The replica bias is not built. Listed under
       study:crossings.

Findings of the fifth review
----------------------------

The fifth review read the first version of the conveyor as measured, the
rewritten plan for the second version and its CI budget. Findings 24, 25 and 27
fall on the second version, whose levers the conveyor study measures side by
side (`make conveyor-study`, the conveyor study document). The chosen design
is now the generator's default, and the biquad holds the new rows (the biquad document).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 24
     - A floating class-AB control between the output gates can't be biased:
       gp - gn is negative at every 27 C corner (-0.50 V at ss 1.08 V, -40 C).
     - high
     - The PMOS gate follows gn through a fast replica-servoed shift spanning
       gn - gp of -0.15 V to +0.50 V.
     - Step 4a, study run: the sat bench prints the PMOS gate less the NMOS
       gate at each crossing, -215 to -257 mV at ss 1.08 V, -40 C and +250 to
       +422 mV at 85 C over every attempt, so a drive between the gates must
       span both signs. THD at ff 1.2 V fell from 15.3 % to 0.9 % through the
       folded input stage, not through the drive (the drive attempt, twice the
       buffer current and coupling, 14.9 %). The replica-servoed shift itself
       was not built.
   * - 25
     - Neither input-stage lever mends the cold end: the tail sits at 0.059 V
       at ss 1.08 V, -40 C, where the tail sink needs 0.144 V.
     - high
     - A folded stage for the hot end and a cold-end shift that is linear in
       its current.
     - Step 4a, study run: the folded input stage mends the hot end (every
       85 C crossing holds, X loop error under 0.6 mV, in every folded
       attempt). The sat bench finds the input tails 17 mV under saturation at
       ss 1.08 V, -40 C (63 mV against 80.5 mV, replica attempt). The
       cold-end shift is not built. Run: the sat_margin row (quiescent point
       and node b 0.1 V under VCM, six corners at -40, 27 and 85 C) reads
       -57.7 mV at the trough at ss 1.08 V, -40 C (the bias leg into an input
       tail) and -9 to -34 mV at the quiescent point (the legs into the servo
       tails). Still open, three attempts in the biquad document.
   * - 26
     - A Q sigma of 4.5 % does not give 38 of 40, and the lone copies that set
       the ideal f0 drew a second mismatch that the filter does not have.
     - high
     - Q mean within 1.5 % of 1, Q sigma at most 3.5 %, f0 sigma at most
       1.5 % at each 1.08 V corner. The ideal f0 comes from the corner's
       passives.
     - Step 4a, run for the second part: the ac bench draws its lone R1 and C1
       from the kit's devices with mult=1e6, which scales their mismatch by
       1e-3 (r1_ohm spreads 0.08 Ohm over 40 samples at ss 1.08 V), and
       tests/test_biquad_benches.py holds their geometry to the filter's
       cells. The mc bench prints the mean and sigma of f0 and Q beside the
       count as the stretch rows mc_f0_mean, mc_f0_sigma, mc_q_mean and
       mc_q_sigma (`signoff run signoff/biquad.toml`, the biquad document,
       Monte Carlo). The first version misses the targets. The conveyor study
       prints the same figures and the L_X spread for every attempt at ss
       1.08 V, and none meets them (Q sigma 5.5 to 12.5 %, f0 sigma 2.4 to
       4.0 %, L_X sigma 13 to 24 %). The Q trim is the next lever. Run on the
       chosen design: Q mean, Q sigma and f0 sigma are binding rows now and
       missed (Q mean up to 1.038, Q sigma 8.0 to 8.5 %, f0 sigma 5.0 %, 23 to
       26 of 40); still open.
   * - 27
     - The recovery set steps over the known latch at ss 1.08 V, -40 C after a
       100 us ramp, and no pulse drives a and b to opposite rails.
     - medium
     - Ramps of 30, 100 and 300 us at the crossings, and release from each
       rail pair of (a, b).
     - Step 4a, study run: the startup bench (benches/biquad/startup.sp) runs
       30 us, 100 us, 300 us and 1 ms ramps at ss 1.08 V, -40 C and releases
       nodes a and b from each rail pair there and at ff 1.2 V, 85 C. The
       first version latches after the three slow ramps and the releases to
       (0, VDD) and (VDD, VDD) (546 mV). Every folded attempt with the short
       outputs recovers, and the folded one with L 2 um outputs is still
       34 mV off 5 us after a release. Run: recover (1 us and 10 us ramps,
       IBIAS 20 us late, 50 uA pulses), recover_release (each rail pair, six
       corners) and recover_slow_cold and recover_slow_hot (startup bench at
       the two crossings) are rows and met on the schematic, 0.38 mV at
       worst.
   * - 28
     - The CI budget does not close on 2 cores: a 1 ms ramp at a 5 ns ceiling
       is about 23 CPU minutes.
     - high
     - A CPU budget per bench on the extracted netlist, and slow ramps with a
       coarse step ceiling and a fine window only where the state is judged.
     - Step 4a, run: every signoff run prints each bench's CPU time
       (barnacle/cputime.py, tests/test_cputime.py) against its budget in
       benches/cpu_budget.toml. The biquad benches were cut from 64 to 36
       CPU minutes with the same figures (the biquad document, Benches).
       The recover deck's ramp runs at a 50 ns ceiling with breakpoints every
       12.5 ns in its judged window. At the assumed slowdown of 4 the
       extracted biquad still needs about twice its budget, so the budget
       table marks its benches over, and the extraction step must measure the
       slowdown and cut again. The second version's rows raise the biquad to
       2,903 CPU s on 2 cores (the biquad document, Cost), and the 2-core CI time is in
       the README.
   * - 29
     - Primitive benches test each cell alone, so none sees 24.3 fF between
       fold-source bank drains on different loop nodes.
     - high
     - Run the biquad on the primitives' extracted netlists.
     - Not built; a run outside CI reads Q 0.82.
   * - 30
     - With IBIAS pulled to VSS, the PMOS output gates float on the unbiased
       servo outputs, so VDD current can climb again.
     - low
     - None: no requirement asks for a power-down.
     - The FDCCII sizing document narrows the claim; no bench.
