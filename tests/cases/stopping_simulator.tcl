# ============================================================================
# stopping_simulator.tcl       ngspice stand-in that stops on request
# ============================================================================
# Test input only. Called as "tclsh stopping_simulator.tcl -b DECK". A deck
# whose file name matches a pattern in WISBIT_STOP prints ngspice's stop
# message and fails, as a run stopped at a latch snap does. Every other deck
# runs in ngspice.
#
# A stopped ngspice still runs the rest of its control block, so the stop is
# followed by rusage lines with the counts in WISBIT_STOP_COUNTS (iterations
# and accepted points, 1000 and 100 when unset). An empty WISBIT_STOP_COUNTS
# leaves the rusage lines out.

set deck [lindex $argv end]
set patterns {}
if {[info exists env(WISBIT_STOP)]} {
    set patterns $env(WISBIT_STOP)
}
set counts {1000 100}
if {[info exists env(WISBIT_STOP_COUNTS)]} {
    set counts $env(WISBIT_STOP_COUNTS)
}
foreach pattern $patterns {
    if {[string match $pattern [file tail $deck]]} {
        puts "doAnalyses: TRAN:  Timestep too small; time = 1.5e-06, timestep = 1.25e-20: trouble with node \"n1\""
        if {[llength $counts]} {
            lassign $counts iterations points
            puts "Total iterations = $iterations"
            puts ""
            puts "Accepted timepoints = $points"
        }
        exit 1
    }
}
if {[catch {exec ngspice {*}$argv >@ stdout 2>@ stderr}]} {
    exit 1
}
