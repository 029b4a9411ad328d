# ------------------------------------------------------------------------------
# Makefile  Sokil benches, tests and sign-off
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt_25C_1v80
FREF    ?= 100

.PHONY: deps tools run test pytest signoff plots clean

# Python packages and the tools on PATH
deps: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tools:
	@for tool in ngspice iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

# Closed loop at typical and 800 MHz, with its plots
run: deps
	signoff sim signoff/sokil.toml loop --corner $(CORNER) --at fref_mhz=$(FREF) | tee build/loop_run.log
	signoff sim signoff/sokil.toml ring --corner $(CORNER) | tee build/ring_run.log
	$(PYTHON) model/plots.py --loop build/signoff --out doc

# What CI runs
test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
