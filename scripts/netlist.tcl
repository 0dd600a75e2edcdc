#!/usr/bin/env tclsh
# ==============================================================================
# netlist.tcl  types a gate-level netlist out as SPICE
# ==============================================================================

namespace eval netlist {
    variable supplies {VDD VSS}
}

proc netlist::fail {message} {
    return -code error -errorcode {NETLIST} $message
}

# ==============================================================================
# Cell library
# ==============================================================================

# Pin order of every .subckt in a SPICE library, keyed by lower-case name.
proc netlist::read_cells {path} {
    if {![file readable $path]} {
        fail "cell library $path is missing or unreadable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Join continuation lines
    regsub -all {\n[ \t]*\+} $text { } text

    set cells [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set pins {}
            foreach word $rest {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend pins $word
            }
            dict set cells [string tolower $name] [list $name $pins]
        }
    }
    if {[dict size $cells] == 0} {
        fail "cell library $path holds no .subckt"
    }
    return $cells
}

# ==============================================================================
# Tokenizer
# ==============================================================================

# Tokens of a Verilog netlist as {kind text line}.
proc netlist::tokenize {text} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]

    while {$position < $length} {
        set rest [string range $text $position end]

        if {[regexp {^[ \t\r\f]+} $rest match]} {
        } elseif {[regexp {^\n} $rest match]} {
            incr line
        } elseif {[regexp {^//[^\n]*} $rest match]} {
        } elseif {[regexp {^/\*.*?\*/} $rest match] || [regexp {^\(\*.*?\*\)} $rest match]} {
            incr line [regexp -all {\n} $match]
        } elseif {[regexp {^\\[^ \t\r\n\f]+} $rest match]} {
            lappend tokens [list name [string range $match 1 end] $line]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest match]} {
            lappend tokens [list name $match $line]
        } elseif {[regexp {^[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+} $rest match]} {
            lappend tokens [list constant $match $line]
        } elseif {[regexp {^[0-9]+} $rest match]} {
            lappend tokens [list number $match $line]
        } elseif {[regexp {^[()\[\],;.:=\{\}]} $rest match]} {
            lappend tokens [list symbol $match $line]
        } else {
            fail "line $line: cannot read '[string range $rest 0 20]'"
        }
        incr position [string length $match]
    }
    return $tokens
}

# ==============================================================================
# Parser
# ==============================================================================

proc netlist::peek {} {
    variable tokens
    variable cursor
    if {$cursor >= [llength $tokens]} {
        return {end {} end}
    }
    return [lindex $tokens $cursor]
}

proc netlist::take {{expected {}}} {
    variable tokens
    variable cursor
    set token [peek]
    lassign $token kind text line
    if {$kind eq "end"} {
        fail "unexpected end of file[expr {$expected eq {} ? {} : ", expected '$expected'"}]"
    }
    if {$expected ne {} && $text ne $expected} {
        fail "line $line: expected '$expected', found '$text'"
    }
    incr cursor
    return $token
}

proc netlist::take_name {what} {
    lassign [take] kind text line
    if {$kind ne "name"} {
        fail "line $line: expected $what, found '$text'"
    }
    return $text
}

proc netlist::take_number {} {
    lassign [take] kind text line
    if {$kind ne "number"} {
        fail "line $line: expected a number, found '$text'"
    }
    return $text
}

# Optional [msb:lsb] range, as a list of bit indices from msb to lsb.
proc netlist::take_range {} {
    if {[lindex [peek] 1] ne "\["} {
        return {}
    }
    take "\["
    set msb [take_number]
    take :
    set lsb [take_number]
    take "\]"
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set bits {}
    for {set i $msb} {$i != $lsb + $step} {incr i $step} {
        lappend bits $i
    }
    return $bits
}

# A net reference: a scalar, or one bit of a bus.
proc netlist::take_net {} {
    variable wires
    lassign [peek] kind text line
    if {$kind eq "constant"} {
        fail "line $line: constant $text in the netlist, map it to a tie cell"
    }
    if {$text eq "\{"} {
        fail "line $line: concatenation in the netlist is not supported"
    }
    set name [take_name "a net"]
    if {![dict exists $wires $name]} {
        fail "line $line: net '$name' is not declared"
    }
    set bits [dict get $wires $name]
    if {[lindex [peek] 1] eq "\["} {
        take "\["
        set index [take_number]
        if {[lindex [peek] 1] eq ":"} {
            fail "line $line: part select of '$name' is not supported"
        }
        take "\]"
        if {$index ni $bits} {
            fail "line $line: bit $index is outside '$name'"
        }
        return [list $name $index]
    }
    if {[llength $bits] > 0} {
        fail "line $line: bus '$name' used without a bit select"
    }
    return [list $name {}]
}

proc netlist::parse_declaration {kind} {
    variable wires
    variable directions
    set bits [take_range]
    while 1 {
        set name [take_name "a $kind name"]
        if {$kind eq "wire"} {
            if {[dict exists $wires $name] && [dict get $wires $name] ne $bits} {
                fail "wire '$name' is declared with two widths"
            }
        } else {
            dict set directions $name $kind
        }
        dict set wires $name $bits
        lassign [take] _ text line
        if {$text eq ";"} {
            break
        }
        if {$text ne ","} {
            fail "line $line: expected ',' or ';', found '$text'"
        }
    }
}

proc netlist::parse_instance {cell line} {
    variable instances
    set name [take_name "an instance name"]
    take (
    set connections [dict create]
    if {[lindex [peek] 1] ne ")"} {
        while 1 {
            lassign [take] _ text pin_line
            if {$text ne "."} {
                fail "line $pin_line: only named pin connections are supported"
            }
            set pin [take_name "a pin name"]
            take (
            if {[lindex [peek] 1] eq ")"} {
                set net {}
            } else {
                set net [take_net]
            }
            take )
            if {[dict exists $connections $pin]} {
                fail "line $pin_line: pin $pin of '$name' is connected twice"
            }
            dict set connections $pin $net
            lassign [take] _ text separator_line
            if {$text eq ")"} {
                break
            }
            if {$text ne ","} {
                fail "line $separator_line: expected ',' or ')', found '$text'"
            }
        }
    } else {
        take )
    }
    take ";"
    lappend instances [list $cell $name $connections $line]
}

proc netlist::parse_assign {} {
    variable aliases
    lassign [peek] _ _ line
    set left [take_net]
    take =
    set right [take_net]
    take ";"
    lappend aliases [list $left $right $line]
}

# Parse exactly one module.
proc netlist::parse {text} {
    variable tokens [tokenize $text]
    variable cursor 0
    variable wires [dict create]
    variable directions [dict create]
    variable instances {}
    variable aliases {}
    variable header {}
    variable module {}

    lassign [take] kind text line
    if {$text ne "module"} {
        fail "line $line: expected 'module', found '$text'"
    }
    set module [take_name "a module name"]
    take (
    if {[lindex [peek] 1] ne ")"} {
        while 1 {
            lappend header [take_name "a port name"]
            lassign [take] _ text line
            if {$text eq ")"} {
                break
            }
            if {$text ne ","} {
                fail "line $line: expected ',' or ')', found '$text'"
            }
        }
    } else {
        take )
    }
    take ";"

    while 1 {
        lassign [peek] kind text line
        if {$kind eq "end"} {
            fail "unexpected end of file, 'endmodule' is missing"
        }
        if {$kind ne "name"} {
            fail "line $line: cannot parse a statement starting with '$text'"
        }
        take
        switch -- $text {
            endmodule {
                break
            }
            input - output - inout - wire {
                parse_declaration $text
            }
            assign {
                parse_assign
            }
            module - reg - always - initial - function - task - parameter -
            localparam - supply0 - supply1 - tri - generate - specify {
                fail "line $line: '$text' has no place in a gate-level netlist"
            }
            default {
                parse_instance $text $line
            }
        }
    }
    if {[lindex [peek] 0] ne "end"} {
        lassign [peek] _ text line
        fail "line $line: '$text' after endmodule, one module per file is supported"
    }

    foreach port $header {
        if {![dict exists $directions $port]} {
            fail "port '$port' has no direction"
        }
    }
    dict for {name direction} $directions {
        if {$name ni $header} {
            fail "$direction '$name' is not in the port list"
        }
    }
}

# ==============================================================================
# Nets
# ==============================================================================

# Name of one bit in SPICE: bus bits as NAME_i, other characters mapped to _.
proc netlist::spice_name {name index} {
    if {$index ne {}} {
        append name _ $index
    }
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

proc netlist::find {bit} {
    variable parent
    while {[dict get $parent $bit] ne $bit} {
        set bit [dict get $parent $bit]
    }
    return $bit
}

# Resolve assigns, then give every net exactly one SPICE node name.
proc netlist::build_nodes {} {
    variable wires
    variable directions
    variable aliases
    variable supplies
    variable parent [dict create]
    variable nodes [dict create]

    dict for {name bits} $wires {
        if {$bits eq {}} {
            dict set parent [list $name {}] [list $name {}]
        }
        foreach index $bits {
            dict set parent [list $name $index] [list $name $index]
        }
    }

    # Assigned nets are joined, keeping a port name where there is one
    foreach alias $aliases {
        lassign $alias left right line
        set a [find $left]
        set b [find $right]
        if {$a eq $b} {
            continue
        }
        set a_port [dict exists $directions [lindex $a 0]]
        set b_port [dict exists $directions [lindex $b 0]]
        if {$a_port && $b_port} {
            fail "line $line: assign shorts ports [spice_name {*}$a] and [spice_name {*}$b], put a buffer between them"
        }
        if {$a_port} {
            dict set parent $b $a
        } else {
            dict set parent $a $b
        }
    }

    # SPICE node names ignore case, so rd_en and RD_EN would be one node
    set owners [dict create]
    set supply_keys [string tolower $supplies]
    dict for {bit _} $parent {
        set root [find $bit]
        set node [spice_name {*}$root]
        set key [string tolower $node]
        if {[dict exists $owners $key] && [dict get $owners $key] ne $root} {
            fail "nets '[join [dict get $owners $key]]' and '[join $root]' both map to node $node"
        }
        if {$key in $supply_keys} {
            fail "net '[join $root]' would be named like the supply $node"
        }
        dict set owners $key $root
        dict set nodes $bit $node
    }
}

proc netlist::node_of {bit} {
    variable nodes
    return [dict get $nodes $bit]
}

# ==============================================================================
# Writer
# ==============================================================================

proc netlist::wrap {words} {
    set lines {}
    set line {}
    foreach word $words {
        if {$line ne {} && [string length "$line $word"] > 78} {
            lappend lines $line
            set line "+ $word"
        } elseif {$line eq {}} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc netlist::ports_in_order {order} {
    variable header
    variable wires
    variable supplies

    if {$order eq {}} {
        set order $header
    }
    foreach port $order {
        if {$port ni $header} {
            fail "port '$port' of the requested order is not a port of the module"
        }
    }
    foreach port $header {
        if {$port ni $order} {
            fail "module port '$port' is missing from the requested order"
        }
        if {$port in $supplies} {
            fail "module port '$port' clashes with a supply name"
        }
    }
    if {[llength [lsort -unique $order]] != [llength $order]} {
        fail "the requested port order names a port twice"
    }

    set pins $supplies
    foreach port $order {
        set bits [dict get $wires $port]
        if {$bits eq {}} {
            lappend pins [node_of [list $port {}]]
        }
        foreach index $bits {
            lappend pins [node_of [list $port $index]]
        }
    }
    if {[llength [lsort -unique [string tolower $pins]]] != [llength $pins]} {
        fail "two ports share one node"
    }
    return $pins
}

proc netlist::write {cells order source output generator} {
    variable module
    variable instances
    variable supplies

    set ports [ports_in_order $order]
    set body {}
    set names [dict create]
    set used [dict create]
    set count 0

    foreach instance $instances {
        lassign $instance cell name connections line
        set key [string tolower $cell]
        if {![dict exists $cells $key]} {
            fail "line $line: unknown cell '$cell' (instance '$name') is not in the cell library"
        }
        lassign [dict get $cells $key] cell_name pins
        dict for {pin _} $connections {
            if {$pin ni $pins} {
                fail "line $line: cell $cell_name has no pin '$pin'"
            }
        }

        set element X[spice_name $name {}]
        if {[dict exists $names [string tolower $element]]} {
            fail "line $line: instance '$name' maps to $element twice"
        }
        dict set names [string tolower $element] 1

        # An explicitly empty pin, such as .Q_N(), is left open on a node of its own
        set words [list $element]
        foreach pin $pins {
            if {[dict exists $connections $pin] && [dict get $connections $pin] ne {}} {
                lappend words [node_of [dict get $connections $pin]]
            } elseif {[dict exists $connections $pin]} {
                lappend words [spice_name ${element}_$pin {}]
            } elseif {$pin in $supplies} {
                lappend words $pin
            } else {
                fail "line $line: pin $pin of '$name' ($cell_name) is not connected"
            }
        }
        lappend words $cell_name
        lappend body [wrap $words]
        dict incr used $cell_name
        incr count
    }

    set rule [string repeat = 78]
    set text {}
    lappend text "* $rule"
    lappend text "* [file tail $output]  generated kit-cell netlist of $module"
    lappend text "* $rule"
    lappend text "* Generated by $generator from [file tail $source]. Do not edit."
    lappend text ""
    dict for {cell number} [lsort -stride 2 -index 0 $used] {
        lappend text [format "* %-28s %5d" $cell $number]
    }
    lappend text [format "* %-28s %5d" total $count]
    lappend text ""
    lappend text [wrap [list .subckt $module {*}$ports]]
    lappend text {*}$body
    lappend text ".ends $module"
    return "[join $text \n]\n"
}

# ==============================================================================
# Command line
# ==============================================================================

proc netlist::main {argv} {
    set usage "usage: tclsh netlist.tcl -cells CELLS.spice ?-ports {NAME ...}? INPUT.v OUTPUT.spice"
    set library {}
    set order {}
    set files {}
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        switch -- $word {
            -cells {
                if {[llength $argv] == 0} { fail $usage }
                set argv [lassign $argv library]
            }
            -ports {
                if {[llength $argv] == 0} { fail $usage }
                set argv [lassign $argv order]
            }
            default {
                if {[string match -* $word]} {
                    fail "unknown option '$word'\n$usage"
                }
                lappend files $word
            }
        }
    }
    if {$library eq {} || [llength $files] != 2} {
        fail $usage
    }
    lassign $files input output

    set cells [read_cells $library]
    if {![file readable $input]} {
        fail "netlist $input is missing or unreadable"
    }
    set handle [open $input r]
    set text [read $handle]
    close $handle

    if {[catch {parse $text} message]} {
        fail "$input: $message"
    }
    if {[catch {build_nodes} message]} {
        fail "$input: $message"
    }
    if {[catch {write $cells $order $input $output scripts/netlist.tcl} spice]} {
        fail "$input: $spice"
    }

    # Write through a temporary file, so a failed run leaves no output
    set partial $output.partial
    set handle [open $partial w]
    puts -nonewline $handle $spice
    close $handle
    file rename -force $partial $output
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {netlist::main $argv} message]} {
        puts stderr "netlist.tcl: $message"
        exit 1
    }
}
