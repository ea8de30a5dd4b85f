# lna: design point to netlist, layout and sign-off
VENV := .venv
PYTHON := $(VENV)/bin/python
DESIGN := design/lna.toml
LAGTUNE := $(wildcard lagtune/*.py)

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

clean:
	rm -rf build

.PHONY: all test signoff clean
