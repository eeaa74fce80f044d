# ==============================================================================
# flow.mk               decoder layout through the OpenROAD flow
# ==============================================================================

FLOW_BUILD := build/flow

.PHONY: flow

flow:
	tclsh flow/run_flow.tcl $(FLOW_BUILD)
