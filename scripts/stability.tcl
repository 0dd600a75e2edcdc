#!/usr/bin/env tclsh
# ==============================================================================
# stability.tcl  read and write stability of the latch cell
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] stability_lib.tcl]

proc fail {message} {
    puts stderr "stability: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "environment variable $name is not set"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file isfile $env($name)] || ![file readable $env($name)]} {
        fail "$name file '$env($name)' is missing or unreadable"
    }
}
if {![file isdirectory $env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR '$env(SIGNOFF_DIR)' is not a directory"
}
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd < 0.5 || $vdd > 2.0} {
    fail "SIGNOFF_VDD '$vdd' is not a supply voltage"
}

# The cell regenerates on nanoamperes at ss and -40 C, so a ramp is only
# quasi-static at about 1 ms. It costs little, because the step limit follows
# the ramp. A ramp time can be given to show that halving it moves nothing.
set ramp_ns    1e6
set ramp_steps 2000
if {[llength $argv] > 1 || ([llength $argv] == 1
        && (![string is double -strict [lindex $argv 0]] || [lindex $argv 0] <= 0))} {
    fail "usage: tclsh scripts/stability.tcl ?ramp_ns?"
}
if {[llength $argv] == 1} {
    set ramp_ns [lindex $argv 0]
}

set channel [open $env(SIGNOFF_NETLIST) r]
set netlist [read $channel]
close $channel
foreach cell {cell4t vbl_gen vwl_gen sense_bias wl_driver} {
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $netlist]} {
        fail "netlist $env(SIGNOFF_NETLIST) has no subcircuit $cell"
    }
}

# ------------------------------------------------------------------------------
# Timing (ns)
# ------------------------------------------------------------------------------

set preset_at  10.0
set settle_at  30.0
set pulse_at   45.0
set pulse_ns   20.0
set pulse_end  75.0
set ramp_at    300.0
set edge_ns    0.05
set pace_ns    0.2
set ramp_end   [expr {$ramp_at + $ramp_ns}]
set half       [expr {$vdd / 2.0}]

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# Each entry: instance, ramped wordline, bitline level for BL and BLB,
# stored value, falling node at the flip.
set cells {
    read_rw  xrr WLRW vrd vrd 0 dnb
    read_w   xrw WLW  vrd vrd 1 dn
    write_rw xwr WLRW vbl vdd 0 dnb
    write_w  xww WLW  vdd vbl 1 dn
}

proc instance_lines {instance ramped value vdd ramp_at ramp_end} {
    set ramp [format {pwl(0 0 %gn 0 %gn %g)} $ramp_at $ramp_end $vdd]
    set lines {}
    foreach port {WLRW WLW} {
        set net [string tolower $port]_$instance
        if {$port eq $ramped} {
            lappend lines "v${net} s${net} 0 $ramp"
        } else {
            lappend lines "v${net} s${net} 0 0"
        }
        lappend lines "r${net} s${net} ${net} 100"
    }
    foreach port {bl blb} {
        lappend lines "v${port}_$instance s${port}_$instance 0 {vdd}"
        lappend lines "r${port}_$instance s${port}_$instance ${port}_$instance 100"
    }
    lappend lines "$instance bl_$instance blb_$instance wlrw_$instance wlw_$instance vdd 0 cell4t"
    if {$value} {
        lappend lines ".ic v($instance.dn)=$vdd v($instance.dnb)=0"
    } else {
        lappend lines ".ic v($instance.dn)=0 v($instance.dnb)=$vdd"
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
set preamble [list \
    ".include [file normalize $env(SIGNOFF_HEADER)]" \
    ".include [file normalize $env(SIGNOFF_NETLIST)]" \
    ".option method=gear reltol=1e-4" \
    "" \
    "vdd vdd 0 {vdd}" \
    ""]

# The ramp cells come first in both circuits. Every circuit load restarts the
# mismatch generator from the same seed, so the second circuit then holds
# exactly the cells of the first and no cell shares a draw with a generator.
set ramp_cells {}
set ramp_saves {}
set ramp_columns {}
foreach {name instance ramped bl blb value falling} $cells {
    lappend ramp_cells {*}[instance_lines $instance $ramped $value $vdd $ramp_at $ramp_end] ""
    set rising [expr {$falling eq "dn" ? "dnb" : "dn"}]
    set wordline [string tolower $ramped]_$instance
    lappend ramp_saves "v($wordline)" "v($instance.$falling)" "v($instance.$rising)"
    lappend ramp_columns ${name}_wl v($wordline) ${name}_fall v($instance.$falling) \
        ${name}_rise v($instance.$rising)
}

proc table_lines {file columns} {
    set lines {}
    foreach {name vector} $columns {
        lappend lines "let $name = $vector"
    }
    lappend lines "wrdata $file [join [dict keys $columns]]"
    return $lines
}

# Ramp circuit
set ramps [list "* stability of cell4t, wordline ramps at corner $corner" \
    {*}$preamble {*}$ramp_cells ".end"]

# Generators, write pulse from a wordline driver on the V_WL rail
# A flat source with a corner every pace_ns across the pulse keeps the time
# step short there. A global step limit would do the same over the whole
# settling time and double the run.
set pace {}
for {set step 0} {$step * $pace_ns <= $pulse_ns + 5.0} {incr step} {
    lappend pace [format %gn [expr {$pulse_at + $step * $pace_ns}]] 0
}
proc pulse_source {start width} {
    global edge_ns
    format {pwl(0 0 %gn 0 %gn {vdd} %gn {vdd} %gn 0)} $start [expr {$start + $edge_ns}] \
        [expr {$start + $width}] [expr {$start + $width + $edge_ns}]
}

# The generators start enabled from their operating point. The write cell
# hangs on the V_BL rail and its BLB is
# held at 0 for the first 10 ns, so the cell starts holding 0 whatever
# the operating point found.
set deck [list "* stability of cell4t, generators and write pulse at corner $corner" \
    {*}$preamble {*}$ramp_cells \
    "ven sen 0 {vdd}" \
    "ren sen en 100" \
    "xvbl en vbl ibw ibr vdd 0 vbl_gen" \
    "xvwl en vbl vrd ibw vwl vdd 0 vwl_gen" \
    "xbias en ibr vrd vpc vbi vbp vdd 0 sense_bias" \
    "" \
    "vpace pace 0 pwl(0 0 [join $pace])" \
    "rpace pace 0 1k" \
    "vsel ssel 0 [pulse_source $pulse_at $pulse_ns]" \
    "rsel ssel sel 100" \
    "rrwen ssel rw_en 100" \
    "rwen w_en 0 100" \
    "xdrv sel rw_en w_en vwl 0 wlrw_xfl wlw_xfl vdd 0 wl_driver" \
    [format {vblb_xfl sblb_xfl 0 pwl(0 0 %gn 0 %gn {vdd})} $preset_at [expr {$preset_at + $edge_ns}]] \
    "rblb_xfl sblb_xfl blb_xfl 100" \
    "xfl vbl blb_xfl wlrw_xfl wlw_xfl vdd 0 cell4t" \
    ""]
set pulse_columns {flip_wl v(wlrw_xfl) flip_dn v(xfl.dn) flip_dnb v(xfl.dnb)}

# First circuit: the generators settle and the rails are read before any
# wordline moves, then the write pulse.
set early [expr {$settle_at - 10.0}]
lappend deck ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
    "option numdgt=9" "save v(vwl) v(vbl) v(vrd) [join [dict values $pulse_columns]]" \
    [format {tran %gn %gn 0 %gn} 0.05 $pulse_end 1.0]
foreach rail {vwl vbl vrd} {
    lappend deck "meas tran ${rail}_early find v($rail) at=${early}n" \
        "meas tran ${rail}_late find v($rail) at=${settle_at}n" \
        "set ${rail}_level = \$&${rail}_late"
}
lappend deck {*}[table_lines pulse.txt $pulse_columns]

# Second circuit: quasi-static wordline ramps with the bitlines at the rail
# levels. Only the step limit follows the ramp, because the integrator takes
# long steps on the linear ramp and short ones at each flip.
lappend deck "source ramps.sp"
foreach {name instance ramped bl blb value falling} $cells {
    if {$bl ne "vdd"} {
        lappend deck "alter vbl_$instance dc = \$${bl}_level"
    }
    if {$blb ne "vdd"} {
        lappend deck "alter vblb_$instance dc = \$${blb}_level"
    }
}
lappend deck "save [join $ramp_saves]" \
    [format {tran %gn %gn 0 %gn} 0.05 [expr {$ramp_end + 1.0}] [expr {$ramp_ns / $ramp_steps}]] \
    {*}[table_lines ramps.txt $ramp_columns] "echo stability_done = 1" ".endc" ".end"

set directory [file normalize $env(SIGNOFF_DIR)]
foreach {file lines} [list stability.sp $deck ramps.sp $ramps] {
    set channel [open [file join $directory $file] w]
    puts $channel [join $lines \n]
    close $channel
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

set pulse_path [file join $directory pulse.txt]
set ramps_path [file join $directory ramps.txt]
set log_path   [file join $directory stability.log]
file delete $pulse_path $ramps_path $log_path
cd $directory
# A flip on a slow ramp can collapse the time step. The ramp run is then
# repeated once with a step limit four times finer, which changes no level.
set ramp_step [expr {$ramp_ns / $ramp_steps}]
foreach attempt {1 2} {
    set status [catch {exec ngspice -b stability.sp >& $log_path} message]
    if {![file isfile $log_path]} {
        fail "ngspice left no log: $message"
    }
    set channel [open $log_path r]
    set log [read $channel]
    close $channel
    if {$attempt == 2 || ![regexp {[Tt]imestep too small} $log]} break

    set channel [open stability.sp r]
    set text [read $channel]
    close $channel
    set old [format {tran %gn %gn 0 %gn} 0.05 [expr {$ramp_end + 1.0}] $ramp_step]
    set new [format {tran %gn %gn 0 %gn} 0.05 [expr {$ramp_end + 1.0}] [expr {$ramp_step / 4.0}]]
    if {[string first $old $text] < 0} {
        fail "the ramp analysis line is not in stability.sp"
    }
    set channel [open stability.sp w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
    file delete $pulse_path $ramps_path
}
if {$status} {
    fail "ngspice exited with an error, see $log_path: [lindex [split $message \n] 0]"
}
if {[catch {stability::check_log $log} message]} {
    fail "$message (in $log_path)"
}

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

set measure_names {stability_done}
foreach rail {vwl vbl vrd} {
    lappend measure_names ${rail}_early ${rail}_late
}
if {[catch {stability::parse_measures $log $measure_names} measures]} {
    fail "$measures (in $log_path)"
}

# A rail still moving means the generator has not settled in the allotted time.
foreach rail {vwl vbl vrd} {
    set drift [expr {abs([dict get $measures ${rail}_late] - [dict get $measures ${rail}_early])}]
    if {$drift > 1e-3} {
        fail [format "%s moved %.1f mV in the last 10 ns before the ramps, not settled" $rail [expr {$drift * 1e3}]]
    }
    set level($rail) [dict get $measures ${rail}_late]
    if {$level($rail) <= 0.0 || $level($rail) >= $vdd} {
        fail [format "%s is %.4f V, outside 0 to VDD" $rail $level($rail)]
    }
}

# Any other error in the tables (a short run, a missing column) ends here,
# so a bad run never prints a figure.
try {
    # ------------------------------------------------------------------------------
    # Margins
    # ------------------------------------------------------------------------------

    if {[catch {stability::read_table $ramps_path} table]} {
        fail $table
    }
    set times [stability::column $table time]
    set ramp_start [expr {$ramp_at * 1e-9}]

    set margins {}
    foreach {name instance ramped bl blb value falling} $cells {
        set high [stability::value_at $times [stability::column $table ${name}_fall] $ramp_start]
        set low  [stability::value_at $times [stability::column $table ${name}_rise] $ramp_start]
        if {$high <= $half || $low >= $half} {
            fail [format "%s cell lost its stored %d before the ramp (%s at %.3f V, other node at %.3f V)" \
                $name $value $falling $high $low]
        }
        if {[catch {stability::flip_level $table ${name}_wl ${name}_fall $half $ramp_start} flip]} {
            fail "$name cell never flipped on its wordline ramp: $flip"
        }
        dict set margins ${name}_mv [stability::margin [lindex [split $name _] 0] $flip $level(vwl)]
    }
    set margin [lindex [stability::worst $margins] 1]

    # ------------------------------------------------------------------------------
    # Write time
    # ------------------------------------------------------------------------------

    # DN follows WL_RW up to V_WL before the flip, so a V_WL above VDD/2 would
    # pass the flip threshold without any flip.
    if {$level(vwl) >= $half} {
        fail [format "V_WL %.3f V is above VDD/2, so the DN crossing cannot mark the flip" $level(vwl)]
    }
    if {[catch {stability::read_table $pulse_path} table]} {
        fail $table
    }
    set times [stability::column $table time]
    set pulse_start [expr {($pulse_at - 1.0) * 1e-9}]
    set dn  [stability::value_at $times [stability::column $table flip_dn] $pulse_start]
    set dnb [stability::value_at $times [stability::column $table flip_dnb] $pulse_start]
    if {$dn >= $half || $dnb <= $half} {
        fail [format "write pulse cell holds no 0 before its pulse (DN %.3f V, DNB %.3f V)" $dn $dnb]
    }
    if {[catch {stability::write_time $table flip_wl flip_dn $level(vwl) $half $pulse_start} flip_time]} {
        fail "write pulse cell never flipped: $flip_time"
    }
    if {$flip_time > $pulse_ns * 1e-9} {
        fail "write pulse cell flipped only after its pulse ended"
    }
    set final_dn  [lindex [stability::column $table flip_dn] end]
    set final_dnb [lindex [stability::column $table flip_dnb] end]
    if {$final_dn <= $half || $final_dnb >= $half} {
        fail [format "write pulse cell fell back (DN %.3f V, DNB %.3f V at the end)" $final_dn $final_dnb]
    }
} on error {message} {
    fail $message
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

foreach {name value} [list \
        margin_mv   [format %.2f $margin] \
        excess_mv   [format %.2f [expr {$margin - 20.0}]] \
        flip_ns     [format %.4f [expr {$flip_time * 1e9}]] \
        read_rw_mv  [format %.2f [dict get $margins read_rw_mv]] \
        read_w_mv   [format %.2f [dict get $margins read_w_mv]] \
        write_rw_mv [format %.2f [dict get $margins write_rw_mv]] \
        write_w_mv  [format %.2f [dict get $margins write_w_mv]] \
        vwl_v       [format %.4f $level(vwl)] \
        vbl_v       [format %.4f $level(vbl)] \
        vrd_v       [format %.4f $level(vrd)]] {
    puts [format "%-11s = %s" $name $value]
}
