# Primitives

Every cell of the library comes from one parameter set, which gives a laygo2
design, a SPICE subcircuit with the same devices and sizes, and the list of
device centroids. Transistors, taps, resistor bars and MiM units are laygo2
user-defined templates that draw the kit's layers directly, and GDS is written
through klayout.db. No structure needed plain klayout.db or Magic drawing. Each
cell carries its own taps (the MiM cells need none) and labels every port on
metal in the top cell, so that it is clean alone.

A cell name carries every parameter, for example mirror_n_1x2_w1_l0p5_f2 or
res_w2p85_l6p92_s2_n2, and `python -m barnacle.build CONFIG --cell NAME` draws
it. A parameter outside its limit stops the generator with an error that names
the parameter, and nothing is written.

## Mirror and pair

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

### Ports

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

### Parameters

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

## Native follower

The follower is a sky130_fd_pr__nfet_03v3_nvt source follower loaded by a
one-finger nfet_01v8_lvt current source. Both devices are rows of the same row
builder as the mirror and the pair, placed side by side in one p-tap ring, with
the load on the left and the native row on the right. The met2 tracks run across
the top of both rows.

The native row is drawn like an lvt row with the thick-oxide layers added. hvi
and hvntm enclose its diffusion by 0.185 um (hvntm.3, which also covers
hvdifftap.22), and the native id (areaid.lvNative, 81/60) covers it. The ring and
the load's diffusion keep at least 0.37 um from the native diffusion (hvntm.6a
and hvntm.4), and the rows are at least 0.74 um apart so that their lvtn layers
keep lvtn.2. No diffusion or tap crosses the hvi edge. Both bodies are the
substrate, tied to VSS by the ring.

The native drains sit on the outer strips, so OUT only has the inner strips,
each shared by two fingers. The tracks run IN, OUT, VDD and BIAS from the
bottom, which keeps IN beside OUT alone (OUT follows it) and BIAS beside the VSS
rail.

Example (follower_w10_l0p5_f2_lw1_ll2):

    load: VSS | BIAS | OUT        native: VDD | IN | OUT | IN | VDD

### Ports

| port | function |
|---|---|
| IN | native gate |
| OUT | native source and load drain |
| BIAS | load gate |
| VDD | native drain |
| VSS | load source, both bodies and the p-tap ring, on the top tap rail in met1 |

### Parameters

| parameter | meaning | limit |
|---|---|---|
| w (um) | total native width, split evenly over the fingers | 4 to 100 um a finger, the model bin that native fingers keep to (the kit's own minimum is 0.42 um), 5 nm grid |
| l (um) | native gate length | 0.5 um (the kit's minimum) to 0.59 um, 10 nm grid |
| fingers | native fingers | a whole number, at least 1 |
| load_w, load_l (um) | load size, one finger | as for nfet_01v8_lvt: W at least 0.42, L at least 0.35 |

The level shift falls steeply with L even inside the bin (W 10 um, tt 1.2 V:
0.202 V at L 0.5 um, 0.085 V at 0.59 um) and jumps at the bin's edge (0.003 V at
0.61 um), so the conveyor's followers all use L = 0.5 um. These L figures come
from ngspice runs of the schematic outside signoff.

## Resistor array

The resistor array is a row of straight res_xhigh_po bars of one width and
length. Each bar is a kit device of its own, a poly body under the
poly-resistor id with a slotted licon terminal at each end, and the bars are
joined into one or two resistors in series or in parallel. Two resistors are
interleaved in a symmetric order, so they share a centroid. Each end of the row
carries dummy bars whose terminals run in met1 into the p-tap ring, which is
also the body contact.

Example (R1 and R2 of the biquad, two bars each, one dummy at each end):

    D | R1 R2 R2 R1 | D

A terminal is a 2.08 um poly head with the licon slots the kit allows for its
width (one for 0.35 and 0.69 um, two, four and eight for 1.41, 2.85 and
5.73 um), covered by li, mcons and a met1 pad. Port nets rise in met1 to met2
tracks above and below the row. In a one-resistor array a series junction
between neighbouring bars is a met1 bridge between their pads. A two-resistor
array puts every junction on a track, so that both resistors are wired alike.
urpm and npc cover the row, and psdm fills the ring.

We size from the kit's model, not from the sheet value alone. At tt a bar is

    R = 2000 (l - 0.0592) / w_eff + 2 x 188.2 / (w_eff + 1.41)
    w_eff = w - 0.056 - 0.0672 max(0.69 - w, 0)

in um and Ohm, so a 0.35 x 1.75 um bar is 12.7 kOhm and not the 10 kOhm of its
5 squares. R1 and R2 use 2.85 um bars of 6.92 um, two in series (10.001 kOhm).
The model's mismatch coefficient gives about 1 % sigma on R1/R2 by hand, where
0.35 um bars of the same value would give about 9 %. Random mismatch was not
simulated. The 1 MOhm resistor is ten 0.35 x 13.585 um bars in series.

### Ports

| port | function |
|---|---|
| P1, N1 | ends of resistor R1 |
| P2, N2 | ends of resistor R2, in two-resistor arrays |
| VSS | body, p-tap ring and dummies, on the top ring in met1 |

### Parameters

| parameter | meaning | limit |
|---|---|---|
| w (um) | bar width | one of the kit's 0.35, 0.69, 1.41, 2.85 and 5.73 |
| l (um) | body length of one bar, the poly-resistor id | at least 0.51, 5 nm grid |
| units | bars in each resistor | at least 1, even when there are two resistors |
| connection | series or parallel | |
| resistors | resistors in the array | 1 or 2 |
| dummies | bars at each end | at least 1 |

The kit's Magic generator allows l = 0.5 um, but Magic reads each terminal 80 nm
into the body, so a 0.5 um bar fails its 0.35 um width rule (P+ poly.1a). Names
read res_w2p85_l6p92_s2_n2 (s or p for the connection, n for the number of
resistors, a `_dN` suffix for other than one dummy).

## MiM capacitors

A MiM cell is an array of equal sky130_fd_pr__cap_mim_m3_1 units. Each unit is a
capm plate on its own met3 bottom plate (capm.3 enclosure), with a via3 field at
the minimum pitch joining the capm to a met4 top plate of the same size. A pair
of capacitors shares one array. The first half of the array, in raster order, is
a checkerboard, and every unit of the second half takes the capacitor of the
unit it faces through the centre. Each capacitor is then point-symmetric about
the centre, so both plate-area centroids sit exactly there. The biquad's array
(two capacitors of 8 units, 4 x 4 inside its dummy ring) looks like this:

    D D D D D D
    D 2 1 2 1 D
    D 1 2 1 2 D
    D 2 1 2 1 D
    D 1 2 1 2 D
    D D D D D D

Bottom plates are joined in met3 and top plates in met4. Every unit reaches with
a full-width tab into one gap next to it. The gaps between rows carry met3 straps
to two spines outside the array, B1 on the left and B2 on the right. The gaps
between columns carry met4 straps to T1 below the array and T2 above it. Gaps
alternate between the two capacitors, and where a side has an even number of
units the centre gap is widened to hold one strap of each, so that each
capacitor has as many straps as the other. A met3 strap keeps 1.34 um from any
capm it does not belong to (capm.2b plus capm.3), which sets the row gap at
3.28 um and the column gap at 1.48 um.

Each dummy shorts its plates through one row of via3 inside the capm and one
outside it, under a met4 strip, and carries no other met4. The dummies are tied
together along the outer edges and brought out as VSS. The cell has no substrate
tap, because nothing in it touches the substrate. The block above ties the
substrate under the array to its ground.

### Ports

| cell | port | function |
|---|---|---|
| pair | T1, T2 | top plates (capm, via3, met4), the first terminal of each unit in the schematic |
| pair | B1, B2 | bottom plates (met3) |
| single | T, B | top and bottom plate |
| with a ring | VSS | every dummy's two plates |

### Parameters

| parameter | meaning | limit |
|---|---|---|
| units | units of each capacitor, one count or two equal ones | at least 1; a pair needs an even count |
| w, l (um) | capm width (x) and length (y) of a unit | 2 to 30 um, the limits of the kit's Magic device generator, 5 nm grid |
| ring | a ring of dummy units around the array | on or off |

Names read mim_8x8_w24p85_l24p85_ring (two capacitors of 8 units with the dummy
ring) or mim_1_w10_l10 (one unit, no ring). Each unit is worth
2 fF/um^2 x (w + 0.15 um) x (l + 0.15 um) at the model's typical constants, so
24.85 um units give 1.25 pF and eight of them exactly 10 pF.

Note that Magic extracts the met4 top plate over the met3 bottom plate as wiring
in addition to the device, about 440 fF on each capacitor of the biquad's array,
so C1 and C2 come out near 10.54 pF after extraction, and 54 fF couple T1 to T2.
The biquad's f0 row is taken against the drawn R and C, so this is a sizing
matter for the filter. The 36-unit ring also makes the array 27,500 um^2, most
of the biquad's 30,000 um^2 stretch row.

## Guard rings

A guard ring is drawn by `tap_ring()` as two full-width bars and two columns
between them, each a tap box with its implant, licons, li, mcons and met1 over
the whole tap (0.34 um wide). The mirror, the pair, the follower and the
resistor array get their body ring this way, and so does every ring below. The
p-tap ring is one such ring in psdm. The deep n-well ring isolates a p-well.
Outward from the inside we draw the p-tap ring, 0.13 um (difftap.11) to the hole
of an n-well band, 1.03 um (nwell.6) to the edge of the deep n-well, and 0.4 um
(nwell.5) to the outside of the n-well. An n-tap ring in nsdm is centred on the
deep n-well's edge, so the cell is 3.8 um wider and higher than its inside.

When a block is placed, other n-wells on another net keep 4.5 um from the deep
n-well (nwell.7) and other deep n-wells keep 6.3 um (dnwell.3). An nfet in the
isolated p-well must stay within 15 um of a p-tap (LU.2.1), so an inside wider
than about 30 um needs taps of its own. Magic extracts no well junctions, so the
capacitance between VSSI, VDD and the substrate is not in the extracted netlist.

### Ports

| cell | port | function |
|---|---|---|
| ring_ptap | VSS | p-tap ring and substrate, on the top bar in met1 |
| ring_dnwell | VDD | n-tap ring, n-well and deep n-well, on the outer top bar |
| ring_dnwell | VSSI | p-tap ring of the isolated p-well, on the inner top bar |

The SPICE subcircuit carries the ports and no device.

### Parameters

| parameter | meaning | limit |
|---|---|---|
| type | ptap or dnwell | |
| w, h (um) | inside of the (inner) p-tap ring, lower left corner at the origin | at least 0.63, 5 nm grid |
| content (um, Python only) | box (x0, y0, x1, y1) that the caller will place inside | clears each side by 0.27 (difftap.3) |

The 0.63 um floor is where the implant opening left by both 0.125 um implant
edges reaches nsd.2 (0.38 um). Names read ring_ptap_w10_h5 or ring_dnwell_w40_h40.

## Checks

Both checks read the cell's GDS alone, never the generator's data, and exit 0
when every cell passes, 1 when one fails and 2 when one can't be checked (a
missing or unreadable file, more than one top cell, nothing to check).

`python -m barnacle.checks.centroid CELL.gds ...` finds three kinds of device:
MOS gates (poly over diffusion, with their two diffusion terminals), resistor
bars (poly under the poly-resistor id, with the poly heads at their ends) and MiM
units (a capm plate, with its own net through via3 to met4 and the met3 under
it). It traces every terminal to its labelled net, joins resistor bars that meet
on an unlabelled net into one resistor, leaves out dummies (both terminals on one
net), groups the rest into devices by kind and terminal nets, and requires the
area centroids of all devices of one kind to lie within one 5 nm grid step of
each other. `make centroid` runs it on every swept cell drawn in common centroid.

`python -m barnacle.checks.rings CELL.gds ...` proves every guard ring closed,
because RC extraction can't see a missing ring. Every tap shape of a barnacle
cell belongs to a ring, so each tap component must enclose exactly one inside.
The li and met1 on that tap must each close a loop around the inside, and every
side needs at least one licon under li and one mcon under li and met1. Each ring
must also sit on exactly one labelled net, traced up to met2, and an n-tap ring
and a p-tap ring never share a net. That part stands in for lvs on the guard
rings alone, which signoff refuses because they hold no device. Each ring is
reported with its inside box, its width (the narrowest side), the contacts on
each side and its net. `make rings` runs it on every swept cell drawn with rings. Sides and gaps are taken from bounding boxes, so a gap in
a ring that is not rectangular is only reported as "does not close around an
inside".

## Faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the
project.

| fault | planted in | caught by |
|---|---|---|
| centroid_order | the slot order repeats its first half instead of mirroring it | `make centroid` |
| mim_open | one top plate of the biquad's MiM array left unconnected in the layout only | lvs |
| native_hvi | the native row drawn without hvi, so Magic reads a thin device | lvs |
| spacing_cut | the resistor array's ring half the poly.9 spacing from its first bar | drc |
| ring_segment | `tap_ring()` leaves out the left column of every ring | `make rings` |

## Benches

Every bench runs on the extracted netlists at the six corners of the
specification, and holds every swept cell of its kind to its rows. The decks are
typed out by benches/primitives/generate.py from the sweep.

| bench | set-up | figure | row |
|---|---|---|---|
| mirror | 2 uA into IN, each output held at V(IN) by a unity VCVS | ratio_error_pct, the copy error against ratios[k] / ratios[0] | mirror_ratio, at most 1 % |
| pair | 2 uA ideal tail, drains held at VDD - 0.3 V (n) or 0.15 V (p), input common mode 0.7 V (n) or 0.35 V (p), differential input swept over +-5 mV | offset_mv, the input where both drain currents agree | pair_offset, at most 0.5 mV |
| follower | 1 uA into a diode-connected nfet_01v8_lvt of the load's size whose gate drives BIAS, IN at VDD/2 | shift_v, V(OUT) - V(IN); gain, V(OUT) over V(IN) at 1 kHz | follower_shift, 0.10 to 0.35 V; follower_gain, 0.80 to 1.0 |
| resistor | 0.1 V across each resistor, and across lone kit resistors of the same w and l wired the same way | error_pct, each resistor against the kit's nominal; match_pct, R1 against R2 | resistor_error, at most 1 %; resistor_match, at most 0.1 % |
| mim | 1 V AC at 1.5915 MHz on one top plate at a time, every other port at 0 V | ratio_error_pct, C1 against C2 | mim_ratio, at most 0.1 % |

The kit's process corners move neither res_xhigh_po nor cap_mim_m3_1, so the
resistor and MiM figures repeat at every corner. The mim bench also prints
extra_pct, each capacitor's extracted value against its drawn one.

## Results

From `.ci/run` on a clean clone, 2026-12-24 (signoff 1.6c, extracted netlists
with wiring capacitance, six corners). Every swept cell passed drc (KLayout deck
and Magic's full rules) and pex. Every cell but the six guard rings passed lvs,
and signoff refuses lvs on a cell with no device, which a guard ring alone is
(listed in signoff/pending). `make centroid` found every worst distance at
0.000 nm, `make rings` found every ring closed, and all five faults were caught.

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
| follower_w4_l0p5_f1_lw1_ll2 | 75.7 | 8.7 |
| follower_w10_l0p5_f1_lw1_ll2 | 131.1 | 12.0 |
| follower_w10_l0p5_f2_lw1_ll2 | 91.9 | 10.8 |
| follower_w20_l0p5_f4_lw1_ll2 | 106.3 | 13.9 |
| mim_4x4_w2_l2_ring | 551.6 | 38.8 |
| mim_8x8_w24p85_l24p85_ring | 27495.9 | 1500.1 |
| mim_1_w10_l10 | 180.2 | 14.8 |
| mim_1_w15p65_l15p65 | 363.8 | 31.3 |
| res_w2p85_l6p92_s2_n2 | 321.9 | 19.1 |
| res_w0p35_l13p585_s10_n1 | 229.8 | 10.4 |
| res_w5p73_l0p51_p2_n2 | 298.5 | 27.9 |
| res_w0p69_l1p5_s3_n1_d2 | 74.8 | 5.5 |
| ring_ptap_w0p63_h0p63 | 2.4 | 0 |
| ring_ptap_w10_h5 | 64.8 | 0 |
| ring_ptap_w40_h40 | 1675.3 | 0 |
| ring_dnwell_w0p63_h0p63 | 19.6 | 4.3 |
| ring_dnwell_w10_h5 | 121.4 | 29.0 |
| ring_dnwell_w40_h40 | 1918.4 | 461.9 |

| row | limit | worst over every cell and corner | corner |
|---|---|---|---|
| mirror_ratio | at most 1 % | 9.4e-10 % | ss 1.2 V |
| pair_offset | at most 0.5 mV | 5.3e-9 mV | tt 1.08 V |
| follower_shift | 0.10 to 0.35 V | 0.124 V (follower_w4_l0p5_f1_lw1_ll2); greatest 0.266 V | ss 1.08 V; ff 1.2 V |
| follower_gain | 0.80 to 1.0 | 0.821 (follower_w20_l0p5_f4_lw1_ll2); greatest 0.850 | ff 1.08 V; ss 1.2 V |
| resistor_error | at most 1 % | 0.0013 % (res_w2p85_l6p92_s2_n2) | every corner |
| resistor_match | at most 0.1 % | 4.3e-12 % | every corner |
| mim_ratio | at most 0.1 % | 0.032 % (mim_4x4_w2_l2_ring); 8.6e-5 % for the biquad's array | every corner |

The mirror, pair and resistor figures are at the simulator's resolution. The
matched devices are drawn identically and extracted with identical areas and
perimeters, so these rows hold the layout to its symmetry. The 0.0013 % of R1
and R2 comes from their second bar, which is turned end for end in the chain,
so the substrate voltage coefficient sees the other terminal. Random mismatch is
not part of any row and was not simulated here.

The values themselves, from `signoff sim signoff/primitives.toml resistor
--corner tt_1v20` and the same for mim, on the extracted netlists:

| cell | value | extracted over drawn |
|---|---|---|
| res_w2p85_l6p92_s2_n2 | R1 and R2 10.001 kOhm | |
| res_w0p35_l13p585_s10_n1 | 999.87 kOhm | |
| res_w5p73_l0p51_p2_n2 | 0.1058 kOhm each | |
| res_w0p69_l1p5_s3_n1_d2 | 14.187 kOhm | |
| mim_4x4_w2_l2_ring | C1 and C2 36.98 fF drawn | +31.2 % and +31.1 % |
| mim_8x8_w24p85_l24p85_ring | C1 and C2 10.000 pF drawn | +5.41 % each |
| mim_1_w10_l10 | 206.0 fF drawn | +5.47 % |
| mim_1_w15p65_l15p65 | 499.3 fF drawn | +4.99 % |

The 2 um units of mim_4x4_w2_l2_ring carry 31 % of wiring, so that cell brackets
the generator rather than serving a block.

## Crossings

Every bench was run once outside CI at two crossings, ss 1.08 V at -40 C and
ff 1.08 V at 85 C, with `signoff sim signoff/primitives.toml BENCH --corner
ss_1v08 --at temp=-40` (and the same for ff_1v08 at 85), on the extracted
netlists.

| row | ss 1.08 V, -40 C | ff 1.08 V, 85 C |
|---|---|---|
| mirror_ratio | 7.9e-10 % | 2.5e-10 % |
| pair_offset | 4.4e-11 mV | 4.9e-9 mV |
| follower_shift | 0.050 to 0.092 V, missed in every cell | 0.273 to 0.340 V |
| follower_gain | 0.859 to 0.865 | 0.781 to 0.793, missed in every cell |
| resistor_error | 0.0013 % (R1 9.996 kOhm) | 0.0013 % (R1 9.988 kOhm) |
| resistor_match | 0 % | 0 % |
| mim_ratio | 0.032 % | 0.032 % |

The follower misses both of its rows there. When cold the native threshold
rises and the shift falls under 0.10 V. When hot the shift grows to 0.34 V,
which leaves the native device about 0.2 V of drain-source voltage at 1.08 V, so
the gain falls under 0.80. A wider device raises the cold shift but lowers the
hot gain, so no size inside the model bin holds both rows there. Both misses
stand in signoff/pending under study:crossings, and the conveyor will have to
live with a smaller shift when cold.

Note that the n pair's tail sits at 0.13 V at ss 1.08 V with the bench's 0.7 V
input common mode, so a pair used at that input level has little headroom for a
real tail source. The conveyor lifts its pair inputs by about 0.2 V with the
native followers for this reason.
