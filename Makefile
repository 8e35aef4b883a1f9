# barnacle-cells: build every view, then sign off
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/fdccii.toml signoff/biquad.toml
TESTS ?= tests
SAMPLES ?= 100
CPUTIME := $(PY) -m barnacle.cputime --budget benches/cpu_budget.toml

.PHONY: all views osdi conditions noise ideal centroid rings sizing study compensation conveyor-study gmid mc unit proof signoff cputime pending test clean

all: views signoff

$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

SOURCES := $(shell find barnacle benches/primitives -name '*.py') benches/biquad/ideal.toml barnacle/tech/sky130.yaml $(wildcard barnacle/sizing/tables/*.csv) $(CONFIGS)

views: build/views.stamp osdi

osdi: build/osdi/fdccii_ideal.osdi

build/osdi/%.osdi: models/%.va
	mkdir -p $(@D)
	openvaf $< -o $@

# built once for every check that reads the views
build/views.stamp: $(VENV)/stamp $(SOURCES)
	$(PY) -m barnacle.build signoff/primitives.toml --out build
	$(PY) benches/primitives/generate.py signoff/primitives.toml build/benches/primitives
	$(PY) -m barnacle.build signoff/fdccii.toml --out build
	$(PY) -m barnacle.build signoff/biquad.toml --out build
	$(PY) -m barnacle.build benches/biquad/ideal.toml --out build
	touch $@

# cells drawn in common centroid, and cells drawn with tap rings
centroid: views
	$(PY) -m barnacle.checks.centroid --json build/centroid.json \
	  $$($(PY) -m barnacle.build signoff/primitives.toml --list --drawn-with common-centroid | sed 's|.*|build/gds/&.gds|')

rings: views
	$(PY) -m barnacle.checks.rings --json build/rings.json \
	  $$($(PY) -m barnacle.build signoff/primitives.toml --list --drawn-with rings | sed 's|.*|build/gds/&.gds|')

# the candidates' estimates, from the committed gm/ID tables
sizing: $(VENV)/stamp
	$(PY) -m barnacle.sizing.conveyor

# outside CI: every candidate through the FDCCII benches, with 40 mismatch samples at ss 1.08 V
study: $(VENV)/stamp
	$(PY) -m barnacle.sizing.study --out build/study

# outside CI: every conveyor attempt in the biquad through the study benches (several hours on 8 cores),
# then doc/conveyor_study.csv and its plot
# the biquad's leads and node a's capacitor, centred over corners, temperatures and samples; the printed
# fields go into biquad.Filter by hand
compensation: views
	$(PY) -m barnacle.sizing.conveyor_study --spread

conveyor-study: views
	$(PY) -m barnacle.sizing.conveyor_study --out build/conveyor_study
	$(PY) doc/conveyor_study_plot.py

# outside CI: regenerate the gm/ID tables (about a minute on 6 workers)
gmid: $(VENV)/stamp
	$(PY) -m barnacle.sizing.sweep --out barnacle/sizing/tables --jobs 6

# outside CI: the biquad's Monte Carlo bench with SAMPLES samples at each 1.08 V corner
mc: views
	signoff sim signoff/biquad.toml mc --schematic --samples $(SAMPLES)

# datasheet figures outside the rows: LP open, VCM through 100 Ohm, -10 uA and +10 uA of DC input
conditions: views
	signoff sim signoff/biquad.toml conditions --schematic --out build/signoff/biquad_conditions

# datasheet noise at every corner
noise: views
	signoff sim signoff/biquad.toml noise --schematic --out build/signoff/biquad_noise

# the biquad's benches on the ideal matrix, and both beside each other (after signoff run signoff/biquad.toml)
IDEAL_BENCHES := ac supply thd mc offset thd_mc conditions settle recover
ideal: views
	signoff sim benches/biquad/ideal.toml $(IDEAL_BENCHES) --schematic --out build/signoff/biquad_ideal
	$(PY) benches/biquad/side_by_side.py build/signoff/biquad build/signoff/biquad_ideal --out build/biquad_ideal.md
	@cat build/biquad_ideal.md

unit: $(VENV)/stamp
	$(PY) -m pytest -q -p no:cacheprovider $(TESTS)

# the ideal matrix in the Fig. 2, 3a and 3b connections against equations (2) to (7)
proof: $(VENV)/stamp osdi
	$(PY) -m barnacle.proof --out build/proof

# each configuration runs whole, even after one fails, and then its CPU time table
signoff: views
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	  $(CPUTIME) build/signoff/$$(basename $$config .toml) || status=1; \
	done; exit $$status

# the CPU time of each bench in the last signoff run of every configuration
cputime: $(VENV)/stamp
	@status=0; for config in $(CONFIGS); do \
	  echo "build/signoff/$$(basename $$config .toml):"; \
	  $(CPUTIME) build/signoff/$$(basename $$config .toml) || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# every part runs, timed, even after one fails; the exit status tells
test: $(VENV)/stamp
	@status=0; \
	for target in unit sizing centroid rings proof; do \
	  start=$$(date +%s); $(MAKE) --no-print-directory $$target || status=1; \
	  echo "--- make $$target: $$(( $$(date +%s) - start )) s"; \
	done; \
	for config in $(CONFIGS); do \
	  start=$$(date +%s); signoff run $$config || status=1; \
	  echo "--- signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	  table=build/signoff/$$(basename $$config .toml)/spec/table.md; \
	  if [ -f $$table ]; then echo "$$table:"; cat $$table; fi; \
	  echo "CPU time of build/signoff/$$(basename $$config .toml):"; \
	  $(CPUTIME) build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	for target in conditions noise ideal; do \
	  start=$$(date +%s); $(MAKE) --no-print-directory $$target || status=1; \
	  echo "--- make $$target: $$(( $$(date +%s) - start )) s"; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
