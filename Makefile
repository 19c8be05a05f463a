# ------------------------------------------------------------------------------
# Makefile    build, main run and checks of vanlin
# ------------------------------------------------------------------------------

CONFIG  := signoff/vanlin.toml
PYTHON  ?= python3

.PHONY: all hd3 layout test pytest rules signoff pending ramps pins backpower crossings stress disturb pd-cases wake-hd3 offset-shares datasheet clean

# main job: HD3, gain and power at the typical corner
all: hd3

hd3:
	signoff sim $(CONFIG) hd3 --corner tt

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Magic draws each block from its script, then EXTBlock is added over the rppd
# bodies, which Magic leaves out of its GDS. signoff extracts the core
# (capacitance only), and the parallel fingers of that netlist are merged into
# multi-finger devices, which the benches simulate about fifteen times faster.
# The split netlist keeps every finger, named after its schematic transistor,
# for the sampled runs of the offsets, because only it has the layout's
# mismatch statistics. The bias generator's fingers are merged likewise, and
# the feedback network, which has no transistor, is simulated as Magic
# extracts it.

MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS       := core bias feedback
BLOCK_GDS    := $(BLOCKS:%=build/layout/%.gds)
CORE_GDS     := build/layout/core.gds
CORE_EXT     := build/layout/core_merged.spice
CORE_SPLIT   := build/layout/core_split.spice
CORE_SCH     := netlist/core.sp netlist/ota.sp netlist/cmfb.sp
BIAS_EXT     := build/layout/bias_merged.spice
FEEDBACK_EXT := build/extracted/feedback.spice

layout: $(CORE_EXT) $(CORE_SPLIT) $(BIAS_EXT) $(FEEDBACK_EXT) $(BLOCK_GDS)

$(CORE_EXT) $(CORE_SPLIT) &: $(CORE_GDS) vanlin/merge_fingers.py $(CORE_SCH)
	signoff extract -D core_netlist= signoff/core.toml core
	$(PYTHON) -m vanlin.merge_fingers build/extracted/core.spice $(CORE_EXT) $(CORE_SCH)
	$(PYTHON) -m vanlin.merge_fingers --split build/extracted/core.spice $(CORE_SPLIT) $(CORE_SCH)

$(BIAS_EXT): build/layout/bias.gds vanlin/merge_fingers.py netlist/bias.sp
	signoff extract -D bias_netlist= signoff/bias.toml bias
	$(PYTHON) -m vanlin.merge_fingers build/extracted/bias.spice $@ netlist/bias.sp

$(FEEDBACK_EXT): build/layout/feedback.gds
	signoff extract signoff/feedback.toml feedback

build/layout/%.gds: layout/%.tcl layout/lib.tcl layout/extblock.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log; exit 1; }
	grep -q "^$*:" build/layout/$*.log || { tail -20 build/layout/$*.log; exit 1; }
	klayout -b -r layout/extblock.py -rd gds=$@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: pytest rules signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# LU.b and the wide-metal spacing rules, measured on every drawn block
rules: layout
	@status=0; \
	for gds in $(BLOCK_GDS); do \
		$(PYTHON) -m vanlin.layout_rules $$gds || status=1; \
	done; \
	exit $$status

# Every configuration runs, so that one failure still shows the rest.
signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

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

# Supply ramps, about 2 to 4 CPU-minutes each at 1 ms. The production code
# at the slow corners, then codes 0 and 15 at tt and the fast corners. Three
# runs go at a time, each into its own folder.
RAMPS := "ss_cold 1m -1" "ss_hot 1m -1" "ss_cold 300u -1" \
         $(foreach corner,tt ff_cold ff_hot,$(foreach ramp,10u 1m,$(foreach code,0 15,"$(corner) $(ramp) $(code)")))

ramps: layout
	@mkdir -p $(OUT)
	@printf '%s\n' $(RAMPS) | xargs -P 3 -I RUN sh -c 'set -- RUN; \
	    signoff sim $(POWER) ramp --corner $$1 --samples 0 --at ramp=$$2 --at trim_fixed=$$3 \
	        -j 1 --out $(OUT)/ramp_$$1_$$2_code$$3 > $(OUT)/ramp_$$1_$$2_code$$3.log 2>&1; \
	    status=$$?; echo "ramp $$1 $$2 code $$3: exit $$status"; exit $$status'; \
	status=$$?; \
	grep -h "^ramp " $(OUT)/ramp_*.log; \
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

# gate voltages of every transistor, typed out from the schematic netlists
NETLISTS := netlist/vanlin.sp netlist/core.sp netlist/ota.sp netlist/cmfb.sp \
            netlist/bias.sp netlist/feedback.sp
STRESS_INC := benches/lib/stress_save.inc benches/lib/stress_gates.inc

$(STRESS_INC) &: vanlin/stress_probes.py $(NETLISTS)
	$(PYTHON) -m vanlin.stress_probes $(STRESS_INC) $(NETLISTS)

# crossing corners of the specification's ranges, three runs at a time, each
# into its own folder, then the table of their figures
crossings: layout $(STRESS_INC)
	$(PYTHON) -m vanlin.crossings run build/signoff/crossings --jobs 3

# +14 dB overload at 10 MHz and VOCM at 0 V, largest Vgs and Vgd of every
# transistor and the recovery time, about 1 CPU-minute each
stress: layout $(STRESS_INC)
	@status=0; \
	for run in "stress ff_cold" "stress ff_hot" "stress_vocm0 ff_hot" "stress_vocm0 ff_cold"; do \
	    set -- $$run; \
	    signoff sim benches/stress.toml $$1 --corner $$2 --samples 0 \
	        --out build/signoff/stress/$$1_$$2 || status=1; \
	done; \
	exit $$status

# Supply step under the tone, trim code changed while running and VOCM left
# open, two runs at a time, each into its own folder. A run line holds the
# bench, the corner, the folder and any parameters. Every supply_step and
# trim_change run must report its operating state as met. vocm_open fails
# that check by design and only has to print its figures.
DISTURB     := benches/disturb.toml
DISTURB_OUT := build/signoff/disturb
DISTURB_RUNS := \
	"supply_step tt      supply_step_tt stop_us=10" \
	"supply_step ss_cold supply_step_ss_cold stop_us=10" \
	"supply_step ff_hot  supply_step_ff_hot stop_us=10" \
	"trim_change tt      trim_change_tt_code8 trim_fixed=8 stop_us=10" \
	"trim_change ss_cold trim_change_ss_cold_code8 trim_fixed=8 stop_us=10" \
	"trim_change ff_hot  trim_change_ff_hot_code8 trim_fixed=8 stop_us=10" \
	"trim_change tt      trim_change_tt_production stop_us=10" \
	"trim_change ss_cold trim_change_ss_cold_production stop_us=10" \
	"trim_change ff_hot  trim_change_ff_hot_production stop_us=10" \
	"vocm_open   tt      vocm_open_tt_open" \
	"vocm_open   tt      vocm_open_tt_100n vocm_cap=100n"

disturb: layout
	@mkdir -p $(DISTURB_OUT)
	@printf '%s\n' $(DISTURB_RUNS) | xargs -P 2 -I RUN sh -c 'set -- RUN; \
	    bench=$$1; corner=$$2; run=$$3; shift 3; \
	    at=""; for value in "$$@"; do at="$$at --at $$value"; done; \
	    signoff sim $(DISTURB) $$bench --corner $$corner --samples 0 $$at \
	        -j 1 --out $(DISTURB_OUT)/$$run > $(DISTURB_OUT)/$$run.log 2>&1; \
	    status=$$?; \
	    case $$bench in vocm_open) pattern="state_ok=" ;; *) pattern="state_ok=1" ;; esac; \
	    if [ $$status -eq 0 ] && ! grep -q "$$pattern" $(DISTURB_OUT)/$$run.log; then status=1; fi; \
	    echo "$$run: exit $$status"; exit $$status'; \
	status=$$?; \
	for run in $(DISTURB_RUNS); do \
	    set -- $$run; echo "--- $$3"; head -n 1 $(DISTURB_OUT)/$$3.log; \
	done; \
	exit $$status

# PD held through the supply ramp and released, then a 1 us PD pulse, with
# the largest gate voltages of every transistor over the run; production code
# at the five corners and codes 0 and 15 at 3.6 V, two runs at a time. Every
# run must report its operating state as met.
PD_OUT  := build/signoff/pd_cases
PD_RUNS := \
	"tt      pd_cases_tt" \
	"ss_cold pd_cases_ss_cold" \
	"ss_hot  pd_cases_ss_hot" \
	"ff_cold pd_cases_ff_cold" \
	"ff_hot  pd_cases_ff_hot" \
	"ff_cold pd_cases_ff_cold_code0 trim_fixed=0" \
	"ff_cold pd_cases_ff_cold_code15 trim_fixed=15" \
	"ff_hot  pd_cases_ff_hot_code0 trim_fixed=0" \
	"ff_hot  pd_cases_ff_hot_code15 trim_fixed=15"

pd-cases: layout $(STRESS_INC)
	@mkdir -p $(PD_OUT)
	@printf '%s\n' $(PD_RUNS) | xargs -P 2 -I RUN sh -c 'set -- RUN; \
	    corner=$$1; run=$$2; shift 2; \
	    at=""; for value in "$$@"; do at="$$at --at $$value"; done; \
	    signoff sim $(DISTURB) pd_cases --corner $$corner --samples 0 $$at \
	        -j 1 --out $(PD_OUT)/$$run > $(PD_OUT)/$$run.log 2>&1; \
	    status=$$?; \
	    if [ $$status -eq 0 ] && ! grep -q "state_ok=1" $(PD_OUT)/$$run.log; then status=1; fi; \
	    echo "$$run: exit $$status"; exit $$status'; \
	status=$$?; \
	for run in $(PD_RUNS); do \
	    set -- $$run; echo "--- $$2"; \
	    grep -h "largest gate voltage\|release_us\|pulse_us\|held_ua\|state_ok" \
	        $$(find $(PD_OUT)/$$2 -name run.log) | tr "\n" " "; echo; \
	done; \
	exit $$status

# full-scale tone through a wake-up, HD3 in the record that starts 5 us after
# PD falls, at the five corners, two runs at a time
WAKE_OUT := build/signoff/wake_hd3

wake-hd3: layout
	@mkdir -p $(WAKE_OUT)
	@printf '%s\n' tt ss_cold ss_hot ff_cold ff_hot | xargs -P 2 -I CORNER sh -c ' \
	    signoff sim $(DISTURB) wake_hd3 --corner CORNER --samples 0 -j 1 \
	        --out $(WAKE_OUT)/CORNER > $(WAKE_OUT)/CORNER.log 2>&1; \
	    status=$$?; echo "CORNER: exit $$status"; exit $$status'; \
	status=$$?; \
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do head -n 1 $(WAKE_OUT)/$$corner.log; done; \
	exit $$status

# share of each device group in the two offsets under mismatch, 30 samples at
# tt on copies of the circuit with every other group's mismatch turned off,
# about 20 CPU-minutes a group
SHARES := build/signoff/offset_shares

offset-shares: layout
	$(PYTHON) -m vanlin.offset_shares write $(SHARES)
	$(PYTHON) -m vanlin.offset_shares run $(SHARES) --samples 30 --corner tt --jobs 3
	$(PYTHON) -m vanlin.offset_shares table $(SHARES) --samples 30 --corner tt

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Every run goes into its own folder under build/datasheet, two at a time, and
# the plots go to doc/plots. A plot whose runs failed or are missing is not
# drawn, and the target fails.

datasheet: layout
	$(PYTHON) -m vanlin.datasheet run build/datasheet doc/plots --jobs 2

clean:
	rm -rf build
