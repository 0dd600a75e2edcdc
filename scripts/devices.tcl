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

# ------------------------------------------------------------------------------
# Candidate cells at ss, -40 C, 1.08 V and in retention at ff, 105 C, 1.32 V
# ------------------------------------------------------------------------------
# Each cell is placed as the generators would place it: the bitlines at the
# read level of sense_bias and at V_BL (their levels at ss in the stability
# bench), V_WL 40 mV under the cell's own read trip. The trips come from a
# 200 us wordline ramp, since the cell regenerates on nanoamperes at ss.

set cell_sizes {
    4 0.3 2   0.85
    2 0.6 2   0.85
    6 0.3 2   0.85
    8 0.5 2   0.85
    3 0.2 2   0.85
    4 0.3 2.4 0.7
    4 0.3 1.6 1.06
}
set read_level  0.98
set write_level 0.79
set read_room   0.040

proc cell_lines {wp lp wn ln} {
    list ".subckt trial BL BLB WLRW WLW VDD" \
        "xmp1 dn dnb blb vdd sg13_lv_pmos w=${wp}u l=${lp}u ng=1 m=1" \
        "xmn1 dn dnb wlrw 0 sg13_lv_nmos w=${wn}u l=${ln}u ng=1 m=1" \
        "xmp2 dnb dn bl vdd sg13_lv_pmos w=${wp}u l=${lp}u ng=1 m=1" \
        "xmn2 dnb dn wlw 0 sg13_lv_nmos w=${wn}u l=${ln}u ng=1 m=1" ".ends"
}

proc run_deck {path lines} {
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    catch {exec ngspice -b $path 2>@1} text
    return $text
}

set cell_rows {}
foreach {wp lp wn ln} $cell_sizes {
    set tag [string map {. p} "${wp}_${lp}_${wn}_${ln}"]
    set slow [list "* cell $tag" \
        ".lib $pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" \
        ".temp -40" "vdd vdd 0 1.08" {*}[cell_lines $wp $lp $wn $ln]]

    # Trips
    set lines [list {*}$slow "vrd rd 0 $read_level" "vbl wb 0 $write_level" \
        "vramp ramp 0 pwl(0 0 200u 0.7)" \
        "xr rd rd ramp 0 vdd trial" "xw wb vdd ramp 0 vdd trial" \
        ".ic v(xr.dn)=0 v(xr.dnb)=$read_level v(xw.dn)=0 v(xw.dnb)=$write_level" \
        ".control" "set num_threads=1" "tran 50n 200u 0 100n" \
        "meas tran trip_read find v(ramp) when v(xr.dnb)=[expr {$read_level / 2}] fall=1" \
        "meas tran trip_write find v(ramp) when v(xw.dnb)=[expr {$write_level / 2}] fall=1" \
        ".endc" ".end"]
    set text [run_deck $work/cell-$tag-trips.sp $lines]
    set trip_read  [measure $text trip_read]
    set trip_write [measure $text trip_write]
    set vwl [expr {$trip_read - $read_room}]

    # Read current, threshold with body effect at the V_WL source, write flip
    set lines [list {*}$slow "vrd rd 0 $read_level" "vbl wb 0 $write_level" \
        "vwl wl 0 $vwl" "vsense ic 0 0" "xi rd rd wl ic vdd trial" \
        ".ic v(xi.dn)=0 v(xi.dnb)=$read_level" \
        "vgate g 0 0" "vsource s 0 $vwl" "xt vdd g s 0 sg13_lv_nmos w=${wn}u l=${ln}u ng=1 m=1" \
        "vpulse p 0 pwl(0 0 1n 0 1.05n $vwl 11n $vwl 11.05n 0)" "xf wb vdd p 0 vdd trial" \
        ".ic v(xf.dn)=0 v(xf.dnb)=$write_level" \
        ".control" "set num_threads=1" \
        "dc vgate 0 1.08 1m" \
        "meas dc vgate_t when i(vsource)=[expr {1e-7 * $wn / $ln}]" \
        "tran 5p 20n 0 20p uic" \
        "meas tran read_current find i(vsense) at=19n" \
        "meas tran flip trig v(p) val=0.16 rise=1 targ v(xf.dn) val=0.54 rise=1" \
        ".endc" ".end"]
    set text [run_deck $work/cell-$tag-read.sp $lines]
    set vt_body [expr {[measure $text vgate_t] - $vwl}]
    set read_current [expr {abs([measure $text read_current])}]
    set flip [measure $text flip]

    # Retention: bitlines at 0.6 V, VSSA at 0.30 V, current into VSSA
    set lines [list "* retention $tag" \
        ".lib $pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff" \
        ".temp 105" "vdd vdd 0 1.32" {*}[cell_lines $wp $lp $wn $ln] \
        "vbl bl 0 0.6" "vssa ssa 0 0.30" "xc bl bl ssa ssa vdd trial" \
        ".nodeset v(xc.dn)=0.3 v(xc.dnb)=0.6" \
        ".control" "set num_threads=1" "op" "print i(vssa)" ".endc" ".end"]
    set text [run_deck $work/cell-$tag-retention.sp $lines]
    if {![regexp -line {^i\(vssa\)\s*=\s*(\S+)} $text -> leak] || ![string is double -strict $leak]} {
        puts stderr "devices.tcl: no retention current in $work/cell-$tag-retention.sp"
        exit 1
    }
    lappend cell_rows [list $wp $lp $wn $ln $trip_read $trip_write $vwl $vt_body $read_current $flip [expr {abs($leak)}]]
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

puts ""
puts "cells at ss, -40 C, 1.08 V (bitlines at $read_level V and $write_level V, V_WL [expr {$read_room * 1e3}] mV under the read trip); retention at ff, 105 C, 1.32 V"
puts [format "%-13s %-13s %8s %8s %8s %8s %9s %8s %9s" pmos_um nmos_um trip_rd trip_wr vwl vt_body ic_uA flip_ns leak_nA]
foreach row $cell_rows {
    lassign $row wp lp wn ln trip_read trip_write vwl vt_body read_current flip leak
    puts [format "%-13s %-13s %8.4f %8.4f %8.4f %8.4f %9.3f %8.3f %9.2f" "$wp x $lp" "$wn x $ln" \
        $trip_read $trip_write $vwl $vt_body [expr {$read_current * 1e6}] [expr {$flip * 1e9}] [expr {$leak * 1e9}]]
}

