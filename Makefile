# lna: design point to netlist, layout and sign-off
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
DESIGN := design/lna.toml
LAGTUNE := $(wildcard lagtune/*.py)

all: build/netlist/lna.spice build/gds/lna.gds build/benches/op_probes.inc

build/netlist/lna.spice: $(DESIGN) $(LAGTUNE)
	$(PYTHON) -m lagtune.netlist $(DESIGN) $@

build/benches/op_probes.inc: $(DESIGN) $(LAGTUNE)
	$(PYTHON) -m lagtune.probes $(DESIGN) build/benches

build/gds/lna.gds: $(DESIGN) $(LAGTUNE) $(wildcard lagtune/klayout/*.py)
	$(PYTHON) -m lagtune.layout $(DESIGN) $@

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/lna.toml

clean:
	rm -rf build

.PHONY: all test signoff clean
