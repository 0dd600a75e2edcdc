# ==============================================================================
# synth.tcl  Yosys synthesis of the logic to kit cells
# ==============================================================================

proc fail {message} {
    puts stderr "synth.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Arguments and inputs
# ------------------------------------------------------------------------------

if {[llength $argv] != 2} {
    fail "usage: yosys -c synth.tcl -- TOP OUTPUT.v"
}
lassign $argv top output

set tops {moclatch_ctrl ctrl_core ctrl_wake ctrl_input pulse_timer ctrl_buffers}
if {$top ni $tops} {
    fail "unknown top '$top', expected one of: $tops"
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}

set rtl     [file normalize [file join [file dirname [info script]] .. rtl]]
set cells   [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $cells lib sg13g2_stdcell_typ_1p20V_25C.lib]
set sources [lmap name {ctrl_wake ctrl_input ctrl_core pulse_timer ctrl_buffers moclatch_ctrl} {
    file join $rtl $name.sv
}]

foreach path [list $liberty {*}$sources] {
    if {![file readable $path]} {
        fail "missing input $path"
    }
}
if {![info exists ::env(TMPDIR)]} {
    set ::env(TMPDIR) /tmp
}

# ------------------------------------------------------------------------------
# Elaboration
# ------------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_slang --top $top {*}$sources
yosys hierarchy -check -top $top

# ------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------
# Delay cells, clock gates and scan flops are placed by hand only.

set reserved {sg13g2_dlygate* sg13g2_lgcp* sg13g2_slgcp* sg13g2_sdf* sg13g2_dl[hl]* sg13g2_sighold
              sg13g2_antenna* sg13g2_fill* sg13g2_decap* sg13g2_tie* sg13g2_ebufn* sg13g2_einvn*}
set dont_use [concat {*}[lmap cell $reserved {list -dont_use $cell}]]

yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys select -assert-none {t:$*}
yosys check -assert
yosys tee -o [file rootname $output].stat stat -liberty $liberty

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

yosys write_verilog -noattr -noexpr -nohex -nodec $output
