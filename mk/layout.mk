# ==============================================================================
# layout.mk             unit array layout and its picture
# ==============================================================================

LAYOUT_BUILD := build/layout
LAYOUT_GDS   := $(LAYOUT_BUILD)/unit_array.gds
LAYOUT_LOG   := $(LAYOUT_BUILD)/unit_array.log
LAYOUT_PNG   := doc/unit_array_layout.png
LAYOUT_RC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_LYP   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
PYTHON_EXE   ?= python3

.PHONY: layout layout-png

# Always redrawn, because it takes two seconds and a fault patch may keep the
# script's time stamp.
layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(LAYOUT_RC) layout/unit_array.tcl \
	    < /dev/null > $(LAYOUT_LOG) 2>&1
	@grep -E '^(inl_|unit_array:)' $(LAYOUT_LOG)
	@test -s $(LAYOUT_GDS) || { tail -20 $(LAYOUT_LOG) >&2; exit 1; }

layout-png: layout
	$(PYTHON_EXE) -c 'import sys, klayout.lay as lay; \
	    view = lay.LayoutView(); \
	    view.load_layout(sys.argv[1]); \
	    view.load_layer_props(sys.argv[2]); \
	    view.max_hier(); \
	    view.zoom_fit(); \
	    view.save_image(sys.argv[3], 900, 1000)' \
	    $(LAYOUT_GDS) $(LAYOUT_LYP) $(LAYOUT_PNG)
	@ls -l $(LAYOUT_PNG)
