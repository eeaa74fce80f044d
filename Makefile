# ==============================================================================
# Makefile              puflin build, simulation and sign-off
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIG  := signoff/puflin.toml
CONFIGS := signoff/load.toml signoff/switch_driver.toml signoff/steer_array.toml signoff/unit_array.toml signoff/ref_mirror.toml $(CONFIG)
BENCHES := headroom cout linearity linearity_mid step function glitch range_change
SIM_OUT := build/sim

.PHONY: all stimulus sim step-late range-change cout driver test pytest signoff clean

all: decoder stimulus layout

include mk/decoder.mk
include mk/outside.mk
include mk/layout.mk
include mk/dcpoints.mk
include mk/logic.mk
include mk/flow.mk
include mk/plots.mk
include mk/model.mk

# ------------------------------------------------------------------------------
# Generated sources
# ------------------------------------------------------------------------------

spice/unit_array.spice: spice/make_unit_array.tcl
	tclsh $< > $@

stimulus:
	python3 -m tools.stimulus --all benches/
	python3 -m tools.sweep stimulus benches/stimulus_linearity.spice
	python3 -m tools.sweep stimulus benches/stimulus_linearity_mid.spice --range mid
	python3 -m tools.sweep stimulus benches/stimulus_mismatch.spice --range high
	python3 -m tools.sweep stimulus benches/stimulus_mismatch_low.spice --range low

# ------------------------------------------------------------------------------
# Simulation and checks
# ------------------------------------------------------------------------------

# One worker a bench. Each prints its wall time and ngspice's own analysis
# time when it ends, and its whole output stays in build/sim/BENCH.log.
sim: all
	@mkdir -p $(SIM_OUT)
	@$(MAKE) --no-print-directory -j $(words $(BENCHES)) $(addprefix sim-,$(BENCHES))

sim-%:
	@start=$$(date +%s); \
	signoff sim $(CONFIG) $* --corner tt --samples 0 --out $(SIM_OUT)/$* > $(SIM_OUT)/$*.log 2>&1; \
	status=$$?; \
	cpu=$$(grep -h "Total analysis time" $(SIM_OUT)/$*/spec/$*/tt*/run.log 2>/dev/null | tail -n 1 | awk -F= '{printf "%.1f", $$2 / 60}'); \
	echo "$*: $$(( $$(date +%s) - start )) s wall, $${cpu:-no} CPU minutes of analysis, exit $$status"; \
	grep -h "^row\|^$* tt" $(SIM_OUT)/$*.log || true; \
	exit $$status

step-late: all
	signoff sim $(CONFIG) step_late --corner tt,ss_cold,ff_hot

range-change: all
	signoff sim $(CONFIG) range_change --corner tt,ss_cold,ff_hot

driver: all
	signoff sim $(CONFIG) driver --corner tt,ss_cold,ff_hot

cout: all
	signoff sim $(CONFIG) cout --corner tt,ss_cold,ff_hot

pytest:
	python3 -m pytest -q tests

# Every configuration runs, and any that fails fails the target. The drawn
# blocks' configurations run on one core each beside the core's, so that
# their few minutes add nothing to the wall time, and each prints its whole
# output after the core's.
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
SIGNOFF_OUT   := build/signoff-logs

signoff: all
	@mkdir -p $(SIGNOFF_OUT)
	@status=0; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config -j 1 > $(SIGNOFF_OUT)/$$name.log 2>&1; \
	      echo $$? > $(SIGNOFF_OUT)/$$name.status ) & \
	done; \
	signoff run $(CONFIG) || status=1; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo; echo "== $$config =="; \
	    cat $(SIGNOFF_OUT)/$$name.log; \
	    test "$$(cat $(SIGNOFF_OUT)/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

test: all pytest signoff

clean:
	rm -rf build
