# ------------------------------------------------------------------------------
# Makefile    build, main run and checks of vanlin
# ------------------------------------------------------------------------------

CONFIG  := signoff/vanlin.toml
PYTHON  ?= python3

.PHONY: all hd3 test pytest signoff pending clean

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

clean:
	rm -rf build
