# Primitives: mirror and pair

Both primitives are one row of vertical poly fingers on a shared diffusion. The
row is built of two-finger slots (source, gate, drain, gate, source), so every
drain strip belongs to one device and every source strip is shared. The slots
are placed in a symmetric order, which puts every device's gate centroid at the
centre of the row. Each end of the row carries dummy fingers whose gates are tied
to the body rail through li into the tap ring.

Example (mirror 1:2, two fingers a unit, one dummy at each end):

    D | OUT1 OUT1 | IN IN | OUT1 OUT1 | D

Gates are contacted on poly above the diffusion (row A), below it (row B, the
pair's INN side) or further below (row D, dummies). Every source/drain strip rises
in met1 to its net's met2 track above the row. Strips on the body net run up into
the top rail instead. A p-tap ring (n type) or an n-tap ring in n-well (p type)
surrounds the row, so each cell is clean and matched on its own.

## Ports

| cell | port | function |
|---|---|---|
| mirror | IN | diode input, drain and gate of the reference device |
| mirror | OUT1, OUT2, ... | copies, OUTk carries ratios[k] / ratios[0] of IN |
| mirror | VSS (n) or VDD (p) | sources and body, on the top tap rail in met1 |
| pair | INP, INN | gates |
| pair | DP, DN | drains of the INP and INN devices |
| pair | TAIL | common source |
| pair | VSS (n) or VDD (p) | body and dummy gates |

Every port except the rail is a met2 track across the top of the cell, labelled
in the top cell.

## Parameters

| parameter | mirror | pair | limit |
|---|---|---|---|
| type | n or p | n or p | nfet_01v8_lvt or pfet_01v8_lvt |
| w (um) | finger width | finger width | at least 0.42 (the PDK's lvt bins), 5 nm grid |
| l (um) | gate length | gate length | at least 0.35 for lvt, 10 nm grid so that half a finger pitch stays on the 5 nm grid |
| fingers | fingers a unit device | fingers a side | mirror: even; pair: a multiple of 4 |
| ratios | units of each device, IN first | - | whole numbers; at most one device may have an odd number of slots |
| dummies | fingers at each end | fingers at each end | at least 1 |

A parameter outside its limit stops the generator with an error that names the
parameter, and nothing is written. Cell names carry the parameters, for example
mirror_n_1x2_w1_l0p5_f2 or pair_p_w4_l1_f8 (a `_dN` suffix for other than one
dummy).

## Sweep

signoff/primitives.toml lists the swept cells. The smallest (0.42/0.35 um) and the
largest are meant to bracket the conveyor's copies (about 10 um^2 of gate for an
n copy, four times that for a p copy) and its input pairs. The conveyor's sizing
code is not written yet, so the sweep will grow if it picks sizes outside.

| cell | fingers with dummies |
|---|---|
| mirror_n_1x1_w0p42_l0p35_f4 | 10 |
| mirror_n_1x2_w1_l0p5_f2 | 8 |
| mirror_n_1x1x1x1_w2p5_l1_f4 | 18 |
| mirror_p_1x1_w0p42_l0p35_f4 | 10 |
| mirror_p_1x2_w2_l1_f2 | 8 |
| mirror_p_1x1x1x1_w5_l2_f4 | 18 |
| pair_n_w0p42_l0p35_f4 | 10 |
| pair_n_w2_l0p5_f4 | 10 |
| pair_n_w4_l1_f8 | 18 |
| pair_p_w0p42_l0p35_f4 | 10 |
| pair_p_w4_l1_f8 | 18 |

## Benches

Both benches run on the extracted netlists at the six corners of the
specification, and hold every swept cell to its row.

| bench | set-up | figure | row |
|---|---|---|---|
| mirror | 2 uA into IN, each output held at V(IN) by a unity VCVS | ratio_error_pct, the copy error against ratios[k] / ratios[0] | mirror_ratio, at most 1 % |
| pair | 2 uA ideal tail, drains held at VDD - 0.3 V (n) or 0.15 V (p), input common mode 0.7 V (n) or 0.35 V (p), differential input swept over +-5 mV | offset_mv, the input where both drain currents agree | pair_offset, at most 0.5 mV |

The decks are typed out by benches/generate.py from the sweep.

## Centroid check

`python -m barnacle.checks.centroid CELL.gds ...` reads the GDS alone. It finds every
gate (poly over diffusion), traces its two diffusion terminals to their labelled
nets, leaves out dummies (both terminals on one net), groups the rest into
devices by their terminal nets, and requires the gate-area centroids of all
devices of one polarity to lie within one 5 nm grid step of each other.
`make centroid` runs it on every swept cell.

## Results

From `.ci/run` on a clean clone, 2026-12-24 (signoff 1.6c, extracted netlists
with wiring capacitance, six corners). Every cell passed drc (KLayout deck and
Magic's full rules), lvs and pex, and the centroid check found every worst
distance at 0.000 nm.

| cell | area (um^2) | wiring (fF) |
|---|---|---|
| mirror_n_1x1_w0p42_l0p35_f4 | 33.1 | 5.6 |
| mirror_n_1x2_w1_l0p5_f2 | 39.3 | 5.8 |
| mirror_n_1x1x1x1_w2p5_l1_f4 | 180.4 | 27.6 |
| mirror_p_1x1_w0p42_l0p35_f4 | 35.3 | 11.6 |
| mirror_p_1x2_w2_l1_f2 | 78.1 | 19.9 |
| mirror_p_1x1x1x1_w5_l2_f4 | 441.3 | 103.3 |
| pair_n_w0p42_l0p35_f4 | 48.8 | 11.0 |
| pair_n_w2_l0p5_f4 | 75.7 | 15.4 |
| pair_n_w4_l1_f8 | 243.9 | 40.7 |
| pair_p_w0p42_l0p35_f4 | 51.3 | 19.4 |
| pair_p_w4_l1_f8 | 249.6 | 78.3 |

| row | limit | worst over every cell and corner |
|---|---|---|
| mirror_ratio | 1 % | 9.4e-10 % |
| pair_offset | 0.5 mV | 5.3e-9 mV |

Both figures are at the simulator's resolution. The matched devices are drawn
identically and extracted with identical areas and perimeters, so the rows hold
the layout to its symmetry. Random mismatch is not part of either row and was
not simulated here.

The same benches were run once outside CI at two crossings with
`signoff sim --at temp=...`: ss 1.08 V at -40 C (pair, worst 4.4e-11 mV) and
ff 1.08 V at 85 C (mirror, worst 2.5e-10 %). Both rows hold there.

Note that the n pair's tail sits at 0.13 V at ss 1.08 V with the bench's 0.7 V
input common mode, so a pair used at that input level has little headroom for a
real tail source. The conveyor lifts its pair inputs by about 0.2 V with the
native followers for this reason.
