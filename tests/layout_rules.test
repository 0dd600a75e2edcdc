# ==============================================================================
# layout_rules.test  tcltest cases of the LU.b and wide-spacing script
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# Run alone, the scratch files go to the system temporary directory
if {"-tmpdir" ni $argv} {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] layout_rules_test_[pid]]
    file mkdir $scratch
    configure -tmpdir $scratch
}

set here    [file dirname [file normalize [info script]]]
set cases   [file join $here cases]
set script  [file join [file dirname $here] scripts layout_rules.tcl]
set work    [makeDirectory layout_rules_work]
source [file join $here gds_case.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Runs the script: returns {exit-status output error-text}.
proc run {args} {
    set errors [file join $::work run.err]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2> $errors} output options]} {
        # exec adds its own line to the output of a failing command
        regsub {\n?child process exited abnormally$} $output {} output
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status -1
        }
    }
    set channel [open $errors r]
    set text [read $channel]
    close $channel
    return [list $status [string trim $output] [string trim $text]]
}

proc gds_of {case} {
    set path [file join $::work $case.gds]
    gds_case::write [file join $::cases $case.txt] $path
    return $path
}

proc run_case {case args} {
    run {*}$args [gds_of $case]
}

# Violation lines as {rule layer x y}, then the summary lines
proc digest {output} {
    set result {}
    foreach line [split $output \n] {
        if {[string match summary* $line]} {
            lappend result [regsub -all {\s+} $line { }]
        } else {
            lappend result [lrange $line 0 3]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

test lu-pass {N+ within 20 um of a tie, one bar exactly at 20 um} -body {
    lassign [run_case layout_lu_pass] status output
    list $status [lindex [digest $output] 0]
} -result {0 {summary LU.b 0 violations largest distance 20.000 um}}

test lu-fail {far corner of an N+ strip 20.591 um from the tie} -body {
    lassign [run_case layout_lu_fail] status output
    list $status {*}[lrange [digest $output] 0 1]
} -result {2 {LU.b N+ 20.000 12.000} {summary LU.b 1 violations largest distance 20.591 um}}

test lu-no-tie {N+ with no tie, pSD active in NWell being no tie} -body {
    lassign [run_case layout_lu_no_tie] status output
    list $status {*}[lrange [digest $output] 0 1]
} -result {2 {LU.b N+ 1.000 1.000} {summary LU.b 1 violations largest distance none (no substrate tie)}}

# ------------------------------------------------------------------------------
# Wide-line spacing by metal group
# ------------------------------------------------------------------------------

test m1-pass {0.22 um beside a wide Metal1 line} -body {
    lassign [run_case layout_m1_pass] status output
    list $status [lindex [digest $output] end]
} -result {0 {summary wide-space 0 violations smallest space (um) Metal1 0.220, Metal2 none, Metal3 none, Metal4 none, Metal5 none, TopMetal2 none}}

test m1-fail {0.20 um beside a wide Metal1 line} -body {
    lassign [run_case layout_m1_fail] status output
    list $status [lindex [digest $output] 0]
} -result {2 {M1.e Metal1 0.600 2.500}}

test mn-pass {0.24 um beside wide lines on Metal2 to Metal5} -body {
    lassign [run_case layout_mn_pass] status output
    list $status [lindex [digest $output] end]
} -result {0 {summary wide-space 0 violations smallest space (um) Metal1 none, Metal2 0.240, Metal3 0.240, Metal4 0.240, Metal5 0.240, TopMetal2 none}}

test mn-fail {0.23 um beside wide lines on Metal2 to Metal5} -body {
    lassign [run_case layout_mn_fail] status output
    list $status {*}[lrange [digest $output] 0 3]
} -result {2 {M2.e Metal2 0.615 2.500} {M3.e Metal3 0.615 2.500} {M4.e Metal4 0.615 2.500} {M5.e Metal5 0.615 2.500}}

test ten-pass {0.6 um beside 12 um lines over 20 um} -body {
    lassign [run_case layout_ten_pass] status output
    list $status [lindex [digest $output] end]
} -result {0 {summary wide-space 0 violations smallest space (um) Metal1 0.600, Metal2 none, Metal3 0.600, Metal4 none, Metal5 none, TopMetal2 none}}

test ten-fail {0.5 um beside 12 um lines over 20 um} -body {
    lassign [run_case layout_ten_fail] status output
    list $status {*}[digest $output]
} -result {2 {M1.f Metal1 12.250 10.000} {M3.f Metal3 12.250 10.000} {summary LU.b 0 violations no N+ active outside a well} {summary wide-space 2 violations smallest space (um) Metal1 0.500, Metal2 none, Metal3 0.500, Metal4 none, Metal5 none, TopMetal2 none}}

test tm2-pass {5 um beside a 6 um TopMetal2 line over 60 um} -body {
    lassign [run_case layout_tm2_pass] status output
    list $status [lindex [digest $output] end]
} -result {0 {summary wide-space 0 violations smallest space (um) Metal1 none, Metal2 none, Metal3 none, Metal4 none, Metal5 none, TopMetal2 5.000}}

test tm2-fail {4.5 um beside a 6 um TopMetal2 line over 60 um} -body {
    lassign [run_case layout_tm2_fail] status output
    list $status [lindex [digest $output] 0]
} -result {2 {TM2.bR TopMetal2 8.250 30.000}}

# ------------------------------------------------------------------------------
# Thresholds: exactly at the limit on the left, one grid step over at x = 100
# ------------------------------------------------------------------------------

foreach {name case expected} {
    width-m1  layout_width_m1  {M1.e Metal1 100.405 2.500}
    width-mn  layout_width_mn  {M2.e Metal2 100.495 2.500}
    width-ten layout_width_ten {M1.f Metal1 110.255 10.000}
    width-tm2 layout_width_tm2 {TM2.bR TopMetal2 107.005 30.000}
    run-m1    layout_run_m1    {M1.e Metal1 100.600}
    run-mn    layout_run_mn    {M4.e Metal4 100.600}
    run-ten   layout_run_ten   {M2.f Metal2 112.250}
    run-tm2   layout_run_tm2   {TM2.bR TopMetal2 108.000}
} {
    test $name "$case: only the structure over the threshold fails" -body {
        lassign [run_case $case] status output
        set lines [digest $output]
        list $status [llength $lines] [lrange [lindex $lines 0] 0 [llength $expected]-1] \
            [regexp {wide-space 1 violations} [lindex $lines end]]
    } -result [list 2 3 $expected 1]
}

# ------------------------------------------------------------------------------
# Hierarchy and shapes
# ------------------------------------------------------------------------------

test hierarchy {mirrored reference turned by 90 degrees} -body {
    lassign [run_case layout_hierarchy] status output
    list $status {*}[lrange [digest $output] 0 2]
} -result {2 {LU.b N+ 62.000 2.000} {M1.e Metal1 52.500 0.600} {summary LU.b 1 violations largest distance 21.095 um}}

test array {array of three lines with two narrow gaps} -body {
    lassign [run_case layout_array] status output
    list $status {*}[lrange [digest $output] 0 1]
} -result {2 {M2.e Metal2 0.600 2.500} {M2.e Metal2 1.300 2.500}}

test top-named {-top picks the leaf, whose N+ has no tie} -body {
    lassign [run_case layout_hierarchy -top LEAF] status output
    list $status {*}[lrange [digest $output] 0 1]
} -result {2 {LU.b N+ 1.000 11.000} {M1.e Metal1 0.600 2.500}}

test path {flush path as a wide line} -body {
    lassign [run_case layout_path] status output
    list $status [lindex [digest $output] 0]
} -result {2 {M1.e Metal1 0.600 2.500}}

# ------------------------------------------------------------------------------
# Bad input: exit 1, a message and no count
# ------------------------------------------------------------------------------

proc refused {result pattern} {
    lassign $result status output message
    list $status [expr {$output eq ""}] [string match $pattern $message]
}

test missing-file {a GDS file that does not exist} -body {
    refused [run [file join $work absent.gds]] "*missing or unreadable*"
} -result {1 1 1}

test garbled-file {a text file given as GDS} -body {
    set path [makeFile "this is no stream\n" garbled.gds $work]
    refused [run $path] "*not a GDSII stream*"
} -result {1 1 1}

test truncated-file {the first half of a good stream} -body {
    set channel [open [gds_of layout_m1_fail] rb]
    set bytes [read $channel]
    close $channel
    set path [file join $work truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $channel
    refused [run $path] "*truncated*"
} -result {1 1 1}

test truncated-record {a stream cut at a record boundary before ENDLIB} -body {
    set channel [open [gds_of layout_m1_fail] rb]
    set bytes [read $channel]
    close $channel
    set path [file join $work cut.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 end-4]
    close $channel
    refused [run $path] "*no ENDLIB*"
} -result {1 1 1}

test no-top-cell {two cells that reference each other} -body {
    refused [run_case layout_no_top] "*no top cell*"
} -result {1 1 1}

test unknown-top {-top names a cell the stream lacks} -body {
    refused [run_case layout_m1_fail -top NOCELL] "*no cell NOCELL*"
} -result {1 1 1}

test no-shapes {nothing on a measured layer} -body {
    refused [run_case layout_no_shapes] "*no shape on any measured layer*"
} -result {1 1 1}

test diagonal {a 45 degree edge on Metal1} -body {
    refused [run_case layout_diagonal] "*not Manhattan*"
} -result {1 1 1}

test off-grid {a Metal1 edge off the 5 nm grid} -body {
    refused [run_case layout_off_grid] "*off the 5 nm grid*"
} -result {1 1 1}

test round-path {a round-ended path on Metal1} -body {
    refused [run_case layout_round_path] "*round ends*"
} -result {1 1 1}

test layer-map-missing {a layer map of a kit that is not there} -body {
    refused [run_case layout_m1_fail -lyp [file join $work nokit sg13g2.lyp]] "*layer map*missing*"
} -result {1 1 1}

test layer-map-short {a layer map without Metal1} -body {
    set path [makeFile {<layer-properties>
 <properties><name>Activ.drawing</name><source>1/0</source></properties>
</layer-properties>} short.lyp $work]
    refused [run_case layout_m1_fail -lyp $path] "*has no layer*"
} -result {1 1 1}

test no-pdk-root {PDK_ROOT unset and no layer map given} -body {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
    try {
        refused [run_case layout_m1_fail] "*PDK_ROOT*"
    } finally {
        array set ::env $saved
    }
} -result {1 1 1}

test usage {no GDS named} -body {
    refused [run] "*usage*"
} -result {1 1 1}

cleanupTests
