# ==============================================================================
# layout.mk             drawn blocks and their pictures
# ==============================================================================

LAYOUT_BUILD := build/layout
LAYOUT_RC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_LYP   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
PYTHON_EXE   ?= python3

.PHONY: layout layout-png

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
# One block: its GDS, its log, and the checks that its script prints

define draw_block
	@rm -f $(LAYOUT_BUILD)/$(1).gds
	magic -dnull -noconsole -rcfile $(LAYOUT_RC) layout/$(1).tcl \
	    < /dev/null > $(LAYOUT_BUILD)/$(1).log 2>&1
	@grep -E '^(inl_|centroid_|ratio_error_|$(1):)' $(LAYOUT_BUILD)/$(1).log
	@test -s $(LAYOUT_BUILD)/$(1).gds || { tail -20 $(LAYOUT_BUILD)/$(1).log >&2; exit 1; }
endef

# Always redrawn, because it takes a few seconds and a fault patch may keep a
# script's time stamp.
layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(LAYOUT_BUILD)
	$(call draw_block,unit_array)
	$(call draw_block,ref_mirror)
	$(call draw_block,steer_array)
	$(call draw_block,load)
	$(call draw_block,switch_driver)

# ------------------------------------------------------------------------------
# Pictures
# ------------------------------------------------------------------------------
# picture GDS PNG WIDTH HEIGHT

define picture
	$(PYTHON_EXE) -c 'import sys, klayout.lay as lay; \
	    view = lay.LayoutView(); \
	    view.load_layout(sys.argv[1]); \
	    view.load_layer_props(sys.argv[2]); \
	    view.max_hier(); \
	    view.zoom_fit(); \
	    view.save_image(sys.argv[3], int(sys.argv[4]), int(sys.argv[5]))' \
	    $(1) $(LAYOUT_LYP) $(2) $(3) $(4)
	@ls -l $(2)
endef

layout-png: layout
	$(call picture,$(LAYOUT_BUILD)/unit_array.gds,doc/unit_array_layout.png,900,1000)
	$(call picture,$(LAYOUT_BUILD)/ref_mirror.gds,doc/ref_mirror_layout.png,900,840)
	$(call picture,$(LAYOUT_BUILD)/steer_array.gds,doc/steer_array_layout.png,1200,320)
	$(call picture,$(LAYOUT_BUILD)/load.gds,doc/load_layout.png,440,600)
	$(call picture,$(LAYOUT_BUILD)/switch_driver.gds,doc/switch_driver_layout.png,900,480)
