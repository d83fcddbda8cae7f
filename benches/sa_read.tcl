#!/usr/bin/env tclsh
# ============================================================================
# sa_read.tcl                  Runs sa_read, repeating a stopped transient
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice_run.tcl]
set spice::bench sa_read

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# A balanced latch decision can stop ngspice with "timestep too small" on
# one time grid and pass on the next, and sa_read makes 24 decisions in one
# process. A run that stops is repeated once on each finer step cap.
set stepCaps {5n 3n 2n}
set figureLine {^[a-z][a-z0-9_]* = [-+0-9.eE]+$}
set noteLine {^(race at|weak read|read at|DONE after|DOUT crossings|race time|rest voltage|line time constant|intact oxide|VBN move)}

set header  [spice::need_file [spice::need SIGNOFF_HEADER]]
set netlist [spice::need_file [spice::need SIGNOFF_NETLIST]]
set rundir  [file normalize [spice::need SIGNOFF_DIR]]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set channel [open [file join $root benches sa_read.sp]]
set bench [read $channel]
close $channel
set lines [split $bench \n]
set body [join [lrange $lines 1 end] \n]
set core [file join $root benches sa_core.sp]
if {![regsub -line {^\.include benches/sa_core\.sp$} $body ".include $core" body]} {
    spice::fail "benches/sa_read.sp does not include benches/sa_core.sp"
}
if {![regexp -line {^let stepcap\s+= \S+$} $body]} {
    spice::fail "benches/sa_read.sp sets no stepcap"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc sa_read_deck {cap} {
    global body lines header netlist rundir
    regsub -line {^let stepcap\s+= \S+$} $body "let stepcap = $cap" text
    set deck [file join $rundir sa_read_$cap.sp]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel $text
    close $channel
    return [list $deck [file join $rundir sa_read_$cap.log]]
}

if {[catch {spice::run_through sa_read_deck $stepCaps} run]} {
    spice::fail $run
}
set output [dict get $run output]
set cap [dict get $run cap]
set retries [dict get $run reruns]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

foreach line [split $output \n] {
    if {[regexp $figureLine $line] || [regexp $noteLine $line]} {
        puts $line
    }
}
puts "step_cap_ns = [expr {[string map {n {}} $cap] * 1.0}]"
puts "retries = $retries"
spice::print_counts [dict get $run counts]
