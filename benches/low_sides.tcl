#!/usr/bin/env tclsh
# ==============================================================================
# low_sides.tcl  types out the sixteen columns of the low-side bench
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_file.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: low_sides.tcl OUTPUT.inc"
    exit 2
}
set output [lindex $argv 0]

set columns {a b c d e f g h i j k l m n o p}
set spare [string repeat " VSSA" 15]

set lines {}
lappend lines "* low_sides.inc  sixteen columns of the low-side bench, typed out by"
lappend lines "* benches/low_sides.tcl; every cell holds 0, so row 15 conducts in each"
lappend lines ""

# Columns, each with its write driver off and its output load
foreach column $columns {
    lappend lines "x$column bl_$column blb_$column WLRW15$spare"
    lappend lines "+ WLW15$spare"
    lappend lines "+ ref refset rd_en wr_en eqs sae vbi vbp vpc cs_$column csb_$column q$column vdd 0 sense_column"
    lappend lines "xw$column 0 wr_en bl_$column blb_$column vbl vdd 0 write_driver"
    lappend lines "xcq$column q$column 0 cap_cmim w=4u l=4u"
}
lappend lines ""

# Cell states: every cell 0, the reference preset, each output latch at 1
foreach column $columns {
    for {set cell 0} {$cell < 16} {incr cell} {
        lappend lines ".ic v(x$column.xc$cell.dn)=0 v(x$column.xc$cell.dnb)=\{vcell\}"
    }
    lappend lines ".ic v(x$column.xref.dnb)=\{vcell\} v(x$column.xref.dn)=0"
    lappend lines ".ic v(x$column.xvsa.qi)=\{vdd\} v(x$column.xvsa.qib)=0"
}

write_deck low_sides.tcl $output $lines
