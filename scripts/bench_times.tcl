#!/usr/bin/env tclsh
# ==============================================================================
# bench_times.tcl  wall time of every bench run of a sign-off
# ==============================================================================
# Each run folder holds its deck (run.sp, or header.spice for a command bench)
# and its log; the log's last write ends the run.

if {[llength $argv] != 1} {
    puts stderr "usage: bench_times.tcl SPEC_FOLDER"
    exit 2
}
set folder [lindex $argv 0]
if {![file isdirectory $folder]} {
    puts stderr "bench_times.tcl: no folder $folder"
    exit 1
}

set benches [lsort [glob -nocomplain -type d -directory $folder *]]
if {[llength $benches] == 0} {
    puts stderr "bench_times.tcl: $folder holds no bench"
    exit 1
}

puts [format "%-12s %6s %10s %10s" bench runs total_s longest_s]
set grand 0
foreach bench $benches {
    set runs 0
    set total 0
    set longest 0
    foreach run [glob -nocomplain -type d -directory $bench *] {
        set start {}
        foreach name {run.sp header.spice} {
            if {[file exists [file join $run $name]]} { set start [file mtime [file join $run $name]] }
        }
        set stop {}
        foreach name {run.log command.log} {
            if {[file exists [file join $run $name]]} { set stop [file mtime [file join $run $name]] }
        }
        if {$start eq "" || $stop eq ""} {
            puts stderr "bench_times.tcl: $run has no deck or no log"
            exit 1
        }
        set seconds [expr {$stop - $start}]
        incr runs
        incr total $seconds
        if {$seconds > $longest} { set longest $seconds }
    }
    incr grand $total
    puts [format "%-12s %6d %10d %10d" [file tail $bench] $runs $total $longest]
}
puts [format "%-12s %6s %10d" all "" $grand]
