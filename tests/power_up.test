# ============================================================================
# power_up.test                Measurements of power_up on a stand-in
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# ----------------------------------------------------------------------------
# Deck on the stand-in column
# ----------------------------------------------------------------------------
# The bench is copied unchanged except for its includes. The two column
# netlists give way to the stand-in, whose settings are replaced by value.

proc standin_deck {name settings {standin tests/cases/power_up_standin.sp}} {
    set dir [deck_folder $name]
    if {[file exists [file join $::root $standin]]} {
        set path [standin_copy $dir $standin $settings]
    } else {
        set path [file join $::root $standin]
    }
    set replace [dict create \
        circuits/puf_bitline_pair.sp "" \
        circuits/wisbit_column.sp ".include $path"]
    set lines [bench_lines benches/power_up.sp $replace]
    write_deck $dir $lines [list ".param vdd=1.2" ".temp 27"]
    return $dir
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# The read 0 decision falls 0.8 us after CLK, once the supply is up, so
# DONE first rises at 1.1 us.

test power-up-known-1 {reads, first DONE and distances, BL worse} -body {
    lassign [run_deck [standin_deck known {}]] code figures
    list $code \
        [dict get $figures wrong_reads] \
        [near [dict get $figures first_done_us] 1.1 0.002] \
        [near [dict get $figures bl_rest_distance_mv] 3.0 0.03] \
        [near [dict get $figures blb_rest_distance_mv] 1.5 0.03] \
        [near [dict get $figures rest_distance_mv] 3.0 0.03] \
        [near [dict get $figures vbp_rest_offset_mv] 2.0 0.03] \
        [near [dict get $figures vbn_rest_offset_mv] -0.5 0.03]
} -result {0 0 1 1 1 1 1 1}

test power-up-known-2 {the worst line is found in the other order} -body {
    set settings {step_bl -1m step_blb 4m}
    lassign [run_deck [standin_deck swapped $settings]] code figures
    list $code \
        [near [dict get $figures bl_rest_distance_mv] 1.0 0.03] \
        [near [dict get $figures blb_rest_distance_mv] 4.0 0.03] \
        [near [dict get $figures rest_distance_mv] 4.0 0.03]
} -result {0 1 1 1}

# ----------------------------------------------------------------------------
# Wrong reads
# ----------------------------------------------------------------------------

test power-up-no-done-warmup {a warm-up read without DONE is wrong} -body {
    lassign [run_deck [standin_deck nodone {nodone 0}]] code figures
    list $code \
        [dict get $figures wrong_reads] \
        [near [dict get $figures first_done_us] 3.6 0.002]
} -result {0 1 1}

test power-up-no-done-weak {a weak read without DONE is wrong} -body {
    lassign [run_deck [standin_deck nodoneweak {nodone 5}]] code figures
    list $code [dict get $figures wrong_reads]
} -result {0 1}

test power-up-flipped {a weak read of the wrong value is wrong} -body {
    lassign [run_deck [standin_deck flipbl {flip_bl 1}]] code figures
    lassign [run_deck [standin_deck flipblb {flip_blb 1}]] code2 figures2
    list $code [dict get $figures wrong_reads] \
        $code2 [dict get $figures2 wrong_reads]
} -result {0 1 0 1}

# ----------------------------------------------------------------------------
# Missing events and inputs
# ----------------------------------------------------------------------------

test power-up-never-done {no DONE at all gives no first DONE time} -body {
    lassign [run_deck [standin_deck never {done_never 1}]] code figures output
    list $code \
        [dict get $figures wrong_reads] \
        [dict exists $figures first_done_us] \
        [regexp {first DONE not measured} $output]
} -result {0 6 0 1}

test power-up-no-column {a missing column netlist gives no figures} -body {
    set dir [standin_deck nocolumn {} tests/cases/power_up_missing.sp]
    lassign [run_deck $dir] code figures
    list [expr {$code != 0 || [dict size $figures] == 0}] \
        [dict exists $figures wrong_reads] \
        [dict exists $figures rest_distance_mv]
} -result {1 0 0}

cleanupTests
