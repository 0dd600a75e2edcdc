# ==============================================================================
# stability_lib.tcl  flip detection and margins from waveform tables
# ==============================================================================

namespace eval stability {
    namespace export read_table column crossing value_at flip_level margin \
        write_time worst parse_measures check_log
}

# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------

# Reads a wrdata file written with wr_singlescale and wr_vecnames: one header
# line of names, then rows of numbers, time first.
proc stability::read_table {path} {
    if {![file isfile $path]} {
        error "waveform table $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform table $path has fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "waveform table $path has no header starting with time"
    }
    foreach name $names {
        dict set table $name {}
    }

    set number 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "waveform table $path line $number has [llength $values] values, expected [llength $names]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "waveform table $path line $number holds '$value' in $name"
            }
            dict lappend table $name $value
        }
        set time [lindex $values 0]
        if {$time < $last} {
            error "waveform table $path line $number goes back in time"
        }
        set last $time
    }
    return $table
}

proc stability::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform table has no column $name"
    }
    return [dict get $table $name]
}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# First time after start at which values pass threshold in the given
# direction (rise or fall), linearly interpolated. A crossing the other way
# never counts, and a trace that begins past the threshold must first come
# back before a crossing is accepted.
proc stability::crossing {times values threshold direction {start -Inf}} {
    if {$direction ni {rise fall}} {
        error "crossing direction must be rise or fall, not '$direction'"
    }
    if {[llength $times] != [llength $values]} {
        error "crossing needs as many times as values"
    }
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set armed 0
    set previous {}
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        set offset [expr {$sign * ($value - $threshold)}]
        if {$offset < 0} {
            set armed 1
        } elseif {$armed && $previous ne ""} {
            lassign $previous time0 offset0
            return [expr {$time0 + ($time - $time0) * (-$offset0) / ($offset - $offset0)}]
        }
        set previous [list $time $offset]
    }
    error "no [expr {$direction eq "rise" ? "rising" : "falling"}] crossing of $threshold after $start"
}

proc stability::value_at {times values time} {
    if {[llength $times] != [llength $values] || [llength $times] == 0} {
        error "value_at needs equal, non-empty lists"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the table"
    }
    set index 0
    foreach t1 [lrange $times 1 end] {
        incr index
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$index - 1}]]
            set v0 [lindex $values [expr {$index - 1}]]
            set v1 [lindex $values $index]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values 0]
}

# Wordline voltage at the instant the falling node of a cell crosses threshold.
proc stability::flip_level {table wordline node threshold {start -Inf}} {
    set times [column $table time]
    set instant [crossing $times [column $table $node] $threshold fall $start]
    return [value_at $times [column $table $wordline] $instant]
}

# Time from the wordline edge (half of V_WL, rising) to the written node
# rising through threshold.
proc stability::write_time {table wordline node vwl threshold {start -Inf}} {
    set times [column $table time]
    set edge [crossing $times [column $table $wordline] [expr {$vwl / 2.0}] rise $start]
    set flip [crossing $times [column $table $node] $threshold rise $edge]
    return [expr {$flip - $edge}]
}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

# Margin in mV from the flip level and V_WL in volts. A read flip must lie
# above V_WL and a write flip below it.
proc stability::margin {kind flip vwl} {
    switch -- $kind {
        read    { return [expr {($flip - $vwl) * 1e3}] }
        write   { return [expr {($vwl - $flip) * 1e3}] }
        default { error "margin kind must be read or write, not '$kind'" }
    }
}

# Returns the name and value of the smallest entry of a name-value dict.
proc stability::worst {margins} {
    if {[dict size $margins] == 0} {
        error "no margins to compare"
    }
    set worst {}
    dict for {name value} $margins {
        if {![string is double -strict $value]} {
            error "margin $name is '$value', not a number"
        }
        if {$worst eq "" || $value < [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

# Rejects a log that shows any simulator failure. ngspice often exits 0
# after an error, so the text is the only reliable record. A singular-matrix
# warning on the way to an operating point is not one: gmin stepping then
# either completes or ends in a failed transient op, which is caught.
proc stability::check_log {text} {
    set patterns {
        {^\s*Error[: ]}
        {^\s*ERROR}
        {[Tt]imestep too small}
        {simulation\(s\) aborted}
        {no such vector}
        {[Cc]ould not find}
        {[Uu]nable to open}
        {[Uu]nknown (model|subckt|device)}
        {[Tt]ransient op failed}
        {without convergence}
        {[Ii]teration limit}
        {^\s*meas(ure)?\s.*\mfailed}
        {is not available or has zero length}
        {^\s*Warning: .*\mnot found}
    }
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp -- $pattern $line]} {
                error "ngspice reported: [string trim $line]"
            }
        }
    }
    return
}

# Reads "name = number" lines for every requested name. A missing, repeated
# or non-numeric value is an error, so a measure that failed and kept an old
# value is never taken.
proc stability::parse_measures {text names} {
    set result {}
    foreach name $names {
        set found [regexp -all -inline -line -nocase \
            "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $text]
        if {[llength $found] == 0} {
            error "measure $name is missing from the log"
        }
        if {[llength $found] > 2} {
            error "measure $name is printed more than once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "measure $name is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}
