# ==============================================================================
# layout.test  tcltest cases for the bad input of the layout scripts
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root layout sense_column.tcl]
set plot   [file join $root layout plot.py]
set work   [makeDirectory layout_work]
set rc     [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# Runs the layout script in Magic on a folder of netlists: {exit-status output}
proc draw {netlists} {
    global script work rc
    set gds [file join $work sense_column.gds]
    file delete $gds
    set status [catch {
        exec env NETLIST_DIR=$netlists LAYOUT_GDS=$gds magic -dnull -noconsole -rcfile $rc $script \
            < /dev/null 2>@1
    } output]
    return [list $status [lsearch -inline [split $output \n] sense_column:*] [file exists $gds]]
}

proc plot {args} {
    global python plot
    set status [catch {exec $python $plot {*}$args 2>@1} output]
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

# ------------------------------------------------------------------------------
# Layout script
# ------------------------------------------------------------------------------

test draw-1 {a missing netlist folder fails and writes no layout} -body {
    draw [file join $work none]
} -match glob -result {1 {sense_column: cannot read *none/cell4t.spice} 0}

test draw-2 {a netlist with no devices fails} -body {
    set folder [makeDirectory garbled $work]
    foreach block {cell4t csa vsa} {
        makeFile "** garbled\nXMP1 DN DNB\n" $block.spice $folder
    }
    draw $folder
} -match glob -result {1 {sense_column: no devices in *cell4t.spice} 0}

test draw-3 {a netlist that lacks a placed device fails} -body {
    set folder [makeDirectory partial $work]
    foreach block {cell4t csa vsa} {
        set handle [open [file join $root build netlist $block.spice]]
        set text [read $handle]
        close $handle
        if {$block eq "vsa"} { regsub -line {^XMT .*$} $text {} text }
        makeFile $text $block.spice $folder
    }
    draw $folder
} -match glob -result {1 {sense_column: no device vsa:MT in the netlists} 0}

# ------------------------------------------------------------------------------
# Picture script
# ------------------------------------------------------------------------------

test plot-1 {a missing layout fails} -body {
    plot [file join $work none.gds] [file join $work none.png]
} -match glob -result {1 {plot.py: no layout *none.gds}}

test plot-2 {a garbled layout fails} -body {
    plot [makeFile "not a layout" garbled.gds $work] [file join $work garbled.png]
} -match glob -result {1 {plot.py: cannot read *garbled.gds*}}

test plot-3 {a missing argument fails} -body {
    plot [file join $work none.gds]
} -result {1 {usage: plot.py GDS PNG}}

cleanupTests
