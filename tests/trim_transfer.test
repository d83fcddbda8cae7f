# ============================================================================
# trim_transfer.test           Measurements of trim_transfer on a stand-in
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# ----------------------------------------------------------------------------
# Deck on the stand-in
# ----------------------------------------------------------------------------
# The bench is copied unchanged except for sa_core, which gives way to the
# stand-in. The stand-in holds no transistors, so the kit is not loaded.

proc standin_deck {name settings {core ""}} {
    global root
    set dir [deck_folder $name]
    if {$core eq ""} {
        set core [standin_copy $dir tests/cases/trim_standin.sp $settings]
    } else {
        set core [file join $root $core]
    }
    set lines [bench_lines benches/trim_transfer.sp \
        [dict create benches/sa_core.sp ".include $core"]]
    write_deck $dir $lines [list ".param vdd=1.2" ".temp 27"]
    return $dir
}

proc trim_figures {figures} {
    set values {}
    foreach name {trim_step_min_na trim_step_max_na trim_span_na} {
        if {[dict exists $figures $name]} {
            lappend values [format %.2f [dict get $figures $name]]
        } else {
            lappend values none
        }
    }
    return $values
}

proc figure_near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return none
    }
    near [dict get $figures $name] $expected $tolerance
}

proc no_trim_figures {figures} {
    foreach name {trim_step_min_na trim_step_max_na trim_span_na} {
        if {[dict exists $figures $name]} {
            return 0
        }
    }
    return 1
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# The stand-in races for 800 ns, so the bench looks 200 ns after CLK falls,
# where VR - VL is 3 mV per nA. Every step is 0.5 nA unless set.

test trim-transfer-known-1 {even steps, look time and gain} -body {
    lassign [run_deck [standin_deck even {}]] code figures
    list $code [trim_figures $figures] \
        [figure_near $figures trim_look_ns 200 2] \
        [figure_near $figures trim_gain_mv_per_na 3.0 0.03]
} -result {0 {0.50 0.50 7.50} 1 1}

test trim-transfer-known-2 {a longer race and twice the gain} -body {
    set settings {race_time 1.2u gain_mv_na 6 lsb 0.4n}
    lassign [run_deck [standin_deck slow $settings]] code figures
    list $code [trim_figures $figures] \
        [figure_near $figures trim_look_ns 300 3] \
        [figure_near $figures trim_gain_mv_per_na 6.0 0.06]
} -result {0 {0.40 0.40 6.00} 1 1}

# ----------------------------------------------------------------------------
# Smallest and largest step in both orders
# ----------------------------------------------------------------------------
# Code -7 takes the first step of the sweep and code 7 the last.

test trim-transfer-order-1 {small step early, large step late} -body {
    set settings {small_code -7 small_step 0.2n large_code 7 large_step 0.9n}
    lassign [run_deck [standin_deck early $settings]] code figures
    list $code [trim_figures $figures]
} -result {0 {0.20 0.90 7.60}}

test trim-transfer-order-2 {small step late, large step early} -body {
    set settings {small_code 7 small_step 0.2n large_code -7 large_step 0.9n}
    lassign [run_deck [standin_deck late $settings]] code figures
    list $code [trim_figures $figures]
} -result {0 {0.20 0.90 7.60}}

test trim-transfer-negative {a step backwards comes out negative} -body {
    set settings {small_code 3 small_step -0.3n}
    lassign [run_deck [standin_deck negative $settings]] code figures
    list $code [trim_figures $figures]
} -result {0 {-0.30 0.50 6.70}}

# ----------------------------------------------------------------------------
# Missing events and inputs
# ----------------------------------------------------------------------------

test trim-transfer-no-race-end {a race that never ends fails} -body {
    lassign [run_deck [standin_deck never {race_never 1}]] code figures output
    list [expr {$code != 0}] [regexp -line {^error: } $output] \
        [dict exists $figures trim_look_ns] [no_trim_figures $figures]
} -result {1 1 0 1}

test trim-transfer-early-calibration {a latch that decides before the calibration sample fails} -body {
    lassign [run_deck [standin_deck early_cal {fast_test 0.5n}]] code figures output
    list [expr {$code != 0}] \
        [regexp -line {^error: .*before the sample in the calibration} $output] \
        [dict exists $figures trim_gain_mv_per_na] [no_trim_figures $figures]
} -result {1 1 0 1}

test trim-transfer-early-code {a latch that decides before the sample at the last code fails} -body {
    lassign [run_deck [standin_deck early_code {fast_code 7}]] code figures output
    list [expr {$code != 0}] \
        [regexp -line {^error: .*before the sample at code 7} $output] \
        [no_trim_figures $figures]
} -result {1 1 1}

test trim-transfer-reversed {a test current that pushes the wrong way fails} -body {
    lassign [run_deck [standin_deck reversed {test_sign -1}]] code figures output
    list [expr {$code != 0}] [regexp -line {^error: } $output] \
        [dict exists $figures trim_gain_mv_per_na] [no_trim_figures $figures]
} -result {1 1 0 1}

test trim-transfer-no-core {a missing sa_core gives no figures} -body {
    set dir [standin_deck nocore {} tests/cases/trim_missing.sp]
    lassign [run_deck $dir] code figures
    list [expr {$code != 0 || [dict size $figures] == 0}] \
        [dict exists $figures trim_look_ns] [no_trim_figures $figures]
} -result {1 0 1}

# ----------------------------------------------------------------------------
# Simulator counts
# ----------------------------------------------------------------------------
# The deck runs transients only, and ngspice prints a row for every accepted
# time point, so its accepted points are also the rows of its transients.

test trim-transfer-counts {the counts are ngspice's own over every transient} -body {
    lassign [run_deck [add_rusage [standin_deck counted {}]]] code figures output
    list $code {*}[counts_check $figures $output] \
        [expr {[dict get $figures accepted_points] == [transient_rows $output]}]
} -result {0 1 1 1 1}

test trim-transfer-no-counts {counts that do not read back fail} -body {
    global root
    set dir [standin_deck uncounted {}]
    set script [file join $dir sim_counts.ngscript]
    set out [open $script w]
    puts $out [string map {"alias Total let" "alias Total echo"} \
        [project_text benches/sim_counts.ngscript]]
    close $out
    edit_deck $dir "source [file join $root benches sim_counts.ngscript]" "source $script"
    lassign [run_deck $dir] code figures output
    list [expr {$code != 0}] \
        [regexp -line {^error: rusage gave no simulator counts$} $output] \
        [dict exists $figures newton_iterations] [dict exists $figures accepted_points]
} -result {1 1 0 0}

cleanupTests
