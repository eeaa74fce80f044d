# ==============================================================================
# decoder.mk            decoder netlist from RTL
# ==============================================================================

DECODER_BUILD   := build/decoder
DECODER_NETLIST := $(DECODER_BUILD)/thermo_decoder.spice
DECODER_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
DECODER_SOURCES := rtl/thermo_decoder.sv \
                   flow/synth_spice.tcl \
                   flow/spice_netlist.tcl \
                   mk/decoder.mk \
                   $(DECODER_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
                   $(DECODER_CELLS)/spice/sg13g2_stdcell.spice

.PHONY: decoder

decoder: $(DECODER_NETLIST)

# abc hangs when TMPDIR is a long path
$(DECODER_NETLIST): $(DECODER_SOURCES)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(DECODER_BUILD)
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l $(DECODER_BUILD)/synth.log -c flow/synth_spice.tcl
