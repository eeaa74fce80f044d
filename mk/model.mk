# ==============================================================================
# model.mk              mismatch record of the real-number model
# ==============================================================================

RECORD_SAMPLES ?= 300
RECORD_JOBS    ?= 6
RECORD_OUT     := build/model_record

.PHONY: model-record

model-record: all
	rm -rf $(RECORD_OUT)
	signoff sim $(CONFIG) model_blocks --corner tt --samples $(RECORD_SAMPLES) \
	    -j $(RECORD_JOBS) --out $(RECORD_OUT) > $(RECORD_OUT).log 2>&1 \
	    || { tail -20 $(RECORD_OUT).log; exit 1; }
	python3 -m tools.records $(RECORD_OUT) --samples $(RECORD_SAMPLES) \
	    --csv $(RECORD_OUT)/record.csv | tee $(RECORD_OUT)/summary.md
