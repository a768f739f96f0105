# Kaudro: simulate, test and sign off

SIGNOFF    ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python
RUN_NAME   ?= make test
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
SPEC       := build/signoff/kaudro/spec
# every configuration in signoff/, less the included limits files
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim venv test pytest layout pictures model logic rules signoff table readme pending clean crossings datasheet sweeps

# the steps of test run in the order they are listed
.NOTPARALLEL:

all: test

sim: layout logic
	$(SIGNOFF) sim signoff/kaudro.toml regulate --corner tt

venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir \
	  numpy scipy pytest matplotlib klayout
	touch $@

# pytest first: it takes a minute or two and catches a broken bench or script
# before the long sign-off run
test: logic pytest layout rules signoff table pending

pytest: venv logic
	$(PYTHON) -m pytest -q tests

# both drawn blocks, and the pass device's extraction (Magic, with the ESD diodes added)
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/driver.py build/layout/driver.gds
	$(PYTHON_EXE) layout/pass.py build/layout/pass.gds
	$(PYTHON_EXE) layout/pass_extract.py build/layout/pass.gds build/layout/pass.spice

# the committed pictures of both layouts, outside make test
pictures: layout
	$(PYTHON_EXE) layout/png.py build/layout/driver.gds doc/driver_layout.png
	$(PYTHON_EXE) layout/png.py build/layout/pass.gds doc/pass_layout.png

# the Verilog-A model, compiled for ngspice; the model bench loads it with pre_osdi
model: build/model/kaudro.osdi

build/model/kaudro.osdi: model/kaudro.va
	mkdir -p build/model
	openvaf model/kaudro.va -o $@

# the power-good logic for Icarus: pgood alone for ngspice's d_cosim, and the bench
# and reset test that signoff's logic bench compiles again in its own folder
LOGIC_SOURCES := rtl/pgood.sv $(sort $(wildcard benches/logic/*.sv))

logic:
	@command -v iverilog >/dev/null || { echo "make logic: iverilog is not on PATH" >&2; exit 1; }
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/pgood.vvp rtl/pgood.sv
	iverilog -g2012 -Wall -s pgood_tb -o build/logic/pgood_tb.vvp $(LOGIC_SOURCES)
	iverilog -g2012 -Wall -s pgood_reset_tb -o build/logic/pgood_reset_tb.vvp $(LOGIC_SOURCES)

# the specification's two kit rules measured on the GDS by our own script (the kit's
# DRC in signoff judges them); it prints the worst of each and fails if it cannot run
rules: venv layout
	$(PYTHON) layout/rules.py build/layout/driver.gds
	$(PYTHON) layout/rules.py build/layout/pass.gds

# signoff runs the post scripts as python3, so the venv's comes first on PATH;
# its last line is the verdict and it exits non-zero on SIGNOFF FAIL or ERROR
signoff: venv layout model logic
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) run $$c; \
	done

pending:
	@echo "== signoff/pending: what is not met yet"
	@cat signoff/pending

table:
	python3 tools/table.py --spec $(SPEC) --run "$(RUN_NAME)" --out build/results.md
	@echo "table written to build/results.md"

# after a whole run, the README's table of results rewritten in place
readme:
	python3 tools/table.py --spec $(SPEC) --run "$(RUN_NAME)" --splice README.md

# after a whole run and make sweeps: doc/datasheet.md and its plots in doc/datasheet/,
# outside make test; it fails, naming each part, when a waveform or a record is missing
datasheet: venv
	$(PYTHON) tools/datasheet.py --run build/signoff/kaudro --records doc/records --name "$(RUN_NAME)"

# the model's long sweeps at every locked corner, outside make test (about six minutes): the model
# bench at each corner through signoff sim, then the model's own decks; the records go to doc/records
sweeps: layout model venv
	SIGNOFF="$(SIGNOFF)" $(PYTHON) tools/sweeps.py

clean:
	rm -rf build

# each block's short benches at the crossings of the ranges, outside CI: the record
# goes to doc/crossings.md
crossings: venv layout logic
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" python3 tools/crossings.py --out doc/crossings.md $(if $(JOBS),--jobs $(JOBS))
