# ------------------------------------------------------------------------------
# Makefile    build, main run and checks of vanlin
# ------------------------------------------------------------------------------

CONFIG  := signoff/vanlin.toml
PYTHON  ?= python3

.PHONY: all hd3 test pytest signoff pending ramps pins backpower clean

# main job: HD3, gain and power at the typical corner
all: hd3

hd3:
	signoff sim $(CONFIG) hd3 --corner tt

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------
# Every run goes on after a failure and the target fails at the end, so that
# each result is printed.

POWER := benches/power.toml
OUT   := build/signoff/power

# slow supply ramps, about 3 to 15 CPU-minutes each
ramps:
	@status=0; \
	for run in "ss_cold 1m" "ss_hot 1m" "ss_cold 300u"; do \
	    set -- $$run; \
	    signoff sim $(POWER) ramp --corner $$1 --at ramp=$$2 \
	        --out $(OUT)/ramp_$$1_$$2 || status=1; \
	done; \
	exit $$status

# open trim pins and trim pin current, bias block at 3.0 V and 3.6 V
pins:
	@status=0; \
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(POWER) pins --corner $$corner --at vdd=3.0,3.6 \
	        --out $(OUT)/pins_$$corner || status=1; \
	done; \
	exit $$status

# currents into the circuit with VDD off
backpower:
	@status=0; \
	for corner in tt ff_hot ss_cold; do \
	    signoff sim $(POWER) backpower --corner $$corner \
	        --out $(OUT)/backpower_$$corner || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
