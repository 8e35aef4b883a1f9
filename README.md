# barnacle-cells

barnacle-cells is a current-mode biquad for photodiode and sensor read-out on
SKY130 at 1.2 V. The filter is the single-FDCCII biquad of "Current-Mode Biquad
Filters Employing Single FDCCII" (Section 2, Fig. 2) with f0 = 1.592 MHz and
Q = 1. Every transistor, resistor and capacitor is placed by `barnacle`, our
Python library of layout primitives on laygo2.

The primitive library is built: the lvt current mirror, device bank and
differential pair, the native follower, the res_xhigh_po and MiM arrays and the
two guard rings, each with its GDS, SPICE subcircuit and centroid list, and the
checks that read their GDS. The FDCCII is built as a schematic from the
primitives, sized by code from gm/ID tables, and measured at every corner. The
Fig. 2 biquad is built as a schematic around it and measured on every bench at
every corner, with the Monte Carlo run. No layout of the FDCCII or the filter is
drawn yet. signoff/pending lists everything that is still open.

## Set-up

On a fresh machine, from the project's root:

    make          # build every view, then sign off each configuration
    make test     # unit tests, sizing table, centroid and ring checks, the proof, every signoff run, conditions, noise and ideal matrix, then signoff/pending

Outside CI:

    make sizing   # the sizing candidates' estimates, from the committed gm/ID tables
    make study    # every candidate through the FDCCII benches, with 40 samples at ss 1.08 V
    make conveyor-study   # every conveyor attempt through the biquad's study benches, then its table and plot
    make compensation     # the biquad's leads and node a's capacitor, centred over corners, temperatures and samples
    make gmid     # regenerate the gm/ID tables
    make mc SAMPLES=200   # the biquad's Monte Carlo bench with more samples at the 1.08 V corners
    make cputime          # each bench's CPU time in the last signoff run of every configuration

The Makefile makes its own venv (.venv) from requirements.txt. laygo2 imports
numpy, matplotlib and PyYAML without declaring them, so the requirements name
them.

The project needs `signoff`, the sign-off command installed on the machine, with
the tools it drives (Magic, Netgen, KLayout, ngspice) and the sky130A PDK under
PDK_ROOT, and OpenVAF (`openvaf`) for the Verilog-A model of the ideal conveyor.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on signoff/pending. The primitives
configuration ends OPEN because signoff's lvs refuses a cell with no device,
which a guard ring alone is (see signoff/pending). The FDCCII configuration
(signoff/fdccii.toml) and the biquad configuration (signoff/biquad.toml) end
OPEN because their layouts are not drawn, so their rows are measured on the
schematic only, and several of the biquad's rows are missed (doc/biquad.md).

CI must end within 60 minutes on 2 cores. `.ci/run` on a clean clone with an
empty HOME:

| commit | machine | whole run | unit tests | primitives | fdccii | biquad | conditions | noise | ideal |
|---|---|---|---|---|---|---|---|---|---|
| ab1ba06 | 2 cores (`taskset -c 0,1`) | 2,406 s | 151 s | 213 s | 203 s | 1,531 s | 113 s | 30 s | 101 s |
| ab1ba06 | 6 cores (`taskset -c 2-7`, beside the 2-core run) | 1,237 s | 158 s | 89 s | 123 s | 693 s | 49 s | 11 s | 35 s |
| 1cc3ee7 | 2 cores (`taskset -c 0,1`) | 1,783 s | 110 s | 186 s | 110 s | 1,121 s | 85 s | | 101 s |
| 1cc3ee7 | 8 cores | 686 s | 105 s | 68 s | 62 s | 335 s | 34 s | | 25 s |
| ee16860 | 2 cores (`taskset -c 0,1`) | 2,136 s | 97 s | 198 s | 137 s | 1,432 s | 91 s | | 107 s |
| ee16860 | 8 cores | 857 s | 116 s | 80 s | 58 s | 442 s | 57 s | | 25 s |
| a8e7c8f | 2 cores (`taskset -c 0,1`) | 1,831 s | 119 s | 191 s | 130 s | 1,112 s | 101 s | | 117 s |
| a8e7c8f | 6 cores (`taskset -c 2-7`, beside the 2-core run) | 821 s | 127 s | 72 s | 76 s | 385 s | 43 s | | 36 s |

ee16860 adds two faults that each run a unit-test file. Its runs came at a
slower time of this machine: the same biquad simulations took 2,650 CPU s on 2
cores against 2,046 s for 1cc3ee7. a8e7c8f adds the 2 pF cases to the pm bench and
the unit tests of the conveyor study; its two runs shared the machine, each on
its own cores. ab1ba06 makes the conveyor's second version the default and adds the sat,
startup and noise benches, the crossing rows and the longer recover bench; its
two runs shared the machine in the same way, and the biquad simulations took
2,903 CPU s on 2 cores.

signoff runs a bench's corners and samples on every core that the process may
use (its default -j is the size of the CPU affinity set). After each signoff
run the table of every bench's CPU time is printed (barnacle/cputime.py).

## Library

| module | holds |
|---|---|
| barnacle/tech/sky130.yaml | layer map, the design-rule numbers the generators use (each with its rule name), device limits, grid pitches |
| barnacle/tech | loads the above, builds laygo2 placement and routing grids |
| barnacle/layout/templates.py | laygo2 UserDefinedTemplates: source/drain strip, gate finger, tap box, via1, mcon, resistor bar, MiM unit |
| barnacle/layout/row.py | rows of lvt or native fingers on a shared diffusion, side by side in one tap ring, placed and routed on laygo2 grids |
| barnacle/layout/ring.py | closed tap rings and the deep n-well ring |
| barnacle/layout/matching.py | common-centroid slot orders |
| barnacle/layout/gds.py | flat GDS through klayout.db, pins labelled on metal |
| barnacle/primitives/ | one module a primitive (mirror, bank, pair, follower, resistor, mim, ring): parameter checks, drawing, SPICE, centroids, cell names |
| barnacle/blocks/fdccii.py | the FDCCII netlist from the primitives, for any set of Z outputs |
| barnacle/blocks/biquad.py | the Fig. 2 biquad netlist, with the transistor conveyor or the ideal matrix |
| barnacle/sizing/ | gm/ID sweep and tables, sizing of the conveyor from its budget, the study of the candidates, and the conveyor study of the second version (conveyor_study.py) |
| barnacle/checks/centroid.py | centroid coincidence of matched MOS gates, resistor bars and MiM plates, read from the GDS |
| barnacle/checks/rings.py | guard-ring closure, read from the GDS |
| barnacle/cputime.py | each bench's CPU time in a signoff run, read from its ngspice logs, against benches/cpu_budget.toml |
| barnacle/build.py | builds the cells of a configuration into build/ |
| benches/primitives/ | the testbench generators and the decks they write |
| benches/fdccii/ | the FDCCII benches: supply, zout, xport, gains, startup, modes, swing |
| benches/biquad/ | the biquad benches (ac, thd, supply, zout, mc, offset, conditions, settle, recover, pm, sat with sat_margin.py, startup, noise), power_up.inc and op_check.inc that every one of them includes, ideal.toml for the same benches on the ideal matrix, side_by_side.py for the table of both, and noise_op.sp with noise_estimate.py for the hand estimate of the noise |
| benches/study/ | mirror_lag.sp, a 1:1 PMOS mirror's phase at f0, against the gm/ID tables |
| benches/cpu_budget.toml | each bench's CPU budget on the extracted netlist, and the slowdown assumed for it |
| models/fdccii_ideal.va | the ideal FDCCII terminal matrix with every alpha and beta as a parameter, compiled into build/osdi/ |
| barnacle/proof/ | equations (2) to (7) and their non-ideal forms, the proof decks' connections, and `make proof` |
| benches/proof/ | the proof decks, their generator, and the search that found the Fig. 3a and 3b connections |

Every shape is a laygo2 object: templates draw the kit layers directly, and the
rows are placed on laygo2 PlacementGrids and routed on RoutingGrids with via1
templates. laygo2's own GDS interface goes through gdspy, so we write GDS with
klayout.db from the flattened laygo2 design. No structure so far needed plain
klayout.db or Magic Tcl drawing.

doc/primitives.md describes the layouts and their results, doc/fdccii_sizing.md
the conveyor, its sizing and its results. doc/design_review.rst keeps the review of
the plan and the runs that cover it. doc/proof.md is the proof of the paper's
equations on the ideal conveyor, and doc/biquad.md the filter and its results.
doc/conveyor_study.md compares the second version's levers side by side.

## Build outputs

| path | content |
|---|---|
| build/gds/CELL.gds | layout |
| build/spice/CELL.spice | schematic subcircuit (fdccii.spice: the whole conveyor, biquad.spice: the filter) |
| build/spice/ideal/biquad.spice | the filter around the Verilog-A matrix, for benches/biquad/ideal.toml |
| build/centroids/CELL.json | the generator's own device centroids |
| build/benches/primitives/*.sp | testbenches, compared with the committed benches/primitives/*.sp by signoff |
| build/centroid.json, build/rings.json | results of the centroid and ring checks |
| build/signoff/NAME/ | signoff's report.json and tool logs |
