# ==============================================================================
# logic.mk  builds the logic netlists into build/logic
# ==============================================================================

LOGIC_BUILD   := build/logic
LOGIC_CELLS    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_SPICE    = $(LOGIC_CELLS)/spice/sg13g2_stdcell.spice
LOGIC_MODELS   = $(LOGIC_CELLS)/verilog/sg13g2_stdcell.v $(LOGIC_CELLS)/verilog/sg13g2_udp.v
LOGIC_RTL     := rtl/ctrl_wake.sv rtl/ctrl_input.sv rtl/ctrl_core.sv rtl/pulse_timer.sv \
                 rtl/ctrl_buffers.sv rtl/moclatch_ctrl.sv
LOGIC_TOPS    := ctrl_wake ctrl_input pulse_timer ctrl_buffers

# ------------------------------------------------------------------------------
# Subcircuit port order
# ------------------------------------------------------------------------------
# Yosys does not keep the declared port order, so it is fixed here. Buses are
# typed out MSB first after VDD and VSS. Each part is typed out on its own,
# because ctrl_input and pulse_timer take the switched supply as their VDD;
# spice/ctrl.spice joins them.

LOGIC_PORTS_ctrl_wake     := clk rst_n cen gated_clk request enable wake_cycle \
                             access switched_reset_n sleep
LOGIC_PORTS_ctrl_input    := gated_clk rst_n access address data select write_data
LOGIC_PORTS_pulse_timer   := gated_clk rst_n request wen \
                             read_pulse equalize_pulse row_pulse reference_pulse \
                             word_pulse sense_pulse stop_pulse write_pulse
LOGIC_PORTS_ctrl_buffers  := select write_data enable wake_cycle access \
                             read_pulse equalize_pulse row_pulse reference_pulse \
                             word_pulse sense_pulse stop_pulse write_pulse \
                             SEL WD EN RSET RD_EN EQ RW_EN REF_EN W_EN SAE WR_EN

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

.PHONY: logic logic-check-pdk

# moclatch_ctrl is synthesised whole as a check; its transistors come from the parts
logic: $(LOGIC_TOPS:%=$(LOGIC_BUILD)/%.v) $(LOGIC_TOPS:%=$(LOGIC_BUILD)/%.spice) \
       $(LOGIC_BUILD)/moclatch_ctrl.v $(LOGIC_BUILD)/ctrl_core.vvp

logic-check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "logic.mk: PDK_ROOT is not set" >&2; exit 1; }
	@test -r "$(LOGIC_SPICE)" || { echo "logic.mk: no kit cells under $(LOGIC_CELLS)" >&2; exit 1; }

$(LOGIC_BUILD)/%.v: $(LOGIC_RTL) scripts/synth.tcl | logic-check-pdk
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/$*.yosys.log -c scripts/synth.tcl -- $* $@

$(LOGIC_BUILD)/%.spice: $(LOGIC_BUILD)/%.v scripts/netlist.tcl | logic-check-pdk
	tclsh scripts/netlist.tcl -cells $(LOGIC_SPICE) -ports "$(LOGIC_PORTS_$*)" $< $@

# The kit models raise a 'sorry' per specify path, so the log is shown only on failure
CORE_RTL := rtl/ctrl_wake.sv rtl/ctrl_input.sv rtl/ctrl_core.sv

$(LOGIC_BUILD)/ctrl_core.vvp: $(CORE_RTL) | logic-check-pdk
	@mkdir -p $(@D)
	iverilog -g2012 -gno-specify -s ctrl_core -o $@ $(CORE_RTL) $(LOGIC_MODELS) \
	    2> $(LOGIC_BUILD)/ctrl_core.iverilog.log \
	    || { cat $(LOGIC_BUILD)/ctrl_core.iverilog.log >&2; rm -f $@; exit 1; }
