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
       will be drawn from. Step 3: xport bench and the sizing table at ss 1.08 V.
       Step 4: ac bench at every corner. Not built yet.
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
       listed under study:crossings. Step 3: gains bench (beta at every
       corner) and the pair gate voltage at the signal trough at ss, -40 C,
       1.08 V. Not built yet.
   * - 3
     - The f0 and Q budget did not add up, and magnitude-only alpha and beta miss
       phase. A fold with 0.991 magnitude but 5.7 degrees of lag moves f0 by +4 %
       and Q by +5 %.
     - high
     - Budget rewritten over both ports and both nodes with the Q sensitivity of
       about 3.7 % a degree. alpha and beta taken as complex numbers.
     - Step 3: the gains bench prints phase. Step 7: (9a) and (9b) predict f0 and Q
       within 3 %. Not built yet.
   * - 4
     - The mismatch budget was too small for the PDK's A_VT (5.46 mV um n lvt,
       10.89 mV um p lvt). 40 seeds gave 2.0 % and 3.7 % copy sigma, and tail ratios
       move Q with a sensitivity of 1.5.
     - high
     - Copy sigma about 2 %, f0 systematic error within 1.5 %, tails inside the Q
       budget, and BP THD over 40 samples as a stretch row.
     - Step 3: 40-sample copy mismatch run at ss 1.08 V. Steps 4 and 6: the mc and
       thd_bp_mc rows. Not built yet. The common-centroid layouts these sigmas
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
     - Step 3: sizing check and zout bench. Step 4: thd at every corner and
       zout_hp. Not built yet.
   * - 6
     - Capacitance at IN lowers Q (0.90 at 1.11 pF) and forms the XA loop's second
       pole with R1.
     - medium
     - Every bench carries 0.5 pF at IN. The datasheet sends larger sources to the
       next release's current buffer.
     - Step 4: every biquad bench. Not built yet.
   * - 7
     - One class-AB transistor 30 % wider gives alpha about 1.15 and f0 +7.2 %,
       which an f0_ratio of 0.95 to 0.97 still passes, so the fault can be missed.
     - high
     - The planted fault widens both halves of the ZA- output (alpha 1.3, f0 about
       +14 %). The one-transistor case is kept and listed as a miss where it is not
       caught.
     - Step 5: [[fault]] entries. Not built yet.
   * - 8
     - With LP open, node b has no DC feedback and a 28 nA ZB+ error ramps it to a
       rail in about 0.2 ms.
     - medium
     - 1 MOhm res_xhigh_po from LP to VCM inside the biquad, and a bench with LP
       open.
     - Step 2, done for the part: res_w0p35_l13p585_s10_n1 draws the 1 MOhm
       resistor, held to the kit's nominal by the resistor_error row at every
       corner. Step 4: conditions bench. Step 6: the resistor in the layout.
       Not built yet.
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
     - Step 3: supply bench at every 1.2 V corner. Not built yet.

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
     - Step 3: the FDCCII generator. Step 4: the recovery bench (supply ramp
       and a 50 uA input pulse, nodes a and b back within 20 mV). Open as
       biquad:spec:recover.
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
     - Steps 3 and 4: the stability bench (phase margin of at least 45 degrees,
       a 10 uA step with LP held and a 0.2 uA step with LP open). Open as
       biquad:spec:pm and biquad:spec:settle.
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
     - Step 4: ac bench. Open as biquad:spec:lp_gain, bp_gain, hp_gain and
       hp_rejection.
