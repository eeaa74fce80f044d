# ==============================================================================
# outside.mk            runs outside CI
# ==============================================================================

OUTSIDE_JOBS     ?= 2
POWER_UP_OUT     := build/power_up
NOISE_OUT        := build/noise
LATCH_TIMING_OUT := build/latch_timing
CROSSINGS_OUT    := build/crossings
CROSSINGS_CONFIG := mk/crossings.toml
CROSSING_BENCHES := headroom linearity linearity_mid step

.PHONY: power-up crossings function-split noise mismatch-low latch-timing mirror-leak

# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------

benches/stimulus_power_up.spice: tools/power_up.py
	python3 -m tools.power_up stimulus $@

power-up: all benches/stimulus_power_up.spice
	signoff sim $(CONFIG) power_up --corner tt,ss_cold,ff_hot -j $(OUTSIDE_JOBS) --out $(POWER_UP_OUT)

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# Each crossing is one corner with its supplies and temperature:
# configuration, corner, vdd, vddd, temp. The supplies and temperature are
# always given, because the saturation row carries its own.

crossing_ss_1v08_hot   := $(CONFIG)           ss_cold 1.08 1.08 85
crossing_ff_1v08_hot   := $(CONFIG)           ff_hot  1.08 1.08 85
crossing_ss_bcs        := $(CROSSINGS_CONFIG) ss_bcs  1.08 1.08 0
crossing_ff_wcs        := $(CROSSINGS_CONFIG) ff_wcs  1.32 1.32 85
crossing_vdda_high     := $(CONFIG)           tt      1.32 1.08 27
crossing_vddd_high     := $(CONFIG)           tt      1.08 1.32 27

CROSSINGS := ss_1v08_hot ff_1v08_hot ss_bcs ff_wcs vdda_high vddd_high

# A missed row still leaves its values, so a failed run is only noted in its
# log, and the table step refuses a run that left no value.
define crossing_run
$(CROSSINGS_OUT)/$(1)/$(2)/spec/values.csv: all
	@rm -rf $(CROSSINGS_OUT)/$(1)/$(2) $(CROSSINGS_OUT)/$(1)/$(2).cpu
	@mkdir -p $(CROSSINGS_OUT)/$(1)
	/usr/bin/time -f '%U %S' -o $(CROSSINGS_OUT)/$(1)/$(2).cpu \
	    signoff sim $(word 1,$(crossing_$(1))) $(2) --corner $(word 2,$(crossing_$(1))) \
	    --at vdd=$(word 3,$(crossing_$(1))) --at vddd=$(word 4,$(crossing_$(1))) \
	    --at temp=$(word 5,$(crossing_$(1))) --samples 0 -j 1 \
	    --out $(CROSSINGS_OUT)/$(1)/$(2) > $(CROSSINGS_OUT)/$(1)/$(2).log 2>&1 \
	    || echo "signoff sim exited with status $$$$?" >> $(CROSSINGS_OUT)/$(1)/$(2).log

CROSSING_VALUES += $(CROSSINGS_OUT)/$(1)/$(2)/spec/values.csv
endef

$(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),\
    $(eval $(call crossing_run,$(crossing),$(bench)))))

crossings: $(CROSSING_VALUES)
	python3 -m tools.crossings $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) \
	    --crossings $(CROSSINGS) --benches $(CROSSING_BENCHES) \
	    --out $(CROSSINGS_OUT)/table.md
	@cat $(CROSSINGS_OUT)/table.md

# The function run at the two split supplies only, for review finding R6
SPLIT_CROSSINGS := vdda_high vddd_high

$(foreach crossing,$(SPLIT_CROSSINGS),$(eval $(call crossing_run,$(crossing),function)))

function-split: $(foreach crossing,$(SPLIT_CROSSINGS),$(CROSSINGS_OUT)/$(crossing)/function/spec/values.csv)
	@for crossing in $(SPLIT_CROSSINGS); do \
	    echo "$$crossing: $$(grep -h '^function' $(CROSSINGS_OUT)/$$crossing/function.log)"; \
	done

# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

noise: all
	signoff sim $(CONFIG) noise --corner tt,ss_cold,ff_hot -j $(OUTSIDE_JOBS) --out $(NOISE_OUT)

# ------------------------------------------------------------------------------
# 100 mV range over the mismatch run
# ------------------------------------------------------------------------------
# The transistor sweep of the 100 mV range at the seeds of CI's mismatch run,
# beside the model on the blocks characterised at DC at the same seeds, which
# is what CI reads for the low-range DNL over mismatch.

MISMATCH_LOW_CONFIG := mk/mismatch_low.toml
MISMATCH_LOW_OUT    := build/mismatch_low
MISMATCH_LOW_JOBS   ?= 4

mismatch-low: all
	rm -rf $(MISMATCH_LOW_OUT)
	mkdir -p $(MISMATCH_LOW_OUT)
	signoff sim $(MISMATCH_LOW_CONFIG) mismatch_low model_blocks --corner tt --samples 30 \
	    -j $(MISMATCH_LOW_JOBS) --out $(MISMATCH_LOW_OUT) > $(MISMATCH_LOW_OUT).log 2>&1 \
	    || { tail -20 $(MISMATCH_LOW_OUT).log; exit 1; }
	@cat $(MISMATCH_LOW_OUT)/spec/table.md

# ------------------------------------------------------------------------------
# Latch timing
# ------------------------------------------------------------------------------
# Setup and hold of the clocked latch and the delay of the clk wire at the two
# extreme corners, from which the decoder's output delays are set. The CPU
# time of each corner's run is left beside its log.

LATCH_TIMING_CORNERS := ss_cold ff_hot

latch-timing: all
	@rm -rf $(LATCH_TIMING_OUT)
	@mkdir -p $(LATCH_TIMING_OUT)
	@$(MAKE) --no-print-directory -j $(OUTSIDE_JOBS) $(addprefix latch-timing-,$(LATCH_TIMING_CORNERS))
	@for corner in $(LATCH_TIMING_CORNERS); do \
	    grep -h '^latch_timing' $(LATCH_TIMING_OUT)/$$corner.log; \
	    echo "latch_timing $$corner: $$(awk '{printf "%.1f", ($$1 + $$2) / 60}' $(LATCH_TIMING_OUT)/$$corner.cpu) CPU minutes"; \
	done

latch-timing-%:
	/usr/bin/time -f '%U %S' -o $(LATCH_TIMING_OUT)/$*.cpu \
	    signoff sim $(CONFIG) latch_timing --corner $* --out $(LATCH_TIMING_OUT)/$* \
	    > $(LATCH_TIMING_OUT)/$*.log 2>&1 || { tail -n 20 $(LATCH_TIMING_OUT)/$*.log; exit 1; }

# ------------------------------------------------------------------------------
# Leakage of the mirror's off stacks
# ------------------------------------------------------------------------------
# The switch currents are device readings, which the extraction renumbers, so
# the run takes the mirror's schematic.

mirror-leak: all
	signoff sim signoff/ref_mirror.toml mirror_leak --corner tt,ss_cold,ff_hot --schematic \
	    --out build/mirror_leak
