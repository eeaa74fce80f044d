# ==============================================================================
# plots.mk              datasheet plots from bench output
# ==============================================================================
# PLOT_RUN is a signoff output folder with the linearity, linearity_mid, step
# and range_change runs at tt, ss_cold and ff_hot, for example
# build/signoff/puflin after make signoff. PLOT_RANGE may name the folder of
# make range-change instead. PLOT_RECORD is the output folder of make
# model-record.

PLOT_RUN    ?= build/signoff/puflin
PLOT_RANGE  ?= $(PLOT_RUN)
PLOT_RECORD ?= build/model_record

.PHONY: plots

plots:
	python3 -m tools.plots --run $(PLOT_RUN) --range-run $(PLOT_RANGE) --record $(PLOT_RECORD) --out doc
