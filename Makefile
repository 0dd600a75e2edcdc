# ==============================================================================
# Makefile  builds the netlists, logic and tests of moclatch
# ==============================================================================

SHELL   := bash
XSCHEM  ?= xschem
TCLSH   ?= tclsh
BUILD   := build
LEAVES  := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(LEAVES:%=$(BUILD)/netlist/%.spice)

BENCH_INC := $(BUILD)/bench/macro_pattern.inc

.PHONY: all netlists logic benches test clean
.NOTPARALLEL:
all: netlists logic benches

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
# xschem writes its top cell with .subckt commented out; the sign-off tool and
# the benches read it back as a subcircuit. Its exit code is 10 on some clean
# schematics, so the netlist itself is checked instead.
netlists: $(NETLIST)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	cd xschem && $(XSCHEM) --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $(notdir $<) > $(abspath $(@D))/$*.log 2>&1 < /dev/null || true
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@ has no subcircuit $*" >&2; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING\|FLOATING' $@ >&2 || { echo "$@ has a missing symbol or a floating pin" >&2; rm -f $@; exit 1; }

# Generators carry a copy of the ota in their netlists
$(BUILD)/netlist/vwl_gen.spice $(BUILD)/netlist/vbl_gen.spice: xschem/ota.sch xschem/ota.sym

# Loop benches open each loop at its amplifier input: the input is renamed,
# and the net that fed it becomes a port of an *_open copy of the block.
netlists: $(BUILD)/netlist/sense_bias_open.spice $(BUILD)/netlist/vwl_gen_open.spice \
          $(BUILD)/netlist/vbl_gen_open.spice $(BUILD)/netlist/sense_bias_vbp_open.spice

$(BUILD)/netlist/sense_bias_open.spice: $(BUILD)/netlist/sense_bias.spice
	sed -e 's/^\*\*\.subckt sense_bias \(.*\)$$/.subckt sense_bias_open \1 SRD VRDFB/' \
	    -e '/^XMN1 /s/ SRD / VRDFB /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	@test $$(grep -c 'VRDFB' $@) -eq 2 || { echo "$@: amplifier input not found" >&2; rm -f $@; exit 1; }

# The VBP loop is the diode connection of MP5D: its gate becomes a port.
$(BUILD)/netlist/sense_bias_vbp_open.spice: $(BUILD)/netlist/sense_bias.spice
	sed -e 's/^\*\*\.subckt sense_bias \(.*\)$$/.subckt sense_bias_vbp_open \1 VBPG/' \
	    -e '/^XMP5D /s/^XMP5D VBP VBP /XMP5D VBP VBPG /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	@test $$(grep -c 'VBPG' $@) -eq 2 || { echo "$@: diode gate not found" >&2; rm -f $@; exit 1; }

$(BUILD)/netlist/vwl_gen_open.spice: $(BUILD)/netlist/vwl_gen.spice
	sed -e 's/^\*\*\.subckt vwl_gen \(.*\)$$/.subckt vwl_gen_open \1 FB/' \
	    -e '/^XBUF /s/^XBUF MID VWL VWL /XBUF MID FB VWL /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	@test $$(grep -c ' FB' $@) -eq 2 || { echo "$@: amplifier input not found" >&2; rm -f $@; exit 1; }

$(BUILD)/netlist/vbl_gen_open.spice: $(BUILD)/netlist/vbl_gen.spice
	sed -e 's/^\*\*\.subckt vbl_gen \(.*\)$$/.subckt vbl_gen_open \1 FB FBO/' \
	    -e '/^XBUF /s/^XBUF REF FB VBL /XBUF REF FBO VBL /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	@test $$(grep -c ' FBO' $@) -eq 2 || { echo "$@: amplifier input not found" >&2; rm -f $@; exit 1; }

-include rtl/logic.mk

# ------------------------------------------------------------------------------
# Bench stimulus
# ------------------------------------------------------------------------------

benches: $(BENCH_INC)

# CI writes and reads the critical row 15, which holds the one cell of the
# critical column that CI checks; macro-full types out all 16 rows for the
# record run, which takes several times as long.
MACRO_ROWS ?= 15

$(BUILD)/bench/macro_pattern.inc: benches/macro_pattern.tcl Makefile
	@mkdir -p $(@D)
	$(TCLSH) $< $@ $(MACRO_ROWS)

# Each block's share of the standby current, for the record. Its zero-volt
# sources make the run three times as slow as the standby bench, so it stays
# out of the sign-off configuration and CI.
.PHONY: standby-shares
standby-shares: all
	@mkdir -p $(BUILD)/shares
	{ cat signoff/moclatch.toml; printf '\n[[bench]]\nname = "standby_shares"\ndeck = "benches/standby_shares.sp"\n'; } > $(BUILD)/shares/moclatch.toml
	signoff sim $(BUILD)/shares/moclatch.toml standby_shares --corner ff

.PHONY: macro-full
macro-full:
	rm -f $(BENCH_INC)
	$(MAKE) MACRO_ROWS="" $(BENCH_INC)
	signoff sim signoff/moclatch.toml macro --corner tt
	rm -f $(BENCH_INC)


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test:
	$(TCLSH) tests/all.tcl

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

.PHONY: devices
devices:
	@mkdir -p $(BUILD)/devices
	$(TCLSH) scripts/devices.tcl $(BUILD)/devices > $(BUILD)/devices/table.txt
	cat $(BUILD)/devices/table.txt
