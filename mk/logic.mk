# ==============================================================================
# logic.mk              decoder testbenches in Icarus
# ==============================================================================

DECODER_BENCH_OUT := build/decoder_bench

.PHONY: decoder-bench

decoder-bench:
	tclsh tb/run_decoder.tcl $(DECODER_BENCH_OUT)
