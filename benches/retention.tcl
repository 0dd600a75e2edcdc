#!/usr/bin/env tclsh
# ==============================================================================
# retention.tcl  types out the cell states of the retention bench
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_file.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: retention.tcl OUTPUT.inc"
    exit 2
}
set output [lindex $argv 0]

set lines {}
lappend lines "* retention.inc  checkerboard in every cell of array_full, typed out by"
lappend lines "* benches/retention.tcl; a 1 holds DN high, and each reference cell its"
lappend lines "* preset, DNB high. The drawn column runs flat, so the nodes are as extracted."
lappend lines ""

for {set column 0} {$column < 16} {incr column} {
    set prefix "xarray.xcol$column.xsc"
    for {set row 0} {$row < 16} {incr row} {
        if {($row + $column) % 2} {
            lappend lines ".ic v($prefix.xc${row}_dn)=\{vhigh\} v($prefix.xc${row}_dnb)=0"
        } else {
            lappend lines ".ic v($prefix.xc${row}_dnb)=\{vhigh\} v($prefix.xc${row}_dn)=0"
        }
    }
    lappend lines ".ic v($prefix.xref_dnb)=\{vhigh\} v($prefix.xref_dn)=0"
}

write_deck retention.tcl $output $lines
