# ==============================================================================
# stability.test  tcltest cases of the stability measurement
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set cases   [file join $here cases]
set command [file join $root scripts stability.tcl]
source [file join $root scripts stability_lib.tcl]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Relative match, so times in seconds are held as tightly as levels in volts
customMatch near {apply {{expected actual} {
    expr {abs($actual - $expected) <= 1e-9 * abs($expected) + 1e-18}
}}}

# Runs the command with the given environment changes (an empty value
# removes the variable) and returns its exit status, output and error text.
# Variables are restored one by one, because unsetting the whole env array
# detaches it from the process environment.
proc run_command {changes args} {
    set saved [array get ::env]
    foreach {name value} $changes {
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set errors [file join [temporaryDirectory] command.err]
    set status 0
    if {[catch {exec [info nameofexecutable] $::command {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    foreach {name value} $changes {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    set channel [open $errors r]
    set text [read $channel]
    close $channel
    return [list $status $output $text]
}

set ramp [stability::read_table [file join $cases stability_ramp.txt]]
set ramp_times [stability::column $ramp time]

# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------

test table-1 {columns and rows of a wrdata table} {
    list [dict keys $ramp] [llength $ramp_times] [lindex [stability::column $ramp wl] 5]
} {{time wl fall wrong rise} 13 5.000000000e-01}

test table-2 {a missing table fails} -body {
    stability::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*missing*}

test table-3 {a garbled table fails} -body {
    stability::read_table [file join $cases stability_garbled.txt]
} -returnCodes error -match glob -result {*line 4 has 2 values*}

test table-4 {an unknown column fails} -body {
    stability::column $ramp dnb
} -returnCodes error -result {waveform table has no column dnb}

test table-5 {a non-numeric entry fails} -setup {
    set path [makeFile " time v\n 0 1.0\n 1e-9 nan\n" nan.txt]
} -body {
    stability::read_table $path
} -cleanup {
    removeFile nan.txt
} -returnCodes error -match glob -result {*holds 'nan'*}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

test crossing-1 {falling crossing between samples} -body {
    stability::crossing $ramp_times [stability::column $ramp fall] 0.6 fall
} -match near -result 4.4e-9

test crossing-2 {a rise is found where it happens} -body {
    stability::crossing $ramp_times [stability::column $ramp wrong] 0.6 rise
} -match near -result 2.5e-9

test crossing-3 {a rise before the fall does not count as the fall} -body {
    stability::crossing $ramp_times [stability::column $ramp wrong] 0.6 fall
} -match near -result 8.375e-9

test crossing-4 {a node that only rises never flips down} -body {
    stability::crossing $ramp_times [stability::column $ramp rise] 0.6 fall
} -returnCodes error -match glob -result {no falling crossing*}

test crossing-5 {a crossing before the start time is ignored} -body {
    stability::crossing $ramp_times [stability::column $ramp fall] 0.6 fall 5e-9
} -returnCodes error -match glob -result {no falling crossing*}

test crossing-6 {an unknown direction fails} -body {
    stability::crossing $ramp_times [stability::column $ramp fall] 0.6 down
} -returnCodes error -match glob -result {*rise or fall*}

test value-1 {linear interpolation} -body {
    stability::value_at $ramp_times [stability::column $ramp fall] 4.25e-9
} -match near -result 0.675

test value-2 {a time outside the table fails} -body {
    stability::value_at $ramp_times [stability::column $ramp fall] 20e-9
} -returnCodes error -match glob -result {*outside the table*}

# ------------------------------------------------------------------------------
# Flip level and write time
# ------------------------------------------------------------------------------

test flip-1 {wordline level at the flip} -body {
    stability::flip_level $ramp wl fall 0.6
} -match near -result 0.44

test flip-2 {wordline level at the flip after a wrong-way swing} -body {
    stability::flip_level $ramp wl wrong 0.6
} -match near -result 0.8375

test flip-3 {a flip in the wrong direction gives no level} -body {
    stability::flip_level $ramp wl rise 0.6
} -returnCodes error -match glob -result {no falling crossing*}

set pulse [dict create \
    time {0 1e-9 2e-9 3e-9 4e-9 5e-9} \
    wl   {0 0 0.45 0.45 0.45 0.45} \
    dn   {0 0 0.40 0.44 0.64 1.08} \
    dnb  {0.7 0.7 0.6 0.5 0.1 0}]

test time-1 {write time from the half-V_WL edge to the node crossing} -body {
    stability::write_time $pulse wl dn 0.45 0.54
} -match near -result 2.0e-9

test time-2 {a node that falls is not a write of 1} -body {
    stability::write_time $pulse wl dnb 0.45 0.54
} -returnCodes error -match glob -result {no rising crossing*}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

test margin-1 {read margin is the flip level above V_WL, in mV} -body {
    stability::margin read 0.52 0.45
} -match near -result 70.0

test margin-2 {write margin is V_WL above the flip level, in mV} -body {
    stability::margin write 0.38 0.45
} -match near -result 70.0

test margin-3 {a read flip below V_WL is a negative margin} -body {
    stability::margin read 0.42 0.45
} -match near -result -30.0

test margin-4 {an unknown kind fails} -body {
    stability::margin hold 0.42 0.45
} -returnCodes error -match glob -result {*read or write*}

test worst-1 {smaller of two, first order} {
    stability::worst {read_rw_mv 30.0 write_w_mv 10.0}
} {write_w_mv 10.0}

test worst-2 {smaller of two, second order} {
    stability::worst {write_w_mv 10.0 read_rw_mv 30.0}
} {write_w_mv 10.0}

test worst-3 {negative margins beat positive ones in any order} {
    list [stability::worst {a 5 b -3 c 2 d 40}] [stability::worst {d 40 c 2 b -3 a 5}] \
        [stability::worst {c 2 a 5 d 40 b -3}]
} {{b -3} {b -3} {b -3}}

test worst-4 {a missing margin fails} -body {
    stability::worst {a 5 b {}}
} -returnCodes error -match glob -result {*not a number*}

test worst-5 {nothing to compare fails} -body {
    stability::worst {}
} -returnCodes error -result {no margins to compare}

# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

test log-1 {a clean log passes} {
    stability::check_log [read_case stability_good.log]
} {}

test log-2 {a failed measure fails} -body {
    stability::check_log [read_case stability_failed_measure.log]
} -returnCodes error -match glob -result {*measure*vwl_late*}

test log-3 {timestep too small fails} -body {
    stability::check_log [read_case stability_timestep.log]
} -returnCodes error -match glob -result {*Timestep too small*}

test measures-1 {values of a clean log} -body {
    set values [stability::parse_measures [read_case stability_good.log] {vwl_late vbl_late vrd_late}]
    list [dict get $values vwl_late] [dict get $values vbl_late] [dict get $values vrd_late]
} -result {4.473921e-01 7.020001e-01 1.049990e+00}

test measures-2 {nan in a garbled log fails} -body {
    stability::parse_measures [read_case stability_garbled.log] {vwl_early vwl_late}
} -returnCodes error -result {measure vwl_late is 'nan', not a number}

test measures-3 {a mangled number fails} -body {
    stability::parse_measures [read_case stability_garbled.log] {vbl_late}
} -returnCodes error -match glob -result {measure vbl_late is*not a number}

test measures-4 {an empty value fails} -body {
    stability::parse_measures [read_case stability_garbled.log] {vrd_early}
} -returnCodes error -match glob -result {measure vrd_early is*}

test measures-5 {a measure that never printed fails} -body {
    stability::parse_measures [read_case stability_garbled.log] {vrd_late}
} -returnCodes error -result {measure vrd_late is missing from the log}

test measures-6 {a repeated measure fails} -body {
    stability::parse_measures "vwl_late = 0.4\nvwl_late = 0.5\n" {vwl_late}
} -returnCodes error -result {measure vwl_late is printed more than once}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

set folder  [makeDirectory run]
set header  [makeFile "* header\n.param vdd=1.08\n" header.spice]
set netlist [makeFile [join {
    ".subckt cell4t BL BLB WLRW WLW VDD VSS" ".ends"
    ".subckt vbl_gen EN VBL IBW IBR VDD VSS" ".ends"
    ".subckt vwl_gen EN VBL VRD IBW VWL VDD VSS" ".ends"
    ".subckt sense_bias EN VWL IBR VRD VBI VBP VDD VSS" ".ends"
    ".subckt wl_driver SEL RW_EN W_EN VWL VSSA WLRW WLW VDD VSS" ".ends"} \n] netlist.spice]
set partial [makeFile ".subckt cell4t BL BLB WLRW WLW VDD VSS\n.ends\n" partial.spice]
set settings [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder \
    SIGNOFF_VDD 1.08 SIGNOFF_CORNER tt]

# Stand-in simulator that copies a case log and writes no tables
proc fake_ngspice {log {status 0}} {
    set bin [makeDirectory bin]
    set path [makeFile "#!/bin/sh\ncat '[file join $::cases $log]'\nexit $status\n" ngspice $bin]
    file attributes $path -permissions 0755
    return $bin
}

test command-1 {a missing variable fails without a figure} -body {
    lassign [run_command [concat $settings {SIGNOFF_HEADER {}}]] status output errors
    list $status [string match *SIGNOFF_HEADER* $errors] [string match *margin_mv* $output]
} -result {1 1 0}

test command-2 {a missing header file fails} -body {
    lassign [run_command [concat $settings [list SIGNOFF_HEADER [file join $folder nokit.lib]]]] \
        status output errors
    list $status [string match *missing* $errors] [string match *margin_mv* $output]
} -result {1 1 0}

test command-3 {a netlist without the generators fails} -body {
    lassign [run_command [concat $settings [list SIGNOFF_NETLIST $partial]]] status output errors
    list $status [string match {*no subcircuit vbl_gen*} $errors] [string match *margin_mv* $output]
} -result {1 1 0}

test command-4 {a garbled simulator log fails} -body {
    set bin [fake_ngspice stability_garbled.log]
    lassign [run_command [concat $settings [list PATH $bin:$env(PATH)]]] status output errors
    list $status [string match {*not a number*} $errors] [string match *margin_mv* $output]
} -result {1 1 0}

test command-5 {a clean log without its waveform tables fails} -body {
    set bin [fake_ngspice stability_good.log]
    lassign [run_command [concat $settings [list PATH $bin:$env(PATH)]]] status output errors
    list $status [string match {*ramps.txt is missing*} $errors] [string match *margin_mv* $output]
} -result {1 1 0}

test command-6 {a simulator that exits with an error fails} -body {
    set bin [fake_ngspice stability_good.log 1]
    lassign [run_command [concat $settings [list PATH $bin:$env(PATH)]]] status output errors
    list $status [string match {*exited with an error*} $errors] [string match *margin_mv* $output]
} -result {1 1 0}

test command-7 {a bad ramp time is refused} -body {
    lassign [run_command $settings -5] status output errors
    list $status [string match *usage* $errors]
} -result {1 1}

cleanupTests
