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
# number of reruns, the log's text and the simulator counts of every run,
# the stopped ones included.
#
# After a stopped transient ngspice 45 goes on with the rest of the control
# block in batch mode, so a stopped run prints its rusage lines as well and
# its counts are taken from them. A stopped run that printed none is not
# taken as zero, and the bench fails.

proc spice::run_through {makeDeck caps} {
    set reruns 0
    set counts [dict create newton_iterations 0 accepted_points 0]
    foreach cap $caps {
        lassign [{*}$makeDeck $cap] deck log
        set status [catch {exec {*}[simulator] -b $deck >& $log} message]
        if {![file readable $log]} {
            error "no log from the run of $deck: $message" {} {SPICE NOLOG}
        }
        set channel [open $log]
        set output [read $channel]
        close $channel
        set stopped [regexp -nocase {timestep too small} $output]
        if {$status && !$stopped} {
            error "ngspice failed on $deck: $message, see $log" {} {SPICE FAILED}
        }
        if {[catch {counts $output} found options]} {
            error "$found, see $log" {} [dict get $options -errorcode]
        }
        set counts [add_counts $counts $found]
        if {$stopped} {
            incr reruns
            continue
        }
        return [dict create cap $cap reruns $reruns output $output log $log \
            counts $counts]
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

# ----------------------------------------------------------------------------
# Simulator counts
# ----------------------------------------------------------------------------
# "rusage totiter accept" prints the Newton iterations and accepted time
# points of the loaded circuit. In ngspice 45 both add up over every op and
# tran of the circuit, destroy all and delete all included, and only reset
# sets them back to zero. No command bench resets its circuit, so the last
# pair that a run prints is its total. A missing line or a value that is not
# a count fails the run.

proc spice::counts {output} {
    set counts [dict create]
    foreach {name label} {
        newton_iterations {Total iterations}
        accepted_points   {Accepted timepoints}
    } {
        set lines [regexp -all -inline -line "^\\s*$label\\s*=(.*)\$" $output]
        if {![llength $lines]} {
            error "no '$label' line in the ngspice output" {} {SPICE COUNTS MISSING}
        }
        foreach {line value} $lines {
            set value [string trim $value]
            if {![string is digit -strict $value]} {
                error "'$label' is not a count: '$value'" {} {SPICE COUNTS GARBLED}
            }
        }
        dict set counts $name [scan $value %lld]
    }
    return $counts
}

proc spice::add_counts {total counts} {
    foreach name {newton_iterations accepted_points} {
        dict incr total $name [dict get $counts $name]
    }
    return $total
}

proc spice::print_counts {counts} {
    puts "newton_iterations = [dict get $counts newton_iterations]"
    puts "accepted_points = [dict get $counts accepted_points]"
}
