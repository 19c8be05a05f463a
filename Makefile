# ------------------------------------------------------------------------------
# Makefile    build, main run and checks of vanlin
# ------------------------------------------------------------------------------

CONFIG  := signoff/vanlin.toml
PYTHON  ?= python3

.PHONY: all hd3 layout test pytest signoff pending clean

# main job: HD3, gain and power at the typical corner
all: hd3

hd3:
	signoff sim $(CONFIG) hd3 --corner tt

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Magic draws the core from its script, then EXTBlock is added over the rppd
# bodies, which Magic leaves out of its GDS.

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/core.gds

layout: $(CORE_GDS)

$(CORE_GDS): layout/core.tcl layout/extblock.py
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout.log 2>&1 \
		|| { tail -20 build/layout.log; exit 1; }
	grep -q "^core:" build/layout.log || { tail -20 build/layout.log; exit 1; }
	klayout -b -r layout/extblock.py -rd gds=$@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run, so that a drawn-core failure still shows the rest.
signoff: layout
	signoff run signoff/core.toml; status=$$?; \
	signoff run $(CONFIG) && exit $$status

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
