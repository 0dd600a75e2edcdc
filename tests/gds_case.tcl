#!/usr/bin/env tclsh
# ==============================================================================
# gds_case.tcl  writes a GDSII stream from a text layout case
# ==============================================================================

# A case holds one statement a line, in um, with layers as number/datatype:
#   cell NAME
#   box LAYER/DATATYPE X0 Y0 X1 Y1
#   polygon LAYER/DATATYPE X Y X Y ...
#   path LAYER/DATATYPE WIDTH TYPE X Y X Y ...
#   sref CELL X Y ?angle DEGREES? ?mirror? ?mag FACTOR?
#   aref CELL X Y COLUMNS ROWS COLUMN_PITCH ROW_PITCH ?angle DEGREES? ?mirror?
# Words after a # are a comment.

namespace eval gds_case {}

proc gds_case::record {type datatype {payload {}}} {
    return "[binary format Scc [expr {4 + [string length $payload]}] $type $datatype]$payload"
}

proc gds_case::real8 {value} {
    if {$value == 0} {
        return [binary format x8]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs(double($value))}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2**56))}]
    return "[binary format c [expr {$sign | $exponent}]][string range [binary format W $mantissa] 1 end]"
}

proc gds_case::text {type value} {
    if {[string length $value] % 2} {
        append value "\0"
    }
    record $type 6 $value
}

proc gds_case::nm {um} {
    if {![string is double -strict $um]} {
        error "'$um' is not a length in um"
    }
    expr {wide(round($um * 1000.0))}
}

proc gds_case::layer {word} {
    if {![regexp {^(\d+)/(\d+)$} $word -> layer datatype]} {
        error "'$word' is not LAYER/DATATYPE"
    }
    list $layer $datatype
}

proc gds_case::xy {values} {
    set numbers {}
    foreach value $values {
        lappend numbers [nm $value]
    }
    record 0x10 3 [binary format I* $numbers]
}

proc gds_case::transform {words} {
    set flags 0
    set out {}
    while {[llength $words]} {
        set words [lassign $words word]
        switch -- $word {
            mirror { set flags 0x8000 }
            angle {
                set words [lassign $words angle]
                append out [record 0x1C 5 [real8 $angle]]
            }
            mag {
                set words [lassign $words mag]
                append out [record 0x1B 5 [real8 $mag]]
            }
            default { error "unknown transform word '$word'" }
        }
    }
    return "[record 0x1A 1 [binary format S $flags]]$out"
}

# Text of a case to the bytes of a stream
proc gds_case::stream {text} {
    set date [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set out [record 0x00 2 [binary format S 600]]
    append out [record 0x01 2 $date] [text 0x02 CASES]
    append out [record 0x03 5 "[real8 0.001][real8 1e-9]"]
    set open 0
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        set words [lassign $line keyword]
        switch -- $keyword {
            cell {
                if {$open} {
                    append out [record 0x07 0]
                }
                append out [record 0x05 2 $date] [text 0x06 [lindex $words 0]]
                set open 1
            }
            box - polygon {
                lassign [layer [lindex $words 0]] number datatype
                set points [lrange $words 1 end]
                if {$keyword eq "box"} {
                    lassign $points x0 y0 x1 y1
                    set points [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1]
                }
                lappend points {*}[lrange $points 0 1]
                append out [record 0x08 0] [record 0x0D 2 [binary format S $number]] \
                    [record 0x0E 2 [binary format S $datatype]] [xy $points] [record 0x11 0]
            }
            path {
                lassign [layer [lindex $words 0]] number datatype
                append out [record 0x09 0] [record 0x0D 2 [binary format S $number]] \
                    [record 0x0E 2 [binary format S $datatype]] \
                    [record 0x0F 3 [binary format I [nm [lindex $words 1]]]] \
                    [record 0x21 2 [binary format S [lindex $words 2]]] \
                    [xy [lrange $words 3 end]] [record 0x11 0]
            }
            sref {
                lassign $words name x y
                append out [record 0x0A 0] [text 0x12 $name] \
                    [transform [lrange $words 3 end]] [xy [list $x $y]] [record 0x11 0]
            }
            aref {
                lassign $words name x y columns rows column_pitch row_pitch
                set corner [list $x $y \
                    [expr {$x + $columns * $column_pitch}] $y $x [expr {$y + $rows * $row_pitch}]]
                append out [record 0x0B 0] [text 0x12 $name] \
                    [transform [lrange $words 7 end]] \
                    [record 0x13 2 [binary format SS $columns $rows]] [xy $corner] [record 0x11 0]
            }
            default { error "unknown statement '$keyword'" }
        }
    }
    if {$open} {
        append out [record 0x07 0]
    }
    append out [record 0x04 0]
    return $out
}

proc gds_case::write {case_path gds_path} {
    set channel [open $case_path r]
    set text [read $channel]
    close $channel
    set channel [open $gds_path wb]
    puts -nonewline $channel [stream $text]
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tests/gds_case.tcl CASE.txt OUT.gds"
        exit 1
    }
    if {[catch {gds_case::write {*}$argv} message]} {
        puts stderr "gds_case: $message"
        exit 1
    }
}
