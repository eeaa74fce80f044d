# ==============================================================================
# dcpoints.mk           held levels against DC operating points
# ==============================================================================

DCPOINTS_CORNER ?= tt
DCPOINTS_RUN    := build/dcpoints/$(DCPOINTS_CORNER)

.PHONY: dc-points

dc-points: all
	signoff sim $(CONFIG) dc_points linearity --corner $(DCPOINTS_CORNER) --samples 0 -j 2 --out $(DCPOINTS_RUN)
	python3 -m tools.dcpoints $(DCPOINTS_RUN)/spec/dc_points/$(DCPOINTS_CORNER)/run.log \
	    $(DCPOINTS_RUN)/spec/linearity/$(DCPOINTS_CORNER)/linearity.txt
