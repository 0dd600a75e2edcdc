#!/usr/bin/env tclsh
# ==============================================================================
# all.tcl  runs every tcltest file of the project
# ==============================================================================

package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -tmpdir [file join [pwd] build tests] -file *.test {*}$argv
file mkdir [tcltest::configure -tmpdir]

# runAllTests returns true when any file had a failing test or did not run.
exit [expr {[tcltest::runAllTests] ? 1 : 0}]
