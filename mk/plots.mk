# ==============================================================================
# plots.mk              datasheet plots from bench output
# ==============================================================================
# PLOT_RUN is a signoff output folder with the linearity and step runs at tt,
# ss_cold and ff_hot, for example build/signoff/puflin after make signoff.
# PLOT_RANGE holds the range_change runs of make range-change, which CI does
# not run. PLOT_RECORD is the output folder of make model-record.

PLOT_RUN    ?= build/signoff/puflin
PLOT_RANGE  ?= build/signoff/puflin.sim.range_change
PLOT_RECORD ?= build/model_record

.PHONY: plots

plots:
	python3 -m tools.plots --run $(PLOT_RUN) --range-run $(PLOT_RANGE) --record $(PLOT_RECORD) --out doc
