#!/usr/bin/env tclsh
# ============================================================================
# sa_read.tcl                  Runs sa_read, repeating a stopped transient
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# A balanced latch decision can stop ngspice with "timestep too small" on
# one time grid and pass on the next, and sa_read makes 24 decisions in one
# process. A run that stops is repeated once on each finer step cap.
set stepCaps {5n 3n 2n}
set figureLine {^[a-z][a-z0-9_]* = [-+0-9.eE]+$}
set noteLine {^(race at|weak read|read at|DONE after|DOUT crossings|race time|rest voltage|line time constant)}

proc fail {message} {
    puts stderr "sa_read: $message"
    exit 2
}

proc need {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $env($name)
}

set header  [file normalize [need SIGNOFF_HEADER]]
set netlist [file normalize [need SIGNOFF_NETLIST]]
set rundir  [file normalize [need SIGNOFF_DIR]]
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        fail "input '$path' is missing"
    }
}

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
    fail "benches/sa_read.sp does not include benches/sa_core.sp"
}
if {![regexp -line {^let stepcap\s+= \S+$} $body]} {
    fail "benches/sa_read.sp sets no stepcap"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set retries 0
set passed 0
foreach cap $stepCaps {
    regsub -line {^let stepcap\s+= \S+$} $body "let stepcap = $cap" text
    set deck [file join $rundir sa_read_$cap.sp]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel $text
    close $channel

    set log [file join $rundir sa_read_$cap.log]
    set status [catch {exec ngspice -b $deck >& $log} message]
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {[regexp -nocase {timestep too small} $output]} {
        puts stderr "sa_read: the run at a $cap step cap stopped, see $log"
        incr retries
        continue
    }
    if {$status} {
        fail "ngspice failed at a $cap step cap: $message, see $log"
    }
    set passed 1
    break
}
if {!$passed} {
    fail "every run stopped with timestep too small"
}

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
