# ==============================================================================
# Makefile  builds the netlists, logic and tests of moclatch
# ==============================================================================

SHELL   := bash
XSCHEM  ?= xschem
TCLSH   ?= tclsh
MAGIC   ?= magic
BUILD   := build
LEAVES  := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(LEAVES:%=$(BUILD)/netlist/%.spice) $(BUILD)/netlist/sense_column.spice
LAYOUT  := $(BUILD)/layout/sense_column.gds

BENCH_INC := $(BUILD)/bench/macro_pattern.inc $(BUILD)/bench/column_pattern.inc \
             $(BUILD)/bench/low_sides.inc $(BUILD)/bench/retention.inc

.PHONY: all netlists logic benches layout test clean
.NOTPARALLEL:
all: netlists logic benches layout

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

# The sense column is hand-written SPICE, read by sign-off from the same folder
$(BUILD)/netlist/sense_column.spice: spice/sense_column.spice
	@mkdir -p $(@D)
	cp $< $@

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
# Layout
# ------------------------------------------------------------------------------
# The script reads the sizes and nets of its devices from the leaf netlists.

layout: $(LAYOUT)

$(BUILD)/layout/sense_column.gds: layout/sense_column.tcl $(BUILD)/netlist/cell4t.spice \
                                  $(BUILD)/netlist/csa.spice $(BUILD)/netlist/vsa.spice
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && NETLIST_DIR=$(abspath $(BUILD)/netlist) LAYOUT_GDS=$(abspath $@) \
	    $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    $(abspath $<) > sense_column.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@ (see $(@D)/sense_column.log)" >&2; exit 1; }

# The committed picture of the layout
PYTHON_EXE ?= python3
.PHONY: layout-plot
layout-plot: $(LAYOUT)
	$(PYTHON_EXE) layout/plot.py $< doc/sense_column.png

# ------------------------------------------------------------------------------
# Bench stimulus
# ------------------------------------------------------------------------------

benches: $(BENCH_INC)

# CI writes and reads the critical row 15, which holds the one cell of the
# critical column that CI checks; macro-full types out all 16 rows for the
# record run, which takes several times as long.
MACRO_ROWS ?= 15

$(BUILD)/bench/macro_pattern.inc: benches/macro_pattern.tcl benches/pattern_sources.tcl Makefile
	@mkdir -p $(@D)
	$(TCLSH) $< $@ $(MACRO_ROWS)

# All 16 words of the critical column in both passes
$(BUILD)/bench/column_pattern.inc: benches/column_pattern.tcl benches/pattern_sources.tcl
	@mkdir -p $(@D)
	$(TCLSH) $< $@

# Sixteen columns of zeros for the low sides of a full row
$(BUILD)/bench/low_sides.inc: benches/low_sides.tcl benches/deck_file.tcl
	@mkdir -p $(@D)
	$(TCLSH) $< $@

# Checkerboard in every cell of the retention bench
$(BUILD)/bench/retention.inc: benches/retention.tcl benches/deck_file.tcl
	@mkdir -p $(@D)
	$(TCLSH) $< $@

# All 16 words of the critical column, for the record at one corner
# (CORNER=ss). A run takes about 106 CPU-minutes, over the 30 of one CI run, so
# the bench stays out of the sign-off configuration until its points are cut.
CORNER ?= tt
.PHONY: column-pattern
column-pattern: all
	@mkdir -p $(BUILD)/pattern
	{ cat signoff/moclatch.toml; printf '%s\n' '' '[[bench]]' 'name = "column_pattern"' \
	  'deck = "benches/column_pattern.sp"' 'minutes = 150'; } > $(BUILD)/pattern/moclatch.toml
	signoff sim $(BUILD)/pattern/moclatch.toml column_pattern --corner $(CORNER) -j 1

# Each block's share of the standby current, for the record. Its zero-volt
# sources make the run three times as slow as the standby bench, so it stays
# out of the sign-off configuration and CI.
.PHONY: standby-shares
standby-shares: all
	@mkdir -p $(BUILD)/shares
	{ cat signoff/moclatch.toml; printf '\n[[bench]]\nname = "standby_shares"\ndeck = "benches/standby_shares.sp"\n'; } > $(BUILD)/shares/moclatch.toml
	signoff sim $(BUILD)/shares/moclatch.toml standby_shares --corner ff

# A wake from a long standby with both start flops of pulse_timer forced to
# 1, at tt: every cell in transistors and every Q must come through the wake
# cycle unchanged. About one third of the macro bench, so a record run.
.PHONY: macro-wake
macro-wake: all $(BUILD)/bench/macro_wake.inc
	@mkdir -p $(BUILD)/wake
	{ cat signoff/moclatch.toml; printf '%s\n' '' '[[bench]]' 'name = "macro_wake"' 'deck = "benches/macro_wake.sp"' \
	  '' '[[spec]]' 'name = "wake_flips"' 'about = "cells changed by the wake cycle"' 'figure = "macro_wake.cell_flips"' \
	  'max = 0' 'corners = ["tt"]' 'reason = "record run outside CI"' \
	  '' '[[spec]]' 'name = "wake_q_changes"' 'about = "Q bits changed by the wake cycle"' 'figure = "macro_wake.q_changes"' \
	  'max = 0' 'corners = ["tt"]' 'reason = "record run outside CI"' \
	  '' '[[spec]]' 'name = "wake_clamped"' 'about = "highest clamped net in the wake cycle"' 'figure = "macro_wake.held_v"' \
	  'max = 0.1' 'unit = "V"' 'corners = ["tt"]' 'reason = "record run outside CI"'; } > $(BUILD)/wake/moclatch.toml
	signoff validate $(BUILD)/wake/moclatch.toml
	signoff sim $(BUILD)/wake/moclatch.toml macro_wake --corner tt --at vdd=1.2

# The same case on a copy whose clamps never close (a planted test bug)
.PHONY: macro-wake-fault
macro-wake-fault:
	rm -rf $(BUILD)/wake_fault
	@mkdir -p $(BUILD)/wake_fault
	rsync -a --exclude build --exclude .git ./ $(BUILD)/wake_fault/
	cd $(BUILD)/wake_fault && patch -p1 < tests/faults/isolation_open.patch
	$(MAKE) -C $(BUILD)/wake_fault macro-wake

$(BUILD)/bench/macro_wake.inc: benches/macro_pattern.tcl benches/pattern_sources.tcl Makefile
	@mkdir -p $(@D)
	$(TCLSH) $< -wake $@ 15

.PHONY: macro-full
macro-full:
	rm -f $(BENCH_INC)
	$(MAKE) MACRO_ROWS="" $(BENCH_INC)
	signoff sim signoff/moclatch.toml macro --corner tt
	rm -f $(BENCH_INC)


# Retention of every cell at each corner and at both ends of the supply and
# temperature ranges, for the record; CI runs fs at 105 C alone.
RETENTION_JOBS ?= 2

.PHONY: retention-crossings
retention-crossings: all
	signoff sim signoff/moclatch.toml retention --corner tt,ss,ff,sf,fs \
	    --at temp=-40,105 --at vdd=1.08,1.32 -j $(RETENTION_JOBS) --out $(BUILD)/retention

# Write and read pulses in consecutive cycles at each corner and at both ends
# of the supply and temperature ranges, for the record
.PHONY: timer-crossings
timer-crossings: all
	signoff sim signoff/moclatch.toml timer --corner tt,ss,ff,sf,fs \
	    --at temp=-40,105 --at vdd=1.08,1.32 -j $(RETENTION_JOBS) --out $(BUILD)/timer

# Each block's shortest bench at the crossings of the corner ranges, once, for
# the record in doc/crossings.rst. Nominal runs, no mismatch samples.
CROSS_CORNERS ?= ff_low sf_hot fs_cold ss_rc_fast ff_rc_slow
CROSS_BENCHES ?= por vwl_loop vbl_loop column read stability
CROSS_JOBS    ?= 2

.PHONY: crossings
crossings: all
	@mkdir -p $(BUILD)/crossings
	@status=0; for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    signoff sim records/crossings.toml $$bench --corner $$corner --samples 0 -j $(CROSS_JOBS) \
	        > $(BUILD)/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	    grep '^row \|error' $(BUILD)/crossings/$$bench.$$corner.log; \
	done; done; exit $$status

# ------------------------------------------------------------------------------
# Layout rules
# ------------------------------------------------------------------------------
# LU.b and the wide-metal spacing on a given stream, for example
# make layout-rules GDS=build/gds/sense_column.gds (TOP=cell if it has several)
.PHONY: layout-rules
layout-rules:
	@test -n "$(GDS)" || { echo "layout-rules: give the stream as GDS=file.gds" >&2; exit 1; }
	$(TCLSH) scripts/layout_rules.tcl $(if $(TOP),-top $(TOP)) $(GDS)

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
