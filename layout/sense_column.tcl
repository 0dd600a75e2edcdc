# ==============================================================================
# sense_column.tcl  Magic layout of the sense column
# ==============================================================================
# Run inside Magic with the kit's rc file, from the output folder:
#   NETLIST_DIR=.../build/netlist LAYOUT_GDS=.../build/layout/sense_column.gds \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc sense_column.tcl
#
# Devices come from the kit's own Magic generators. Their sizes and nets are
# read from the leaf netlists that make writes from the schematics, so this
# file only holds the placement. Each row of devices has a channel of Metal3
# tracks below it (sources, drains and ties) and one above it (gates), reached
# by Metal2 risers; Metal4 spines join a net's tracks across channels.

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# A device of width w with n units is drawn as n parallel devices of w/n.
# The I0 sources MPB1 and MPB2 stay one 32 um finger each, as in the
# schematic, because eight 4 um fingers carry visibly less current in the
# kit's models and the extracted read of 1 failed.
set units {
    MNF 4
    MP5 2   MP6 2   MP7 2   MP8 2   MN5 2   MN6 2   MN7 2   MN8 2
}

# MP5 to MP8 and MN5 to MN8 sit in common centroid (ABCDDCBA) between dummies.
# The vsa is mirrored about its tail, with the sources and drains of the
# right half (/m) exchanged; pad shifts each half row onto the common axis.
set rows {
    pmos {csa:MPS1 csa:MPB1 csa:MPV1 csa:MPBD1 csa:MPBE csa:MPBD2 csa:MPV2 csa:MPB2 csa:MPS2}
    pmos {csa:MPI csa:MPW csa:MPD1 csa:MPD2 csa:MPD3 csa:MPD4 csa:MPN1 csa:MPN2
          csa:MPR1 csa:MPR2 csa:MPR3 csa:MPR4 csa:MPR5 csa:MPR6
          dummy csa:MP5 csa:MP6 csa:MP7 csa:MP8 csa:MP8 csa:MP7 csa:MP6 csa:MP5 dummy
          csa:MPE1 csa:MPE2 csa:MPE3 csa:MPQ
          tap pad vsa:MP1 vsa:MQ2 vsa:MQ1 vsa:MR3 vsa:MR1 vsa:ML1 axis
          vsa:ML2/m vsa:MR2/m vsa:MR4/m vsa:MQ5/m vsa:MQ6/m vsa:MP2/m tap
          vsa:MO1}
    nmos {csa:MNI csa:MNW csa:MND1 csa:MND2 csa:MND3 csa:MND4 csa:MNN1 csa:MNN2 csa:MNF
          dummy csa:MN5 csa:MN6 csa:MN7 csa:MN8 csa:MN8 csa:MN7 csa:MN6 csa:MN5 dummy
          csa:MNE1 csa:MNE2 csa:MNE3 csa:MNQ
          tap pad vsa:MN1 vsa:MQ4 vsa:MQ3 vsa:ML3 vsa:MI1 axis vsa:MT axis
          vsa:MI2/m vsa:ML4/m vsa:MQ7/m vsa:MQ8/m vsa:MN2/m tap
          vsa:MO2}
}
set cell_row {tap cell:MP1 cell:MP2 well cell:MN1 cell:MN2 tap}

# Ports labelled on their spines; the wordlines are labelled at the left edge
set ports {BL BLB RD_EN WR_EN EQ SAE VBI VBP VPC CSO CSOB Q VDD VSS}
set edge_nets {^(WLRW_[0-9]+|WLW_[0-9]+|REF|REFSET)$}

# Nets whose tracks take the rows nearest the devices
set near_nets {CSO CSOB G5 G7 FOOT O OB X1 X2 TAIL ON OBN QI QIB QA QB}

# ------------------------------------------------------------------------------
# Drawing rules, um
# ------------------------------------------------------------------------------
set gap              0.6
set tap_every        10
set channel_gap      0.8
set track_pitch      0.6
set cell_pitch_track 0.5
set track_space      0.5
set track_width      0.24
set riser_width      0.2
set spine_pitch      0.6
set spine_slot       1.2
set spine_width      0.3
set well_margin      0.5
set well_space       1.2
set row_space        1.0
set edge_x           -1.0

# Narrow devices get their gate contact further out and larger Metal1 on
# their source and drain, because the generator's pads break M1.b and M1.d.
set narrow_width        0.6
set narrow_gate_contact 0.42

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
proc fail {message} {
    puts stderr "sense_column: $message"
    exit 1
}

proc read_netlist {block} {
    global devices
    set name [file join $::env(NETLIST_DIR) $block.spice]
    if {[catch {open $name} chan]} { fail "cannot read $name" }
    set count 0
    foreach line [split [read $chan] \n] {
        if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_([np]mos)\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s+ng=1\s+m=1} \
                $line -> dev d g s b type w l]} continue
        dict set devices $block:$dev [dict create d $d g $g s $s b $b type $type w $w l $l]
        incr count
    }
    close $chan
    if {$count == 0} { fail "no devices in $name" }
}

foreach variable {NETLIST_DIR LAYOUT_GDS} {
    if {![info exists ::env($variable)]} { fail "$variable is not set" }
}
set devices [dict create]
foreach block {cell4t csa vsa} { read_netlist $block }

# ------------------------------------------------------------------------------
# Elements of a row
# ------------------------------------------------------------------------------
# An element is a device unit {dev type w l s g d}, a tie {tap type net} or
# the end of the well {well}. Nets carry the names of the top cell.
proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc unit_count {dev} {
    global units
    if {[dict exists $units $dev]} { return [dict get $units $dev] }
    return 1
}

proc rail {type} { return [expr {$type eq "pmos" ? "VDD" : "VSS"}] }

proc device_element {token netmap type} {
    global devices
    set mirror [regsub {/m$} $token {} token]
    set key [expr {$token eq "dummy" ? ($type eq "pmos" ? "csa:MP5" : "csa:MN5") : $token}]
    set key [string map {cell: cell4t:} $key]
    if {![dict exists $devices $key]} { fail "no device $key in the netlists" }
    set ref [dict get $devices $key]
    if {[dict get $ref type] ne $type} { fail "$key is not $type" }
    set n [unit_count [lindex [split $key :] 1]]
    set w [snap [expr {[dict get $ref w] / $n}]]
    if {abs($w * $n - [dict get $ref w]) > 1e-6} { fail "$key w=[dict get $ref w] does not split into $n units" }
    if {abs($w * 100 - round($w * 100)) > 1e-6} { fail "$key unit w=$w is off the 10 nm grid" }
    if {$token eq "dummy"} {
        set nets [lrepeat 3 [rail $type]]
    } else {
        set nets {}
        foreach t [expr {$mirror ? {d g s} : {s g d}}] { lappend nets [dict get $netmap [dict get $ref $t]] }
    }
    return [list dev $type $w [dict get $ref l] {*}$nets]
}

# A split device listed twice (a centroid pair) gives half its units each time
proc row_elements {tokens netmap type} {
    global tap_every
    set seen [dict create]
    foreach token $tokens { dict incr seen $token }
    set elements {}
    set since_tap $tap_every
    foreach token $tokens {
        if {$token eq "tap"} {
            lappend elements [list tap $type [rail $type]]
            set since_tap 0
            continue
        }
        if {$token in {axis pad}} {
            lappend elements [list $token]
            continue
        }
        if {$token eq "well"} {
            lappend elements {well}
            set type nmos
            set since_tap 0
            continue
        }
        set element [device_element $token $netmap $type]
        set copies 1
        if {$token ne "dummy"} {
            set copies [expr {[unit_count [lindex [split [regsub {/m$} $token {}] :] 1]] / [dict get $seen $token]}]
        }
        for {set i 0} {$i < $copies} {incr i} {
            if {$since_tap >= $tap_every} {
                lappend elements [list tap $type [rail $type]]
                set since_tap 0
            }
            lappend elements $element
            incr since_tap
        }
    }
    if {[lindex $elements end 0] ne "tap"} {
        lappend elements [list tap $type [rail $type]]
    }
    return $elements
}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------
proc paint_rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {layer x y} {
    paint_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_port {net x y layer} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    port make
}

set device_count 0

proc generate {type w l x y} {
    global device_count narrow_width narrow_gate_contact
    incr device_count
    set extra [expr {$w < $narrow_width ? [list gate_to_polycont $narrow_gate_contact] : {}}]
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::sg13_lv_$type d$device_count w $w l $l nf 1 topc 1 botc 0 doports 0 {*}$extra
    return d$device_count
}

# Shape of a device relative to its lower left corner, measured once on a
# generated copy in a scratch cell
set shapes [dict create]
proc shape {type w l} {
    global shapes
    set key "$type $w $l"
    if {![dict exists $shapes $key]} {
        load scratch
        set name [generate $type $w $l [expr {20 * [dict size $shapes]}] 0]
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        select clear
        box ${bx1}um ${by1}um ${bx2}um ${by2}um
        select area $type
        lassign [select bbox] gx1 gy1 gx2 gy2
        select clear
        box ${bx1}um ${by1}um ${bx2}um ${by2}um
        select area metal2
        set metal_top [lindex [select bbox] 3]
        select clear
        set center [expr {($gx1 + $gx2) / 2.0}]
        dict set shapes $key [dict create \
            left  [expr {$bx1 - $gx1}] width [expr {$bx2 - $bx1}] lift [expr {$gy1 - $by1}] \
            gate  [expr {$center - $bx1}] middle [expr {($gy2 - $gy1) / 2.0}] \
            pad   [expr {$metal_top - 0.1 - $gy1}] top [expr {$metal_top - $gy1}] \
            diff  [expr {$l / 2.0 + 0.19}]]
    }
    return [dict get $shapes $key]
}

# ------------------------------------------------------------------------------
# Row plans
# ------------------------------------------------------------------------------
# A plan gives, relative to the row's gate line, every terminal {net x dy side},
# the parts to draw, the row's height above the line and its right end.
proc plan_row {elements {pad 0.0}} {
    global gap well_margin well_space
    set x 0.0
    set axes {}
    set terminals {}
    set parts {}
    set top 1.0
    set well_start ""
    set wells {}
    set tie 1.0
    foreach element $elements {
        if {[lindex $element 0] eq "dev"} { set tie [expr {max($tie, [lindex $element 2])}] }
    }
    foreach element $elements {
        switch [lindex $element 0] {
            axis {
                lappend axes [expr {$x - $gap / 2.0}]
            }
            pad {
                set x [expr {$x + $pad}]
            }
            well {
                lappend wells [list $well_start [expr {$x - $gap + $well_margin}]]
                set well_start ""
                set x [expr {$x + $well_space}]
            }
            tap {
                lassign $element - type net
                if {$type eq "pmos" && $well_start eq ""} { set well_start [expr {$x - $well_margin}] }
                lappend parts [list tap $type $x $tie]
                lappend terminals [list $net [expr {$x + 0.5}] -0.3 below]
                set x [expr {$x + 1.0 + $gap}]
            }
            dev {
                lassign $element - type w l s g d
                if {$type eq "pmos" && $well_start eq ""} { set well_start [expr {$x - $well_margin}] }
                set shape [shape $type $w $l]
                set cx [expr {$x + [dict get $shape gate]}]
                set dx [dict get $shape diff]
                set dy [dict get $shape middle]
                lappend parts [list dev $type $w $l $x $cx $dx $dy]
                lappend terminals [list $s [expr {$cx - $dx}] $dy below] [list $d [expr {$cx + $dx}] $dy below] \
                    [list $g $cx [dict get $shape pad] above]
                set top [expr {max($top, [dict get $shape top])}]
                set x [expr {$x + [dict get $shape width] + $gap}]
            }
        }
    }
    set right [expr {$x - $gap}]
    if {$well_start ne ""} { lappend wells [list $well_start [expr {$right + $well_margin}]] }
    set axis [expr {[llength $axes] ? [tcl::mathop::+ {*}$axes] / [llength $axes] : ""}]
    return [dict create terminals $terminals parts $parts wells $wells top $top right $right axis $axis]
}

set plans {}
set netmap [dict create]
dict for {key dev} $devices {
    foreach t {s g d} { dict set netmap [dict get $dev $t] [dict get $dev $t] }
}
# Rows with an axis are padded so that their mirrored groups share it
set axis 0.0
foreach {type tokens} $rows {
    set plan [plan_row [row_elements $tokens $netmap $type]]
    if {[dict get $plan axis] ne ""} { set axis [expr {max($axis, [dict get $plan axis])}] }
}
foreach {type tokens} $rows {
    set elements [row_elements $tokens $netmap $type]
    set plan [plan_row $elements]
    if {[dict get $plan axis] ne ""} {
        set plan [plan_row $elements [snap [expr {$axis - [dict get $plan axis]}]]]
    }
    lappend plans [dict merge $plan {packed 1}]
}
set periphery_rows [llength $plans]

# cells, row 0 nearest the sense amplifiers, the reference on top
for {set row 0} {$row <= 16} {incr row} {
    if {$row < 16} {
        set netmap [dict create BL BL BLB BLB WLRW WLRW_$row WLW WLW_$row DN c$row.DN DNB c$row.DNB VDD VDD VSS VSS]
    } else {
        set netmap [dict create BL BLB BLB BL WLRW REF WLW REFSET DN ref.DN DNB ref.DNB VDD VDD VSS VSS]
    }
    lappend plans [dict merge [plan_row [row_elements $cell_row $netmap pmos]] {packed 0}]
}
set cell_right [dict get [lindex $plans end] right]
set periphery_right 0.0
foreach plan [lrange $plans 0 [expr {$periphery_rows - 1}]] {
    set periphery_right [expr {max($periphery_right, [dict get $plan right])}]
}

# ------------------------------------------------------------------------------
# Channels and spines
# ------------------------------------------------------------------------------
# Channel 2r lies below row r and channel 2r+1 above it. A net gets a Metal4
# spine when it has tracks in two channels or is a port.
set channel_xs [dict create]
set channels_of [dict create]
set index 0
foreach plan $plans {
    foreach terminal [dict get $plan terminals] {
        lassign $terminal net x dy side
        set channel [expr {2 * $index + ($side eq "above")}]
        dict lappend channel_xs "$channel $net" $x
        if {![dict exists $channels_of $net] || $channel ni [dict get $channels_of $net]} {
            dict lappend channels_of $net $channel
        }
    }
    incr index
}

set spine_x [dict create]
set taken {}
proc take {net x} {
    global spine_x taken channels_of
    dict set spine_x $net $x
    set channels [lsort -integer [dict get $channels_of $net]]
    lappend taken [list $x [lindex $channels 0] [lindex $channels end]]
}
proc free {x first last} {
    global taken spine_slot
    foreach slot $taken {
        lassign $slot sx sfirst slast
        if {abs($sx - $x) < $spine_slot - 1e-6 && $first <= $slast && $last >= $sfirst} { return 0 }
    }
    return 1
}

# The rails run beside the cells
set x [expr {$cell_right + 1.0}]
foreach net {VDD VSS} {
    take $net $x
    set x [expr {$x + $spine_slot}]
}

# The bitline spines run over the cells, just beside the sources they feed
foreach terminal [dict get [lindex $plans $periphery_rows] terminals] {
    lassign $terminal net x
    if {$net in {BL BLB}} { take $net [expr {$x + $spine_pitch}] }
}

# The spines of each cell's own nets take the free slots nearest the middle of
# their terminals in the first cell, and every cell uses the same slots
proc slot {net target} {
    global channels_of spine_slot
    set channels [lsort -integer [dict get $channels_of $net]]
    for {set k 0} {$k < 1000} {incr k} {
        set x [snap [expr {$target + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $spine_slot}]]
        if {$x > 0 && [free $x [lindex $channels 0] [lindex $channels end]]} { return $x }
    }
    fail "no slot for the spine of $net"
}
proc middle {net} {
    global channels_of channel_xs
    set xs {}
    foreach channel [dict get $channels_of $net] { lappend xs {*}[dict get $channel_xs "$channel $net"] }
    set xs [lsort -real $xs]
    return [lindex $xs [expr {[llength $xs] / 2}]]
}
foreach node {DN DNB} {
    set local($node) [slot c0.$node [middle c0.$node]]
    take c0.$node $local($node)
}
dict for {net channels} $channels_of {
    if {[regexp {^(c[0-9]+|ref)\.(DN|DNB)$} $net -> cell node] && $cell ne "c0"} {
        take $net $local($node)
    }
}

# Every other spine takes the free slot nearest the middle of its terminals.
# The second net of a mirrored pair first tries the mirror of the first's slot.
set pairs {OB O X2 X1 QIB QI QB QA}
set wanted {}
dict for {net channels} $channels_of {
    if {[dict exists $spine_x $net]} continue
    if {[llength $channels] < 2 && $net ni $ports} continue
    set xs {}
    foreach channel $channels { lappend xs {*}[dict get $channel_xs "$channel $net"] }
    set xs [lsort -real $xs]
    dict set wanted $net [lindex $xs [expr {[llength $xs] / 2}]]
}
set order [dict keys $wanted]
foreach {second first} $pairs {
    if {$first in $order && $second in $order} {
        set order [lsearch -all -inline -not -exact $order $second]
        set order [linsert $order [expr {[lsearch $order $first] + 1}] $second]
    }
}
foreach net $order {
    set target [snap [dict get $wanted $net]]
    set channels [lsort -integer [dict get $channels_of $net]]
    set x ""
    set index [lsearch $pairs $net]
    if {$index >= 0 && $index % 2 == 0} {
        set first [lindex $pairs [expr {$index + 1}]]
        if {[dict exists $spine_x $first]} {
            set mirror [snap [expr {$target - ([dict get $spine_x $first] - [dict get $wanted $first])}]]
            if {[free $mirror [lindex $channels 0] [lindex $channels end]]} { set x $mirror }
        }
    }
    if {$x eq ""} { set x [slot $net $target] }
    take $net $x
}

# Track extents over the risers, out to the spine or the left edge
set extent [dict create]
dict for {key xs} $channel_xs {
    lassign $key channel net
    if {[dict exists $spine_x $net]} { lappend xs [dict get $spine_x $net] }
    if {[regexp $edge_nets $net]} { lappend xs $edge_x }
    set xs [lsort -real $xs]
    if {[llength $xs] < 2} { fail "$net has one terminal in channel $channel and nowhere to go" }
    set x1 [expr {[lindex $xs 0] - 0.25}]
    set x2 [expr {max([lindex $xs end] + 0.25, $x1 + 1.0)}]
    dict set extent $key [list $x1 $x2]
}

# Tracks share a row where they do not overlap, taken first-fit from the row
# nearest the devices: the near nets first, then from the left. The cells keep
# one row a net so that every cell is drawn alike.
proc pack {channel packed} {
    global extent near_nets track_space
    set items {}
    dict for {key span} $extent {
        lassign $key c net
        if {$c != $channel} continue
        set rank [lsearch $near_nets $net]
        if {$rank < 0} { set rank 1000 }
        lappend items [list $net {*}$span $rank]
    }
    set slots [dict create]
    set rows {}
    if {!$packed} {
        set k 0
        foreach item $items {
            dict set slots [lindex $item 0] $k
            incr k
        }
        return [list $slots $k]
    }
    set order [lsort -command {apply {{a b} {
        if {[lindex $a 3] != [lindex $b 3]} { return [expr {[lindex $a 3] - [lindex $b 3]}] }
        return [expr {[lindex $a 1] < [lindex $b 1] ? -1 : ([lindex $a 1] > [lindex $b 1] ? 1 : 0)}]
    }}} $items]
    foreach item $order {
        lassign $item net x1 x2
        set k 0
        while {1} {
            set clear 1
            if {$k < [llength $rows]} {
                foreach span [lindex $rows $k] {
                    if {$x1 < [lindex $span 1] + $track_space && $x2 > [lindex $span 0] - $track_space} { set clear 0; break }
                }
            }
            if {$clear} break
            incr k
        }
        while {[llength $rows] <= $k} { lappend rows {} }
        lset rows $k [concat [lindex $rows $k] [list [list $x1 $x2]]]
        dict set slots $net $k
    }
    return [list $slots [llength $rows]]
}

# ------------------------------------------------------------------------------
# Heights
# ------------------------------------------------------------------------------
set track_y [dict create]
set row_y {}
set y 0.0
set cell_pitch ""
set index 0
foreach plan $plans {
    set pitch [expr {[dict get $plan packed] ? $track_pitch : $cell_pitch_track}]
    lassign [pack [expr {2 * $index}] [dict get $plan packed]] below below_rows
    lassign [pack [expr {2 * $index + 1}] [dict get $plan packed]] above above_rows
    set start $y
    set line [expr {$y + max($below_rows - 1, 0) * $pitch + $channel_gap + 0.5}]
    lappend row_y $line
    dict for {net k} $below {
        dict set track_y "[expr {2 * $index}] $net" [expr {$line - 0.5 - $channel_gap - $k * $pitch}]
    }
    set first [expr {$line + [dict get $plan top] + $channel_gap}]
    dict for {net k} $above {
        dict set track_y "[expr {2 * $index + 1}] $net" [expr {$first + $k * $pitch}]
    }
    set y [expr {$first + max($above_rows - 1, 0) * $pitch + $row_space}]
    if {![dict get $plan packed]} {
        if {$cell_pitch eq ""} { set cell_pitch [expr {$y - $start}] }
        if {abs($y - $start - $cell_pitch) > 1e-6} { fail "cell row $index has pitch [expr {$y - $start}], not $cell_pitch" }
    }
    incr index
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
drc off
load sense_column

# devices, ties and wells
set drawn 0
set index 0
foreach plan $plans {
    set line [lindex $row_y $index]
    foreach part [dict get $plan parts] {
        switch [lindex $part 0] {
            dev {
                lassign $part - type w l x cx dx dy
                set shape [shape $type $w $l]
                incr drawn
                generate $type $w $l $x [expr {$line - [dict get $shape lift]}]
                if {$w < $narrow_width} {
                    foreach sx [list [expr {$cx - $dx}] [expr {$cx + $dx}]] {
                        paint_rect metal1 [expr {$sx - 0.15}] [expr {$line + $dy - 0.4}] [expr {$sx + 0.15}] [expr {$line + $dy + 0.1}]
                    }
                }
            }
            tap {
                lassign $part - type x height
                set diff [expr {$type eq "pmos" ? "nsd" : "psd"}]
                set cont [expr {$type eq "pmos" ? "nsc" : "psc"}]
                set top [expr {$line + $height}]
                paint_rect $diff $x $line [expr {$x + 1.0}] $top
                paint_rect $cont [expr {$x + 0.3}] [expr {$line + 0.3}] [expr {$x + 0.7}] [expr {$top - 0.3}]
                paint_rect metal1 [expr {$x + 0.25}] [expr {$line - 0.5}] [expr {$x + 0.75}] [expr {$top - 0.25}]
                via via1 [expr {$x + 0.5}] [expr {$line - 0.3}]
            }
        }
    }
    foreach well [dict get $plan wells] {
        lassign $well x1 x2
        paint_rect nwell $x1 [expr {$line - $well_margin - 0.6}] $x2 [expr {$line + [dict get $plan top] + $well_margin}]
    }
    incr index
}

# Metal2 risers
set index 0
foreach plan $plans {
    set line [lindex $row_y $index]
    foreach terminal [dict get $plan terminals] {
        lassign $terminal net x dy side
        set channel [expr {2 * $index + ($side eq "above")}]
        set ty [dict get $track_y "$channel $net"]
        set y [expr {$line + $dy}]
        set h [expr {$riser_width / 2.0}]
        if {$side eq "below"} {
            paint_rect metal2 [expr {$x - $h}] [expr {$ty - 0.2}] [expr {$x + $h}] [expr {$y + 0.15}]
        } else {
            paint_rect metal2 [expr {$x - $h}] [expr {$y - 0.15}] [expr {$x + $h}] [expr {$ty + 0.2}]
        }
        via via2 $x $ty
    }
    incr index
}

# Metal3 tracks, with a via to the spine
set h [expr {$track_width / 2.0}]
set spine_span [dict create]
dict for {key span} $extent {
    lassign $key channel net
    lassign $span x1 x2
    set ty [dict get $track_y $key]
    paint_rect metal3 $x1 [expr {$ty - $h}] $x2 [expr {$ty + $h}]
    if {[dict exists $spine_x $net]} {
        via via3 [dict get $spine_x $net] $ty
        dict lappend spine_span $net $ty
    }
    if {[regexp $edge_nets $net]} { label_port $net $edge_x $ty metal3 }
}

# Metal4 spines, with the port labels at their top ends
set h [expr {$spine_width / 2.0}]
dict for {net x} $spine_x {
    set ys [lsort -real [dict get $spine_span $net]]
    set y1 [expr {[lindex $ys 0] - 0.2}]
    set y2 [expr {max([lindex $ys end] + 0.2, $y1 + 1.0)}]
    paint_rect metal4 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    if {$net in $ports} { label_port $net $x [expr {$y2 - 0.2}] metal4 }
}
foreach net $ports {
    if {![dict exists $spine_x $net]} { fail "port $net has no spine" }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "sense_column: %d device units, %.2f x %.2f um, cell pitch %.3f um" \
    $drawn [expr {$x2 - $x1}] [expr {$y2 - $y1}] $cell_pitch]
gds write $::env(LAYOUT_GDS)
quit -noprompt
