# ==============================================================================
# pattern_sources.tcl  cycles and pin sources of the pattern benches
# ==============================================================================
# Each cycle is a list {cen wen row data kind}, and times holds its clock edge.
# Every pin is a PWL source behind 100 Ohm. The inputs of a cycle are set
# half a period before the edge that samples them.

# Checkerboard word of a row, or its inverse
proc word {row invert} {
    set value 0
    for {set bit 0} {$bit < 16} {incr bit} {
        if {(($row + $bit) % 2 == 0) != $invert} { set value [expr {$value | (1 << $bit)}] }
    }
    return $value
}

# Clock edge of every cycle, one a period with no pause
proc edge_times {cycles first period} {
    set times {}
    for {set index 0} {$index < [llength $cycles]} {incr index} {
        lappend times [expr {$first + $index * $period}]
    }
    return $times
}

proc level {high} { return [expr {$high ? "{vdd}" : "0"}] }

proc pwl {name points} {
    set text "v$name ${name}_src 0 pwl("
    append text [join $points " "] ")\nr$name ${name}_src $name 100"
    return $text
}

proc pin_points {values times period edge ramp} {
    set first [lindex $values 0]
    set points [list 0 0 [format %.4g $ramp] [level $first]]
    set last $first
    foreach value $values time $times {
        if {$value != $last} {
            set at [expr {$time - $period / 2}]
            lappend points [format %.6g $at] [level $last] [format %.6g [expr {$at + $edge}]] [level $value]
            set last $value
        }
    }
    return $points
}

# Clock, CEN, WEN, A[3:0] and D[15:0], as lines of the deck
proc pin_sources {cycles times period edge ramp} {
    set clock [list 0 0]
    foreach time $times {
        lappend clock [format %.6g $time] 0 [format %.6g [expr {$time + $edge}]] "{vdd}"
        lappend clock [format %.6g [expr {$time + $period / 2}]] "{vdd}" [format %.6g [expr {$time + $period / 2 + $edge}]] 0
    }
    set timing [list $times $period $edge $ramp]
    set lines [list [pwl clk $clock]]
    lappend lines [pwl cen [pin_points [lmap cycle $cycles {lindex $cycle 0}] {*}$timing]]
    lappend lines [pwl wen [pin_points [lmap cycle $cycles {lindex $cycle 1}] {*}$timing]]
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lappend lines [pwl a$bit [pin_points [lmap cycle $cycles {expr {([lindex $cycle 2] >> $bit) & 1}}] {*}$timing]]
    }
    for {set bit 15} {$bit >= 0} {incr bit -1} {
        lappend lines [pwl d$bit [pin_points [lmap cycle $cycles {expr {([lindex $cycle 3] >> $bit) & 1}}] {*}$timing]]
    }
    return $lines
}
