# ============================================================================
# column_read.test             Measurements of column_read on a stand-in
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set osdi [file join $root build osdi spot.osdi]

# ----------------------------------------------------------------------------
# Deck on the stand-in column
# ----------------------------------------------------------------------------
# The bench is copied unchanged except for its includes. The two column
# netlists give way to the stand-in, whose settings are replaced by value.

proc standin_deck {name settings {pattern tests/cases/pattern_default.sp}} {
    global root osdi
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir

    set standin [read [open [file join $root tests cases column_standin.sp]]]
    foreach {param value} $settings {
        if {![regsub -line "(\\m$param=)\\S+" $standin "\\1$value" standin]} {
            error "no setting $param in the stand-in"
        }
    }
    set standinPath [file join $dir column_standin.sp]
    set out [open $standinPath w]
    puts $out $standin
    close $out

    set bench [read [open [file join $root benches column_read.sp]]]
    set lines {}
    foreach line [split $bench \n] {
        if {[regexp {^\.include circuits/} $line]} {
            continue
        }
        if {[regexp {^\.include tests/cases/pattern} $line]} {
            set line ".include [file join $root $pattern]\n.include $standinPath"
        } elseif {[regexp {^\.include (\S+)} $line -> path]} {
            set line ".include [file join $root $path]"
        }
        lappend lines $line
    }
    set title [lindex $lines 0]
    set deck [join [linsert [lrange $lines 1 end] 0 $title ".param vdd=1.2" ".temp 27"] \n]

    set out [open [file join $dir run.sp] w]
    puts $out $deck
    close $out
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "osdi '$osdi'"
    close $out
    return $dir
}

# Runs the deck and returns its exit status, its figures and its output
proc run_deck {dir} {
    set status [catch {
        exec sh -c "cd '$dir' && ngspice -b run.sp 2>&1"
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code 1
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures $output]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test column-read-known-1 {bits, weak reads and energy of the stand-in} -body {
    lassign [run_deck [standin_deck known {}]] code figures
    list $code \
        [dict get $figures bits_wrong] \
        [dict get $figures undecided_reads] \
        [near [dict get $figures weak_read_time_bl_ns] 400 3] \
        [near [dict get $figures weak_read_time_blb_ns] 700 3] \
        [near [dict get $figures weak_read_time_ns] 700 3] \
        [near [dict get $figures weak_oxide_min_v] 0.55 0.005] \
        [near [dict get $figures energy_pj] 1.038 0.01] \
        [near [dict get $figures energy_vdd_pj] 0.828 0.008] \
        [near [dict get $figures energy_vpuf_pj] 0.150 0.002] \
        [near [dict get $figures energy_iref_pj] 0.060 0.001] \
        [near [dict get $figures energy_bias_pj] 0.510 0.005] \
        [near [dict get $figures energy_dynamic_pj] 0.528 0.01]
} -result {0 2 1 1 1 1 1 1 1 1 1 1 1}

test column-read-known-2 {the worst weak read is found in the other order} -body {
    set settings {dly_bl 700n dly_blb 400n vox_bl 0.55 vox_blb 0.7}
    lassign [run_deck [standin_deck swapped $settings]] code figures
    list $code \
        [near [dict get $figures weak_read_time_bl_ns] 700 3] \
        [near [dict get $figures weak_read_time_blb_ns] 400 3] \
        [near [dict get $figures weak_read_time_ns] 700 3] \
        [near [dict get $figures weak_oxide_min_v] 0.55 0.005]
} -result {0 1 1 1 1}

# ----------------------------------------------------------------------------
# Missing events and inputs
# ----------------------------------------------------------------------------

test column-read-no-done {a weak read without DONE stops the bench} -body {
    lassign [run_deck [standin_deck nodone {nodone 1}]] code figures output
    list [expr {$code != 0}] \
        [regexp {error: a weak read has no word-line, DOUT or DONE edge} $output] \
        [dict exists $figures weak_read_time_ns] \
        [dict exists $figures energy_pj]
} -result {1 1 0 0}

test column-read-no-pattern {a missing pattern file gives no figures} -body {
    set dir [standin_deck nopattern {} tests/cases/pattern_missing.sp]
    lassign [run_deck $dir] code figures
    list [expr {$code != 0 || [dict size $figures] == 0}] \
        [dict exists $figures bits_wrong]
} -result {1 0}

cleanupTests
