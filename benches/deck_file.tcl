# ==============================================================================
# deck_file.tcl  writes a typed-out include of a bench, or fails
# ==============================================================================

# Writes lines to output; on any error names the script and exits with 1
proc write_deck {script output lines} {
    if {[catch {
        set channel [open $output w]
        puts $channel [join $lines \n]
        close $channel
    } message]} {
        puts stderr "$script: $message"
        exit 1
    }
}
