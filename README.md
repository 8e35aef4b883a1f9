# barnacle-cells

barnacle-cells is a current-mode biquad for photodiode and sensor read-out on
SKY130 at 1.2 V. The filter is the single-FDCCII biquad of "Current-Mode Biquad
Filters Employing Single FDCCII" (Section 2, Fig. 2) with f0 = 1.592 MHz and
Q = 1. Every transistor, resistor and capacitor is placed by `barnacle`, our
Python library of layout primitives on laygo2.

The library's first part is built: the lvt current mirror and the interdigitated
differential pair, each with its own technology data, GDS, SPICE subcircuit and
centroid list. The conveyor and the filter are not built yet. signoff/pending
lists everything that is still open.

## Set-up

On a fresh machine, from the project's root:

    make          # build every view, then sign off each configuration
    make test     # unit tests, centroid check, every signoff run, then signoff/pending

The Makefile makes its own venv (.venv) from requirements.txt. laygo2 imports
numpy, matplotlib and PyYAML without declaring them, so the requirements name
them.

The project needs `signoff`, the sign-off command installed on the machine, with
the tools it drives (Magic, Netgen, KLayout, ngspice) and the sky130A PDK under
PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on signoff/pending. The primitives
configuration ends OPEN while the primitives of part 2 are not drawn.

## Library

| module | holds |
|---|---|
| barnacle/tech/sky130.yaml | layer map, the design-rule numbers the generators use (each with its rule name), device limits, grid pitches |
| barnacle/tech | loads the above, builds laygo2 placement and routing grids |
| barnacle/templates.py | laygo2 UserDefinedTemplates: source/drain strip, gate finger, tap box, via1, mcon |
| barnacle/row.py | one row of fingers on a shared diffusion inside a tap ring, placed and routed on laygo2 grids |
| barnacle/primitives.py | mirror and pair: parameter checks, slot order, SPICE, centroids, cell names |
| barnacle/gds.py | flat GDS through klayout.db, pins labelled on metal |
| barnacle/centroid.py | centroid coincidence check read from the GDS |
| barnacle/build.py | builds the cells of a configuration into build/ |

Every shape is a laygo2 object: templates draw the kit layers directly, and the
row is placed on a laygo2 PlacementGrid and routed on a RoutingGrid with via1
templates. laygo2's own GDS interface goes through gdspy, so we write GDS with
klayout.db from the flattened laygo2 design. No structure so far needed plain
klayout.db or Magic Tcl drawing.

doc/primitives.md describes the layouts and their results. doc/design_review.rst
keeps the review of the plan and the runs that cover it.

## Build outputs

| path | content |
|---|---|
| build/gds/CELL.gds | layout |
| build/spice/CELL.spice | schematic subcircuit |
| build/centroids/CELL.json | the generator's own device centroids |
| build/benches/*.sp | testbenches, compared with the committed benches/*.sp by signoff |
| build/signoff/NAME/ | signoff's report.json and tool logs |
