# ============================================================================
# spice_run.test               Simulator counts of the command benches
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]
source [file join $root benches spice_run.tcl]

proc error_code {script} {
    catch {uplevel 1 $script} message options
    return [dict get $options -errorcode]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# ngspice prints the two rusage lines with a blank line between them.

set shortLog {No. of Data Rows : 598
Total iterations = 1303

Accepted timepoints = 598
Note: Simulation executed from .control section
}

set longLog {doAnalyses: TRAN:  Timestep too small; time = 1.5e-06, timestep = 1.25e-20
tran simulation(s) aborted
Total iterations = 48211

Accepted timepoints = 20417
}

test counts-1.1 {counts of a log} -body {
    spice::counts $shortLog
} -result {newton_iterations 1303 accepted_points 598}

test counts-1.2 {counts of a stopped run} -body {
    spice::counts $longLog
} -result {newton_iterations 48211 accepted_points 20417}

test counts-1.3 {two runs add up in either order} -body {
    set short [spice::counts $shortLog]
    set long [spice::counts $longLog]
    list [spice::add_counts [spice::add_counts {} $short] $long] \
         [spice::add_counts [spice::add_counts {} $long] $short]
} -result {{newton_iterations 49514 accepted_points 21015}\
           {newton_iterations 49514 accepted_points 21015}}

# ngspice keeps adding to both counts, so the last pair is the run's total.
test counts-1.4 {the last pair of a run counts} -body {
    spice::counts "$shortLog\n$longLog"
} -result {newton_iterations 48211 accepted_points 20417}

test counts-1.5 {rusage in a pipe session, after the echoed command} -body {
    spice::counts "ngspice 41 -> rusage totiter accept\nTotal iterations = 77\n\nAccepted timepoints = 12\nngspice 42 -> echo @@wisbit-9\n"
} -result {newton_iterations 77 accepted_points 12}

test counts-1.6 {printed as figure lines} -body {
    spice::print_counts {newton_iterations 1303 accepted_points 598}
} -output "newton_iterations = 1303\naccepted_points = 598\n"

# ----------------------------------------------------------------------------
# Missing and garbled counts
# ----------------------------------------------------------------------------

test counts-2.1 {a log without rusage fails} -body {
    error_code {spice::counts "No. of Data Rows : 598\n"}
} -result {SPICE COUNTS MISSING}

test counts-2.2 {a log with one line of the two fails} -body {
    list [error_code {spice::counts "Total iterations = 1303\n"}] \
         [error_code {spice::counts "Accepted timepoints = 598\n"}]
} -result {{SPICE COUNTS MISSING} {SPICE COUNTS MISSING}}

test counts-2.3 {a value that is not a count fails} -body {
    lmap value {{} 13x03 -1303 1.3e3 nan} {
        error_code {spice::counts "Total iterations = $value\nAccepted timepoints = 598\n"}
    }
} -result [lrepeat 5 {SPICE COUNTS GARBLED}]

test counts-2.4 {a garbled pair before a good one still fails} -body {
    error_code {spice::counts "Total iterations = 12?\nAccepted timepoints = 5\n$shortLog"}
} -result {SPICE COUNTS GARBLED}

test counts-2.5 {an empty log fails} -body {
    error_code {spice::counts ""}
} -result {SPICE COUNTS MISSING}

cleanupTests
