#!/usr/bin/env tclsh
# ==============================================================================
# devices.tcl  threshold and leakage of lv devices against length
# ==============================================================================

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
if {$pdk eq "" || ![file isdirectory $pdk/ihp-sg13g2]} {
    puts stderr "devices.tcl: PDK_ROOT does not hold ihp-sg13g2"
    exit 1
}
set work [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/devices"}]

# The kit's start-up file loads the OSDI models, which every deck needs
set env(PDK) ihp-sg13g2
set env(SPICE_USERINIT_DIR) $pdk/ihp-sg13g2/libs.tech/ngspice
file mkdir $work

# Conditions
set corners {
    tt 1.20  27
    ss 1.08 -40
    ff 1.32 105
}
set lengths {0.13 0.20 0.30 0.50 0.80 1.00 1.50 2.00}
set width   1.0

# Kit mismatch parameters (V um), as sg13g2_moslv_mismatch.lib gives them
set avt(nmos) 0.0039
set avt(pmos) 0.0022

proc deck {pdk corner vdd temp type} {
    global lengths width
    set sign [expr {$type eq "nmos" ? 1 : -1}]
    set lines [list "* devices $type $corner" \
        ".lib $pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$corner" \
        ".temp $temp" ".param vdd=$vdd"]
    lappend lines "vg g 0 0" "vlin dl 0 [expr {$sign * 0.1}]" "vsat ds 0 [expr {$sign * $vdd}]"
    set measures {}
    foreach length $lengths {
        set tag [string map {. p} $length]
        lappend lines "vl$tag dl l$tag 0" "xl$tag l$tag g 0 0 sg13_lv_$type w=${width}u l=${length}u ng=1 m=1"
        lappend lines "vs$tag ds s$tag 0" "xs$tag s$tag g 0 0 sg13_lv_$type w=${width}u l=${length}u ng=1 m=1"
        set target [expr {1e-7 * $width / $length}]
        lappend measures "meas dc vt$tag when i(vl$tag)=[expr {$sign * $target}]"
        lappend measures "meas dc ioff$tag find i(vs$tag) at=0"
        lappend measures "meas dc ion$tag find i(vs$tag) at=[expr {$sign * 0.5}]"
    }
    set stop [expr {$sign * $vdd}]
    lappend lines ".control" "set num_threads=1" "dc vg 0 $stop [expr {$sign * 0.002}]" {*}$measures ".endc" ".end"
    return [join $lines \n]
}

proc measure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "measure $name missing or failed"
    }
    return $value
}

set rows {}
foreach {corner vdd temp} $corners {
    foreach type {nmos pmos} {
        set path $work/$type-$corner.sp
        set file [open $path w]
        puts $file [deck $pdk $corner $vdd $temp $type]
        close $file
        if {[catch {exec ngspice -b $path 2>@1} text]} {
            if {![regexp {ion0p13} $text]} {
                puts stderr "devices.tcl: ngspice failed on $path"
                exit 1
            }
        }
        foreach length $lengths {
            set tag [string map {. p} $length]
            set vt   [expr {abs([measure $text vt$tag])}]
            set ioff [expr {abs([measure $text ioff$tag]) / $width}]
            set ion  [expr {abs([measure $text ion$tag]) / $width}]
            lappend rows [list $type $corner $length $vt $ioff $ion]
        }
    }
}

# ------------------------------------------------------------------------------
# Cell NMOS off-current against source level, ff and 105 C
# ------------------------------------------------------------------------------
# In standby the wordlines and the cell's low node sit on VSSA, so the off
# NMOS has its gate on its source and only the body effect and the smaller
# drain voltage act. Its drain is the high node, at the bitline level.

set body_lengths {0.50 0.85 1.00 1.50}
set body_levels  {0.0 0.1 0.2 0.3 0.4 0.5}
set body_drains  {1.32 0.70}

proc body_deck {pdk drain} {
    global body_lengths body_levels width
    set lines [list "* cell nmos off-current against source level" \
        ".lib $pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff" \
        ".temp 105" "vsrc s 0 0" "vdrain d 0 $drain"]
    set measures {}
    foreach length $body_lengths {
        set tag [string map {. p} $length]
        lappend lines "vd$tag d d$tag 0" "xb$tag d$tag s s 0 sg13_lv_nmos w=${width}u l=${length}u ng=1 m=1"
        foreach level $body_levels {
            set level_tag [string map {. p} $level]
            lappend measures "meas dc ib${tag}_$level_tag find i(vd$tag) at=$level"
        }
    }
    lappend lines ".control" "set num_threads=1" "dc vsrc 0 0.5 0.01" {*}$measures ".endc" ".end"
    return [join $lines \n]
}

set body_rows {}
foreach drain $body_drains {
    set path $work/nmos-body-[string map {. p} $drain].sp
    set file [open $path w]
    puts $file [body_deck $pdk $drain]
    close $file
    if {[catch {exec ngspice -b $path 2>@1} text] && ![regexp {ib0p5_0} $text]} {
        puts stderr "devices.tcl: ngspice failed on $path"
        exit 1
    }
    foreach length $body_lengths {
        set tag [string map {. p} $length]
        set currents {}
        foreach level $body_levels {
            lappend currents [expr {abs([measure $text ib${tag}_[string map {. p} $level]]) / $width}]
        }
        lappend body_rows [list $drain $length $currents]
    }
}

# Tables
puts [format "%-5s %-3s %6s %8s %11s %11s %12s" type cnr l_um vt_mV ioff_pA_um id05_uA_um sigma_mV@1.7]
foreach row $rows {
    lassign $row type corner length vt ioff ion
    set sigma [expr {$avt($type) / sqrt(1.7) * 1e3}]
    puts [format "%-5s %-3s %6.2f %8.0f %11.2f %11.3f %12.2f" $type $corner $length [expr {$vt * 1e3}] [expr {$ioff * 1e12}] [expr {$ion * 1e6}] $sigma]
}

puts ""
puts "nmos ff 105 C, gate on source, off-current (pA/um) against source level (V)"
puts [format "%8s %6s %s" drain_V l_um [join [lmap level $body_levels {format %9.1f $level}] ""]]
foreach row $body_rows {
    lassign $row drain length currents
    puts [format "%8.2f %6.2f %s" $drain $length [join [lmap current $currents {format %9.1f [expr {$current * 1e12}]}] ""]]
}
