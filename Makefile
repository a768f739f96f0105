# Kaudro: build, simulate and sign off.
#   make sim     the whole regulator at tt (signoff sim, one bench, one corner)
#   make test    signoff run on every configuration in signoff/, then the pytest suite
#   make table   regenerate the README's table of results from the last whole run
# Required tools: signoff, ngspice (45, with OSDI), the IHP SG13G2 kit under
# $PDK_ROOT, python3 with numpy, scipy, pytest and matplotlib.

PYTHON    ?= python3
SIGNOFF   ?= signoff
# every configuration in signoff/, less the included limits files
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN_NAME  ?= make test

.PHONY: all sim test signoff pytest table readme pending clean

all: test

sim:
	$(SIGNOFF) sim signoff/kaudro.toml regulate --corner tt

# signoff's last line is the verdict; it exits non-zero on SIGNOFF FAIL or ERROR.
signoff:
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

test: signoff pytest table pending

# the one list of what is not met yet
pending:
	@echo "== signoff/pending: what is not met yet"
	@cat signoff/pending

table:
	$(PYTHON) tools/table.py --values build/signoff/kaudro/spec/values.csv \
	  --limits signoff/kaudro.limits.toml --config signoff/kaudro.toml \
	  --pending signoff/pending --run "$(RUN_NAME)" --margins phase_margin --out build/results.md
	@echo "table written to build/results.md"

# after a whole run: the README's table of results, rewritten in place
readme:
	$(PYTHON) tools/table.py --values build/signoff/kaudro/spec/values.csv \
	  --limits signoff/kaudro.limits.toml --config signoff/kaudro.toml \
	  --pending signoff/pending --run "$(RUN_NAME)" --margins phase_margin --splice README.md

clean:
	rm -rf build
