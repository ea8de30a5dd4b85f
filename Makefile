# lna: design point to netlist, layout and sign-off
VENV := .venv
PYTHON := $(VENV)/bin/python
DESIGN := design/lna.toml
LAGTUNE := $(wildcard lagtune/*.py lagtune/layout/*.py)

all: build/netlist/lna.spice build/gds/lna.gds build/benches/op_probes.inc

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e .
	touch $@

build/netlist/lna.spice: $(DESIGN) $(LAGTUNE) | $(PYTHON)
	$(PYTHON) -m lagtune.netlist $(DESIGN) $@

build/benches/op_probes.inc: $(DESIGN) $(LAGTUNE) | $(PYTHON)
	$(PYTHON) -m lagtune.probes $(DESIGN) build/benches

build/gds/lna.gds: $(DESIGN) $(LAGTUNE) $(wildcard lagtune/klayout/*.py) | $(PYTHON)
	$(PYTHON) -m lagtune.layout $(DESIGN) $@

test: | $(PYTHON)
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/lna.toml

# Substrate-tie rings of the built layout
ring: build/gds/lna.gds | $(PYTHON)
	$(PYTHON) -m lagtune.ring build/gds/lna.gds

# Crossed corners, outside CI. The report is written even when a run fails.
CROSSING_BENCHES := op sp noise twotone loop

crossings: all
	$(PYTHON) -m lagtune.studies.crossings signoff/crossings.toml build/crossings doc/crossings.md \
		--benches $(CROSSING_BENCHES)

# IIP3 at three sigma of mismatch at its worst corner, outside CI
iip3-3sigma: all
	signoff sim signoff/iip3_3sigma.toml twotone --corner fast_slow_m40 --samples 30 --out build/iip3_3sigma

# Start-up study on perturbed design points, outside CI. Each point is built and simulated
# in its own copy of the tracked files, and the report is written even when a run misses.
study: | $(PYTHON)
	$(PYTHON) -m lagtune.studies.startup build/study doc/startup_study.md

# Layout study on single sizes scaled, outside CI. Each point is drawn and judged by DRC, LVS
# and the ring check in its own copy of the tracked files, and the report is written even when
# a point fails.
layout-study: | $(PYTHON)
	$(PYTHON) -m lagtune.studies.layout build/layout_study doc/layout_study.md --workers 4

# npn13G2 against current density at the nine corners. The table is rerun only when the
# HBT model files or the sweep's settings change, and the optima are printed from it.
characterise: | $(PYTHON)
	$(PYTHON) -m lagtune.device
	$(PYTHON) -m lagtune.optimum

# Bias spread of the schematic split by source, one part ideal at a time, outside CI
split: all | $(PYTHON)
	$(PYTHON) -m lagtune.studies.split design/lna.toml build/split doc/bias_split.md --samples 100

# Step and window lengths of the twotone bench against a 1 ps reference, outside CI
twotone-study: all | $(PYTHON)
	$(PYTHON) -m lagtune.studies.twotone build/twotone_study doc/twotone_study.md

# CPU time of each bench in the last sign-off run
timing: | $(PYTHON)
	$(PYTHON) -m lagtune.timing build/signoff/lna/spec

clean:
	rm -rf build

.PHONY: all test signoff ring characterise crossings study layout-study split twotone-study iip3-3sigma timing clean
