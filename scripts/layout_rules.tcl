#!/usr/bin/env tclsh
# ==============================================================================
# layout_rules.tcl  latch-up tie distance and wide-metal spacing on GDS
# ==============================================================================

namespace eval rules {
    variable usage "usage: tclsh scripts/layout_rules.tcl ?-top CELL? ?-lyp FILE? FILE.gds"

    # Layers by their names in the kit's KLayout layer properties; the GDS
    # numbers are read from there at run time.
    variable layer_names {
        Activ     Activ.drawing
        pSD       pSD.drawing
        nSDblock  nSD.block
        NWell     NWell.drawing
        PWblock   PWell.block
        Metal1    Metal1.drawing
        Metal2    Metal2.drawing
        Metal3    Metal3.drawing
        Metal4    Metal4.drawing
        Metal5    Metal5.drawing
        TopMetal2 TopMetal2.drawing
    }

    # Manufacturing grid as the kit's KLayout DRC deck has it, and the reach
    # of LU.b (SG13G2 Layout Rules, section 7.2), in nm
    variable grid       5
    variable tie_reach  20000

    # SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25, in nm. A line is
    # wide where it is wider than the width, and the space applies over a
    # parallel run longer than the run.
    variable wide_rules {
        M1.e    Metal1       300   1000   220
        M1.f    Metal1     10000  10000   600
        M2.e    Metal2       390   1000   240
        M2.f    Metal2     10000  10000   600
        M3.e    Metal3       390   1000   240
        M3.f    Metal3     10000  10000   600
        M4.e    Metal4       390   1000   240
        M4.f    Metal4     10000  10000   600
        M5.e    Metal5       390   1000   240
        M5.f    Metal5     10000  10000   600
        TM2.bR  TopMetal2   5000  50000  5000
    }

    # Search budget of the tie distance, in cells
    variable cell_budget 2000000
}

proc rules::fail {message} {
    return -code error -errorcode {RULES} $message
}

proc rules::getdef {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc rules::um {nm} {
    format %.3f [expr {$nm / 1000.0}]
}

# ==============================================================================
# Layer map
# ==============================================================================

# Returns a dict from "layer datatype" to the script's layer name.
proc rules::read_layer_map {path} {
    variable layer_names
    if {![file isfile $path] || ![file readable $path]} {
        fail "layer map $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set sources [dict create]
    foreach {-> block} [regexp -all -inline {<properties>(.*?)</properties>} $text] {
        if {[regexp {<name>\s*([^<]*?)\s*</name>} $block -> name]
                && [regexp {<source>\s*(\d+)/(\d+)} $block -> layer datatype]} {
            dict set sources $name [list $layer $datatype]
        }
    }

    set map [dict create]
    foreach {own kit} $layer_names {
        if {![dict exists $sources $kit]} {
            fail "layer map $path has no layer $kit"
        }
        set key [dict get $sources $kit]
        if {[dict exists $map $key]} {
            fail "layer map $path gives $kit the same number as [dict get $map $key]"
        }
        dict set map $key $own
    }
    return $map
}

# ==============================================================================
# GDSII stream
# ==============================================================================

# Excess-64 base-16 real of eight bytes
proc rules::gds_real {bytes} {
    binary scan $bytes cu@0Wu first whole
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa [expr {$whole & 0x00ffffffffffffff}]
    return [expr {$sign * $mantissa / double(2**56) * pow(16.0, $exponent)}]
}

# Reads every cell of the stream. Returns {nm_per_unit cells}, where cells maps
# a name to {elements references}.
proc rules::read_gds {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "GDS file $path is missing or unreadable"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]

    set position 0
    set records {}
    while {$position < $size} {
        if {$position + 4 > $size} {
            fail "$path is truncated inside a record header at byte $position"
        }
        binary scan $data @${position}Sucucu length type datatype
        if {$position == 0 && ($length != 6 || $type != 0)} {
            fail "$path does not start with a GDSII HEADER record, so it is not a GDSII stream"
        }
        if {$length < 4 || $length % 2} {
            fail "$path has a record of length $length at byte $position, so it is not a GDSII stream"
        }
        if {$position + $length > $size} {
            fail "$path is truncated: a record at byte $position runs past the end"
        }
        lappend records $type $datatype [string range $data $position+4 [expr {$position + $length - 1}]] $position
        incr position $length
        if {$type == 0x04} {
            break
        }
    }
    if {![llength $records]} {
        fail "$path is empty, so it is not a GDSII stream"
    }

    set cells [dict create]
    set nm_per_unit {}
    set cell {}
    set element {}
    set ended 0
    foreach {type datatype payload at} $records {
        switch -- $type {
            2 - 0 - 1 {}
            3 {
                if {[string length $payload] != 16} {
                    fail "$path has a garbled UNITS record at byte $at"
                }
                set metres [gds_real [string range $payload 8 15]]
                if {!($metres > 0)} {
                    fail "$path gives a database unit of $metres m"
                }
                set nm_per_unit [expr {$metres * 1e9}]
            }
            4 { set ended 1 }
            5 {
                if {$cell ne ""} {
                    fail "$path opens a cell inside cell $cell at byte $at"
                }
                set cell "\0"
            }
            6 {
                if {$cell ne "\0"} {
                    fail "$path has a cell name outside a cell header at byte $at"
                }
                set cell [string trimright $payload "\0"]
                if {$cell eq ""} {
                    fail "$path has a cell without a name at byte $at"
                }
                if {[dict exists $cells $cell]} {
                    fail "$path defines cell $cell twice"
                }
                dict set cells $cell {{} {}}
            }
            7 {
                if {$cell eq "" || $cell eq "\0" || $element ne ""} {
                    fail "$path has a misplaced ENDSTR record at byte $at"
                }
                set cell {}
            }
            8 - 9 - 10 - 11 - 12 - 45 - 21 {
                if {$cell eq "" || $cell eq "\0" || $element ne ""} {
                    fail "$path has an element outside a cell at byte $at"
                }
                set element [dict create kind $type at $at]
            }
            17 {
                if {$element eq ""} {
                    fail "$path has a misplaced ENDEL record at byte $at"
                }
                set kind [dict get $element kind]
                if {![dict exists $element xy]} {
                    fail "$path has an element without coordinates at byte [dict get $element at]"
                }
                if {$kind in {10 11}} {
                    if {![dict exists $element sname]} {
                        fail "$path has a reference without a cell name at byte [dict get $element at]"
                    }
                    dict update cells $cell entry {
                        lset entry 1 end+1 $element
                    }
                } elseif {$kind in {8 9 45}} {
                    if {![dict exists $element layer]} {
                        fail "$path has a shape without a layer at byte [dict get $element at]"
                    }
                    dict update cells $cell entry {
                        lset entry 0 end+1 $element
                    }
                }
                set element {}
            }
            13 { dict set element layer [payload_int2 $path $payload $at] }
            14 - 46 { dict set element datatype [payload_int2 $path $payload $at] }
            15 { dict set element width [payload_int4 $path $payload $at] }
            33 { dict set element pathtype [payload_int2 $path $payload $at] }
            48 { dict set element begin_extension [payload_int4 $path $payload $at] }
            49 { dict set element end_extension [payload_int4 $path $payload $at] }
            16 {
                if {[string length $payload] % 8 || $payload eq ""} {
                    fail "$path has a garbled XY record at byte $at"
                }
                binary scan $payload I* values
                dict set element xy $values
            }
            18 { dict set element sname [string trimright $payload "\0"] }
            19 {
                if {[string length $payload] != 4} {
                    fail "$path has a garbled COLROW record at byte $at"
                }
                binary scan $payload SS columns rows
                dict set element colrow [list $columns $rows]
            }
            26 {
                if {[string length $payload] != 2} {
                    fail "$path has a garbled STRANS record at byte $at"
                }
                binary scan $payload Su flags
                dict set element strans $flags
            }
            27 {
                if {[string length $payload] != 8} {
                    fail "$path has a garbled MAG record at byte $at"
                }
                dict set element mag [gds_real $payload]
            }
            28 {
                if {[string length $payload] != 8} {
                    fail "$path has a garbled ANGLE record at byte $at"
                }
                dict set element angle [gds_real $payload]
            }
            22 - 23 - 25 - 31 - 32 - 34 - 35 - 36 - 37 - 38 - 39 - 42 - 43 - 44 - 47 - 53 - 54 - 55 - 56 - 57 - 58 - 59 {}
            default {
                fail "$path has an unknown record type $type at byte $at, so it is garbled"
            }
        }
    }
    if {!$ended} {
        fail "$path is truncated: it has no ENDLIB record"
    }
    if {$cell ne "" || $element ne ""} {
        fail "$path ends inside a cell or an element"
    }
    if {$nm_per_unit eq ""} {
        fail "$path has no UNITS record"
    }
    return [list $nm_per_unit $cells]
}

proc rules::payload_int2 {path payload at} {
    if {[string length $payload] < 2} {
        fail "$path has a garbled record at byte $at"
    }
    binary scan $payload S value
    return $value
}

proc rules::payload_int4 {path payload at} {
    if {[string length $payload] < 4} {
        fail "$path has a garbled record at byte $at"
    }
    binary scan $payload I value
    return $value
}

# ==============================================================================
# Shapes to rectangles
# ==============================================================================

# Cuts a closed Manhattan outline into rectangles {x0 y0 x1 y1}, even-odd.
proc rules::outline_rectangles {points where} {
    set edges {}
    set xs {}
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
        if {$xa != $xb && $ya != $yb} {
            fail "$where is not Manhattan (edge from $xa,$ya to $xb,$yb in database units)"
        }
        if {$ya == $yb && $xa != $xb} {
            lappend edges [expr {min($xa, $xb)}] [expr {max($xa, $xb)}] $ya
        }
        lappend xs $xa
    }
    set xs [lsort -integer -unique $xs]
    set rectangles {}
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        set ys {}
        foreach {ea eb ey} $edges {
            if {$ea <= $x0 && $eb >= $x1} {
                lappend ys $ey
            }
        }
        set ys [lsort -integer $ys]
        foreach {y0 y1} $ys {
            if {$y1 > $y0} {
                lappend rectangles [list $x0 $y0 $x1 $y1]
            }
        }
    }
    return $rectangles
}

# Rectangles of a Manhattan path. Every segment is widened by half the width and
# extended by it at joints, so that square corners are filled.
proc rules::path_rectangles {element where} {
    set width [expr {abs([getdef $element width 0])}]
    set type [getdef $element pathtype 0]
    if {$width % 2} {
        fail "$where is a path of odd width $width, so its edges are off the database grid"
    }
    set half [expr {$width / 2}]
    switch -- $type {
        0 { set begin 0; set end 0 }
        2 { set begin $half; set end $half }
        4 {
            set begin [getdef $element begin_extension 0]
            set end [getdef $element end_extension 0]
        }
        default {
            fail "$where is a path of type $type (round ends), which is not measured"
        }
    }
    set points [dict get $element xy]
    set count [expr {[llength $points] / 2}]
    if {$count < 2 || $width == 0} {
        return {}
    }
    set rectangles {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            fail "$where is a path that is not Manhattan"
        }
        set before [expr {$i == 0 ? $begin : $half}]
        set after [expr {$i == $count - 2 ? $end : $half}]
        if {$ya == $yb} {
            set sign [expr {$xb >= $xa ? 1 : -1}]
            set xa [expr {$xa - $sign * $before}]
            set xb [expr {$xb + $sign * $after}]
            lappend rectangles [list [expr {min($xa, $xb)}] [expr {$ya - $half}] \
                [expr {max($xa, $xb)}] [expr {$ya + $half}]]
        } else {
            set sign [expr {$yb >= $ya ? 1 : -1}]
            set ya [expr {$ya - $sign * $before}]
            set yb [expr {$yb + $sign * $after}]
            lappend rectangles [list [expr {$xa - $half}] [expr {min($ya, $yb)}] \
                [expr {$xa + $half}] [expr {max($ya, $yb)}]]
        }
    }
    return $rectangles
}

# ==============================================================================
# Hierarchy
# ==============================================================================

proc rules::top_cell {cells requested} {
    if {[dict size $cells] == 0} {
        fail "the stream holds no cell, so it has no top cell"
    }
    if {$requested ne ""} {
        if {![dict exists $cells $requested]} {
            fail "the stream has no cell $requested"
        }
        return $requested
    }
    set referenced [dict create]
    dict for {name entry} $cells {
        foreach reference [lindex $entry 1] {
            dict set referenced [dict get $reference sname] 1
        }
    }
    set tops {}
    foreach name [dict keys $cells] {
        if {![dict exists $referenced $name]} {
            lappend tops $name
        }
    }
    if {[llength $tops] == 0} {
        fail "every cell is referenced by another, so there is no top cell"
    }
    if {[llength $tops] > 1} {
        fail "the stream has several top cells ([join $tops {, }]); name one with -top"
    }
    return [lindex $tops 0]
}

# Affine map {a b c d e f}: x' = a x + b y + e, y' = c x + d y + f
proc rules::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    list [expr {$a * $p + $b * $r}] [expr {$a * $q + $b * $s}] \
        [expr {$c * $p + $d * $r}] [expr {$c * $q + $d * $s}] \
        [expr {$a * $t + $b * $u + $e}] [expr {$c * $t + $d * $u + $f}]
}

# Placement of a reference at x, y: reflection about x first, then
# magnification and rotation.
proc rules::placement {reference x y where} {
    set flags [getdef $reference strans 0]
    if {$flags & 0x0006} {
        fail "$where uses an absolute magnification or angle, which is not supported"
    }
    set mag [getdef $reference mag 1.0]
    set angle [getdef $reference angle 0.0]
    set quarter [expr {$angle / 90.0}]
    if {abs($quarter - round($quarter)) < 1e-9} {
        set turn [expr {(int(round($quarter)) % 4 + 4) % 4}]
        set cosine [lindex {1 0 -1 0} $turn]
        set sine [lindex {0 1 0 -1} $turn]
    } else {
        set radians [expr {$angle * acos(-1) / 180.0}]
        set cosine [expr {cos($radians)}]
        set sine [expr {sin($radians)}]
    }
    set flip [expr {$flags & 0x8000 ? -1 : 1}]
    list [expr {$mag * $cosine}] [expr {-$mag * $sine * $flip}] \
        [expr {$mag * $sine}] [expr {$mag * $cosine * $flip}] $x $y
}

# Fills the flat rectangle lists, in nm, of every measured layer.
proc rules::flatten {cells top map nm_per_unit} {
    variable flat
    variable local
    variable layer_map $map
    set flat [dict create]
    foreach name [lsort -unique [dict values $map]] {
        dict set flat $name {}
    }
    set local [dict create]

    variable visiting [dict create]
    variable placed 0
    place_cell $cells $top [list $nm_per_unit 0 0 $nm_per_unit 0 0]
    return $flat
}

# Rectangles of the measured layers of a cell, in its own units
proc rules::cell_shapes {cells cell} {
    variable local
    variable layer_map
    if {[dict exists $local $cell]} {
        return [dict get $local $cell]
    }
    set shapes [dict create]
    foreach element [lindex [dict get $cells $cell] 0] {
        set key [list [dict get $element layer] [getdef $element datatype 0]]
        if {![dict exists $layer_map $key]} {
            continue
        }
        set name [dict get $layer_map $key]
        set where "a shape on $name in cell $cell"
        if {[dict get $element kind] == 9} {
            set rectangles [path_rectangles $element $where]
        } else {
            set points [dict get $element xy]
            if {[lrange $points 0 1] eq [lrange $points end-1 end]} {
                set points [lrange $points 0 end-2]
            }
            if {[llength $points] < 6} {
                fail "$where has fewer than three points"
            }
            set rectangles [outline_rectangles $points $where]
        }
        dict lappend shapes $name {*}$rectangles
    }
    dict set local $cell $shapes
    return $shapes
}

proc rules::place_cell {cells cell transform} {
    variable flat
    variable local
    variable visiting
    variable grid
    variable placed
    if {[dict exists $visiting $cell]} {
        fail "cell $cell references itself through [join [dict keys $visiting] { > }]"
    }
    dict set visiting $cell 1
    lassign $transform a b c d e f

    dict for {name rectangles} [cell_shapes $cells $cell] {
        if {[llength $rectangles] && abs($a) > 1e-9 && abs($b) > 1e-9} {
            fail "cell $cell holds $name and is placed at an angle that is not a multiple of 90 degrees"
        }
        foreach rectangle $rectangles {
            lassign $rectangle x0 y0 x1 y1
            set corners {}
            foreach {x y} [list $x0 $y0 $x1 $y1] {
                set u [expr {$a * $x + $b * $y + $e}]
                set v [expr {$c * $x + $d * $y + $f}]
                set ur [expr {round($u)}]
                set vr [expr {round($v)}]
                if {abs($u - $ur) > 1e-6 || abs($v - $vr) > 1e-6 || $ur % $grid || $vr % $grid} {
                    fail [format "a shape on %s in cell %s lies off the %d nm grid at %.4f, %.4f um" \
                        $name $cell $grid [expr {$u / 1000.0}] [expr {$v / 1000.0}]]
                }
                lappend corners $ur $vr
            }
            lassign $corners u0 v0 u1 v1
            dict lappend flat $name [list [expr {min($u0, $u1)}] [expr {min($v0, $v1)}] \
                [expr {max($u0, $u1)}] [expr {max($v0, $v1)}]]
            incr placed
        }
    }

    foreach reference [lindex [dict get $cells $cell] 1] {
        set child [dict get $reference sname]
        set where "a reference to $child in cell $cell"
        if {![dict exists $cells $child]} {
            fail "cell $cell references cell $child, which the stream does not define"
        }
        set xy [dict get $reference xy]
        if {[dict get $reference kind] == 10} {
            lassign $xy x y
            set inner [placement $reference $x $y $where]
            place_cell $cells $child [compose $transform $inner]
            continue
        }
        if {![dict exists $reference colrow] || [llength $xy] != 6} {
            fail "$where is an array without its columns, rows or three points"
        }
        lassign [dict get $reference colrow] columns rows
        if {$columns < 1 || $rows < 1} {
            fail "$where is an array of $columns by $rows"
        }
        lassign $xy x y xc yc xr yr
        set column_step [list [expr {($xc - $x) / double($columns)}] [expr {($yc - $y) / double($columns)}]]
        set row_step [list [expr {($xr - $x) / double($rows)}] [expr {($yr - $y) / double($rows)}]]
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                set inner [placement $reference \
                    [expr {$x + $column * [lindex $column_step 0] + $row * [lindex $row_step 0]}] \
                    [expr {$y + $column * [lindex $column_step 1] + $row * [lindex $row_step 1]}] $where]
                place_cell $cells $child [compose $transform $inner]
            }
        }
    }
    dict unset visiting $cell
}

# ==============================================================================
# Region operations
# ==============================================================================

# Union of closed intervals {x0 x1 ...}, merged where they overlap or touch
proc rules::interval_union {intervals} {
    set result {}
    foreach pair [lsort -integer -index 0 $intervals] {
        lassign $pair x0 x1
        if {[llength $result] && $x0 <= [lindex $result end]} {
            if {$x1 > [lindex $result end]} {
                lset result end $x1
            }
        } else {
            lappend result $x0 $x1
        }
    }
    return $result
}

proc rules::interval_combine {operation first second} {
    set points [lsort -integer -unique [concat $first $second]]
    set result {}
    set i 0
    set j 0
    foreach p0 [lrange $points 0 end-1] p1 [lrange $points 1 end] {
        while {$i < [llength $first] && [lindex $first $i+1] <= $p0} { incr i 2 }
        while {$j < [llength $second] && [lindex $second $j+1] <= $p0} { incr j 2 }
        set in_first [expr {$i < [llength $first] && [lindex $first $i] <= $p0}]
        set in_second [expr {$j < [llength $second] && [lindex $second $j] <= $p0}]
        switch -- $operation {
            or  { set inside [expr {$in_first || $in_second}] }
            and { set inside [expr {$in_first && $in_second}] }
            not { set inside [expr {$in_first && !$in_second}] }
        }
        if {$inside} {
            if {[llength $result] && [lindex $result end] == $p0} {
                lset result end $p1
            } else {
                lappend result $p0 $p1
            }
        }
    }
    return $result
}

# Slab table of rectangle lists on the union of their y edges: a list of
# {y0 y1 intervals-of-first intervals-of-second ...}, empty slabs included.
proc rules::slab_table {args} {
    set ys {}
    foreach rectangles $args {
        foreach rectangle $rectangles {
            lappend ys [lindex $rectangle 1] [lindex $rectangle 3]
        }
    }
    set ys [lsort -integer -unique $ys]
    set sorted {}
    foreach rectangles $args {
        lappend sorted [lsort -integer -index 1 $rectangles]
    }
    set next [lrepeat [llength $args] 0]
    set active [lrepeat [llength $args] {}]
    set table {}
    foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        set row [list $y0 $y1]
        for {set k 0} {$k < [llength $args]} {incr k} {
            set list [lindex $sorted $k]
            set live {}
            foreach rectangle [lindex $active $k] {
                if {[lindex $rectangle 3] > $y0} {
                    lappend live $rectangle
                }
            }
            set index [lindex $next $k]
            while {$index < [llength $list] && [lindex $list $index 1] <= $y0} {
                set rectangle [lindex $list $index]
                if {[lindex $rectangle 3] > $y0} {
                    lappend live $rectangle
                }
                incr index
            }
            lset next $k $index
            lset active $k $live
            set intervals {}
            foreach rectangle $live {
                lappend intervals [list [lindex $rectangle 0] [lindex $rectangle 2]]
            }
            lappend row [interval_union $intervals]
        }
        lappend table $row
    }
    return $table
}

# Boolean operation on two rectangle lists; the result is disjoint rectangles
# with equal neighbouring slabs joined.
proc rules::region {operation first {second {}}} {
    set result {}
    set open {}
    set open_list {}
    foreach row [slab_table $first $second] {
        lassign $row y0 y1 a b
        set intervals [interval_combine $operation $a $b]
        if {$intervals eq $open_list && [llength $open] && [lindex $open 0 3] == $y0} {
            for {set k 0} {$k < [llength $open]} {incr k} {
                lset open $k 3 $y1
            }
            continue
        }
        lappend result {*}$open
        set open {}
        foreach {x0 x1} $intervals {
            lappend open [list $x0 $y0 $x1 $y1]
        }
        set open_list $intervals
    }
    lappend result {*}$open
    return $result
}

proc rules::transpose {rectangles} {
    set result {}
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        lappend result [list $y0 $x0 $y1 $x1]
    }
    return $result
}

# Part of a region that holds a square wider than the given side: the region
# is eroded by a square of that side and grown back. A line exactly as wide as
# the side erodes to a line of no area, which drops out.
proc rules::wide_part {rectangles side} {
    if {![llength $rectangles]} {
        return {}
    }
    lassign [lindex $rectangles 0] left bottom right top
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
    }
    set frame [list [list [expr {$left - $side}] [expr {$bottom - $side}] \
        [expr {$right + $side}] [expr {$top + $side}]]]
    set blocked {}
    foreach rectangle [region not $frame $rectangles] {
        lassign $rectangle x0 y0 x1 y1
        lappend blocked [list [expr {$x0 - $side}] [expr {$y0 - $side}] $x1 $y1]
    }
    set grown {}
    foreach rectangle [region not $frame $blocked] {
        lassign $rectangle x0 y0 x1 y1
        lappend grown [list $x0 $y0 [expr {$x1 + $side}] [expr {$y1 + $side}]]
    }
    return [region or $grown]
}

# Connected pieces of one column of a slab table. Returns, for each slab, the
# piece number of each interval; pieces that touch at a corner are joined.
proc rules::label_pieces {table column} {
    set parent {}
    set labels {}
    set previous {}
    set previous_labels {}
    set previous_top {}
    foreach row $table {
        set y0 [lindex $row 0]
        set intervals [lindex $row $column]
        set row_labels {}
        foreach {x0 x1} $intervals {
            set label [llength $parent]
            lappend parent $label
            lappend row_labels $label
        }
        if {$previous_top eq $y0} {
            set i 0
            set j 0
            while {$i < [llength $previous] && $j < [llength $intervals]} {
                set a0 [lindex $previous $i]
                set a1 [lindex $previous $i+1]
                set b0 [lindex $intervals $j]
                set b1 [lindex $intervals $j+1]
                if {$a0 <= $b1 && $b0 <= $a1} {
                    set root_a [find_root parent [lindex $previous_labels [expr {$i / 2}]]]
                    set root_b [find_root parent [lindex $row_labels [expr {$j / 2}]]]
                    lset parent $root_b $root_a
                }
                if {$a1 < $b1} { incr i 2 } else { incr j 2 }
            }
        }
        lappend labels $row_labels
        set previous $intervals
        set previous_labels $row_labels
        set previous_top [lindex $row 1]
    }
    set result {}
    foreach row_labels $labels {
        set roots {}
        foreach label $row_labels {
            lappend roots [find_root parent $label]
        }
        lappend result $roots
    }
    return $result
}

proc rules::find_root {name label} {
    upvar 1 $name parent
    while {[lindex $parent $label] != $label} {
        set up [lindex $parent [lindex $parent $label]]
        lset parent $label $up
        set label $up
    }
    return $label
}

# ==============================================================================
# LU.b: distance from N+ active to a substrate tie
# ==============================================================================

# N+ active outside a well is active without pSD or an nSD block, outside NWell
# and outside a PWell block. A substrate tie is pSD active in the same p-well,
# with or without a contact, as the kit's own deck derives them.
#
# "Within 20 um" is read as the Euclidean distance from every point of the N+
# area to the nearest point of a tie, so an N+ area is not cleared by one
# corner near a tie. The largest distance is found by splitting the N+ area
# into cells until each is cleared or refined to 1 nm. A cell still in doubt at
# that size counts as beyond reach, so a violation is never missed, and at most
# a point within about 1 nm of the limit can be reported in excess.
proc rules::tie_distance {nplus ties} {
    variable tie_reach
    variable cell_budget
    set table [slab_table $nplus]
    set labels [label_pieces $table 2]
    set pieces [dict create]
    foreach row $table row_labels $labels {
        lassign $row y0 y1 intervals
        foreach {x0 x1} $intervals label $row_labels {
            dict lappend pieces $label [list $x0 $y0 $x1 $y1]
        }
    }

    set results {}
    set budget $cell_budget
    dict for {label rectangles} $pieces {
        if {![llength $ties]} {
            lassign [lindex $rectangles 0] x0 y0 x1 y1
            lappend results [list Inf [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
            continue
        }
        set best -1.0
        set where {}
        set doubt -1.0
        set stack {}
        foreach rectangle $rectangles {
            lappend stack [list {*}$rectangle $ties]
        }
        while {[llength $stack]} {
            lassign [lindex $stack end] x0 y0 x1 y1 candidates
            set stack [lrange $stack 0 end-1]
            if {[incr budget -1] < 0} {
                fail "LU.b search gave up after $cell_budget cells"
            }

            # Bounds of the distance over the cell
            set upper Inf
            set near {}
            foreach tie $candidates {
                lassign $tie t0 u0 t1 u1
                set dx [expr {max(max(0, $t0 - $x0, $x0 - $t1), max(0, $t0 - $x1, $x1 - $t1))}]
                set dy [expr {max(max(0, $u0 - $y0, $y0 - $u1), max(0, $u0 - $y1, $y1 - $u1))}]
                set far [expr {sqrt($dx * $dx + $dy * $dy)}]
                if {$far < $upper} {
                    set upper $far
                }
            }
            set cx [expr {($x0 + $x1) / 2.0}]
            set cy [expr {($y0 + $y1) / 2.0}]
            set centre Inf
            foreach tie $candidates {
                lassign $tie t0 u0 t1 u1
                set gx [expr {max(0, $t0 - $x1, $x0 - $t1)}]
                set gy [expr {max(0, $u0 - $y1, $y0 - $u1)}]
                if {sqrt($gx * $gx + $gy * $gy) <= $upper} {
                    lappend near $tie
                    set px [expr {max(0, $t0 - $cx, $cx - $t1)}]
                    set py [expr {max(0, $u0 - $cy, $cy - $u1)}]
                    set centre [expr {min($centre, sqrt($px * $px + $py * $py))}]
                }
            }
            if {$centre > $best} {
                set best $centre
                set where [list $cx $cy]
            }

            # Drop a cell that can neither raise the figure nor cross the limit
            if {$upper <= $best + 0.5 && ($upper <= $tie_reach || $best > $tie_reach)} {
                continue
            }
            if {max($x1 - $x0, $y1 - $y0) <= 1.0} {
                if {$upper > $doubt} {
                    set doubt $upper
                    if {$doubt > $best} {
                        set where [list $cx $cy]
                    }
                }
                continue
            }
            if {$x1 - $x0 >= $y1 - $y0} {
                lappend stack [list $x0 $y0 $cx $y1 $near] [list $cx $y0 $x1 $y1 $near]
            } else {
                lappend stack [list $x0 $y0 $x1 $cy $near] [list $x0 $cy $x1 $y1 $near]
            }
        }
        lappend results [list [expr {max($best, $doubt)}] {*}$where]
    }
    return $results
}

# ==============================================================================
# Wide-line spacing
# ==============================================================================

# A line is wide where it holds a square wider than the width limit, which is
# how the kit's deck finds it. The space is measured from the wide part across
# empty space to the facing metal, and to any further metal closer than the
# rule's space. The parallel run is the full extent over which a wide piece
# faces one connected piece of metal at any distance, so a neighbour that
# comes close over a short stretch of a long common run is still held to the
# wide-line space. Notches within one piece count like gaps between pieces.
# Both readings give at least every violation the kit's deck finds.
proc rules::wide_spacing {metal width run space} {
    set found {}
    set wide [wide_part $metal $width]
    if {![llength $wide]} {
        return {{} {}}
    }
    foreach direction {x y} {
        if {$direction eq "x"} {
            set table [slab_table $metal $wide]
        } else {
            set table [slab_table [transpose $metal] [transpose $wide]]
        }
        set metal_labels [label_pieces $table 2]
        set wide_labels [label_pieces $table 3]
        set groups [dict create]

        foreach row $table metal_row $metal_labels wide_row $wide_labels {
            lassign $row y0 y1 lines parts
            set m 0
            foreach {w0 w1} $parts wide_label $wide_row {
                while {$m + 2 < [llength $lines] && [lindex $lines $m+1] < $w1} { incr m 2 }
                set count [llength $lines]

                # Facing metal on the high side, then the low side
                for {set k [expr {$m + 2}]} {$k < $count} {incr k 2} {
                    set gap [expr {[lindex $lines $k] - $w1}]
                    if {$k > $m + 2 && $gap >= $space} break
                    set key [list $wide_label [lindex $metal_row [expr {$k / 2}]] high]
                    add_facing groups $key $y0 $y1 $gap [list $w1 $y0 [lindex $lines $k] $y1]
                }
                for {set k [expr {$m - 2}]} {$k >= 0} {incr k -2} {
                    set gap [expr {$w0 - [lindex $lines $k+1]}]
                    if {$k < $m - 2 && $gap >= $space} break
                    set key [list $wide_label [lindex $metal_row [expr {$k / 2}]] low]
                    add_facing groups $key $y0 $y1 $gap [list [lindex $lines $k+1] $y0 $w0 $y1]
                }
            }
        }

        dict for {key group} $groups {
            lassign $group low high gap box
            if {$high - $low <= $run} {
                continue
            }
            if {$direction eq "y"} {
                set box [lindex [transpose [list $box]] 0]
            }
            lappend found [list $gap [expr {$high - $low}] $box]
        }
    }

    # One report for each gap, seen from either side
    set violations [dict create]
    set smallest {}
    foreach item $found {
        lassign $item gap length box
        if {$smallest eq "" || $gap < $smallest} {
            set smallest $gap
        }
        if {$gap < $space && ![dict exists $violations $box]} {
            dict set violations $box [list $gap $length]
        }
    }
    return [list $violations $smallest]
}

proc rules::add_facing {name key y0 y1 gap box} {
    upvar 1 $name groups
    if {![dict exists $groups $key]} {
        dict set groups $key [list $y0 $y1 $gap $box]
        return
    }
    lassign [dict get $groups $key] low high least where
    if {$gap < $least} {
        set least $gap
        set where $box
    }
    dict set groups $key [list [expr {min($low, $y0)}] [expr {max($high, $y1)}] $least $where]
}

# ==============================================================================
# Main
# ==============================================================================

proc rules::main {arguments} {
    variable usage
    variable wide_rules
    variable tie_reach
    variable placed

    set top {}
    set lyp {}
    set gds {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -top {
                if {![llength $arguments]} { fail $usage }
                set arguments [lassign $arguments top]
            }
            -lyp {
                if {![llength $arguments]} { fail $usage }
                set arguments [lassign $arguments lyp]
            }
            default {
                if {$gds ne "" || [string match -* $word]} { fail $usage }
                set gds $word
            }
        }
    }
    if {$gds eq ""} {
        fail $usage
    }
    if {$lyp eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "PDK_ROOT is not set, so the kit's layer map cannot be found"
        }
        set lyp [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
    }

    set map [read_layer_map $lyp]
    lassign [read_gds $gds] nm_per_unit cells
    set top [top_cell $cells $top]
    set flat [flatten $cells $top $map $nm_per_unit]
    if {$placed == 0} {
        fail "cell $top holds no shape on any measured layer"
    }

    # LU.b
    set outside [region or [concat [dict get $flat NWell] [dict get $flat PWblock]]]
    set active [dict get $flat Activ]
    set nplus [region not $active [concat [dict get $flat pSD] [dict get $flat nSDblock]]]
    set nplus [region not $nplus $outside]
    set ties [region and $active [dict get $flat pSD]]
    set ties [region not $ties $outside]

    set lines {}
    set tie_count 0
    set largest {}
    foreach result [tie_distance $nplus $ties] {
        lassign $result distance x y
        if {$largest eq "" || $distance > $largest} {
            set largest $distance
        }
        if {$distance > $tie_reach} {
            incr tie_count
            if {$distance == Inf} {
                set text "no substrate tie"
            } else {
                set text "[um $distance] um to the nearest substrate tie"
            }
            lappend lines [format "%-7s %-10s %10s %10s  %s" LU.b N+ [um $x] [um $y] $text]
        }
    }

    # Wide-line spacing
    set wide_count 0
    set smallest [dict create]
    foreach {rule layer width run space} $wide_rules {
        lassign [wide_spacing [region or [dict get $flat $layer]] $width $run $space] \
            violations least
        if {$least ne "" && (![dict exists $smallest $layer]
                || $least < [dict get $smallest $layer])} {
            dict set smallest $layer $least
        }
        dict for {box figures} $violations {
            lassign $box x0 y0 x1 y1
            lassign $figures gap length
            incr wide_count
            lappend lines [format "%-7s %-10s %10s %10s  space %s um beside a line wider than %s um, run %s um" \
                $rule $layer [um [expr {($x0 + $x1) / 2.0}]] [um [expr {($y0 + $y1) / 2.0}]] \
                [um $gap] [um $width] [um $length]]
        }
    }

    foreach line $lines {
        puts $line
    }
    if {$largest eq ""} {
        set figure "no N+ active outside a well"
    } elseif {$largest == Inf} {
        set figure "largest distance none (no substrate tie)"
    } else {
        set figure "largest distance [um $largest] um"
    }
    puts [format "summary LU.b        %4d violations  %s" $tie_count $figure]
    set figures {}
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal2} {
        if {[dict exists $smallest $layer]} {
            lappend figures "$layer [um [dict get $smallest $layer]]"
        } else {
            lappend figures "$layer none"
        }
    }
    puts [format "summary wide-space  %4d violations  smallest space (um) %s" \
        $wide_count [join $figures {, }]]
    return [expr {$tie_count + $wide_count == 0}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {rules::main $argv} passed]} {
        puts stderr "layout_rules: $passed"
        exit 1
    }
    exit [expr {$passed ? 0 : 2}]
}
