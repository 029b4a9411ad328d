# ------------------------------------------------------------------------------
# Makefile  Sokil benches, tests and sign-off
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt_25C_1v80
FREF    ?= 100

.PHONY: deps tools run headers blocks logic model fm-sweep crossings loop-full test pytest \
        signoff clean

# Python packages and the tools on PATH
deps: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tools:
	@for tool in ngspice iverilog vvp verilator yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

# Closed loop and tuning curves at one corner, plots in doc/
# Keep each bench's exit status past tee and judge it after the plots, so that
# a bench that fails or misses a row still leaves its plot and fails the target.
run: deps
	mkdir -p build/run
	rm -f build/run/loop.status build/run/ring.status
	{ signoff sim signoff/sokil.toml loop --corner $(CORNER) --at fref_mhz=$(FREF) \
	  --out build/run/loop 2>&1; echo $$? > build/run/loop.status; } | tee build/run/loop.log
	{ signoff sim signoff/sokil.toml ring --corner $(CORNER) --out build/run/ring 2>&1; \
	  echo $$? > build/run/ring.status; } | tee build/run/ring.log
	$(PYTHON) model/plot_tuning.py build/run/ring/spec/ring/$(CORNER)*/tuning.csv \
	  -o doc/tuning_curves.png
	$(PYTHON) model/plot_lock.py build/run/loop/spec/loop/$(CORNER)_fref_mhz_*/inlock/cycles.csv \
	  -o doc/lock_transient.png
	@for bench in loop ring; do \
	  status=$$(cat build/run/$$bench.status); \
	  [ "$$status" = 0 ] || { echo "signoff sim $$bench exited $$status, see build/run/$$bench.log"; exit 1; }; \
	done

# Model headers for plain ngspice runs, and the block decks at typical
headers:
	$(PYTHON) benches/headers.py

blocks: headers
	@mkdir -p build
	@for deck in benches/blocks/*.sp; do \
	  echo "ngspice $$deck"; \
	  (cd benches/blocks && ngspice -b $$(basename $$deck)) > build/$$(basename $$deck .sp).log 2>&1 \
	    || { echo "failed: $$deck, see build/$$(basename $$deck .sp).log"; exit 1; }; \
	done

# Controller against the model, and the model bench at one corner
logic: deps
	$(PYTHON) benches/logic.py

model: deps
	signoff sim signoff/sokil.toml model --corner $(CORNER) --at fref_mhz=$(FREF) \
	  --out build/run/model | tee build/run/model.log

# FTL bandwidth against the FM amplitude, 0.5 to 4 LSB, on the nominal model, both ends
fm-sweep: deps
	$(PYTHON) -m model.figures fm-sweep --out build/fm-sweep

# Ring bench at the crossings of the operating range
crossings: deps
	$(PYTHON) benches/crossings.py --out build/crossings

# Full transistor run of the loop at one point: window, neutral-point steps,
# two wakes and the 1% step, about 45 CPU-minutes, longer than CI allows
loop-full: deps
	SOKIL_LOOP_RUN=full signoff sim signoff/sokil.toml loop --corner $(CORNER) \
	  --at fref_mhz=$(FREF) --out build/loop-full/$(CORNER)_$(FREF)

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
