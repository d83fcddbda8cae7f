# ============================================================================
# spice_run.tcl                ngspice runs of the command benches
# ============================================================================

namespace eval spice {
    variable bench "bench"
}

# ----------------------------------------------------------------------------
# Bench environment
# ----------------------------------------------------------------------------

proc spice::fail {message} {
    variable bench
    puts stderr "$bench: $message"
    exit 2
}

proc spice::need {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $env($name)
}

proc spice::need_number {name} {
    set value [need $name]
    if {![string is double -strict $value]} {
        fail "$name must be a number, got '$value'"
    }
    return $value
}

proc spice::need_file {path} {
    if {![file readable $path]} {
        fail "input '$path' is missing"
    }
    return [file normalize $path]
}

# The tests point WISBIT_SIMULATOR at a stand-in that stops on request.
proc spice::simulator {} {
    global env
    if {[info exists env(WISBIT_SIMULATOR)] && $env(WISBIT_SIMULATOR) ne ""} {
        return $env(WISBIT_SIMULATOR)
    }
    return ngspice
}

# ----------------------------------------------------------------------------
# Run with reruns
# ----------------------------------------------------------------------------
# A latch snap can stop ngspice with "timestep too small" on one time grid
# and pass on the next (the kit model's NaN at a Newton iterate), so a run
# that stops is written again by makeDeck at the next step cap and rerun.
# makeDeck is called with the cap and returns the deck and log paths. The
# run's whole output stays in its log. Returns the cap that ran through, the
# number of reruns and the log's text.

proc spice::run_through {makeDeck caps} {
    set reruns 0
    foreach cap $caps {
        lassign [{*}$makeDeck $cap] deck log
        set status [catch {exec {*}[simulator] -b $deck >& $log} message]
        if {![file readable $log]} {
            error "no log from the run of $deck: $message" {} {SPICE NOLOG}
        }
        set channel [open $log]
        set output [read $channel]
        close $channel
        if {[regexp -nocase {timestep too small} $output]} {
            incr reruns
            continue
        }
        if {$status} {
            error "ngspice failed on $deck: $message, see $log" {} {SPICE FAILED}
        }
        return [dict create cap $cap reruns $reruns output $output log $log]
    }
    error "every run stopped with timestep too small (caps $caps), see $log" \
        {} {SPICE STOPPED}
}

# Figure lines of a log, name = number
proc spice::figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
