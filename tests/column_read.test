# ============================================================================
# column_read.test             Measurements of column_read on a stand-in
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# ----------------------------------------------------------------------------
# Deck on the stand-in column
# ----------------------------------------------------------------------------
# The bench is copied unchanged except for its includes. The two column
# netlists give way to the stand-in, whose settings are replaced by value.

proc standin_deck {name settings {pattern tests/cases/pattern_default.sp}} {
    global root
    set dir [deck_folder $name]
    set standin [standin_copy $dir tests/cases/column_standin.sp $settings]
    set replace [dict create \
        circuits/puf_bitline_pair.sp "" \
        circuits/wisbit_column.sp "" \
        tests/cases/pattern_default.sp \
            ".include [file join $root $pattern]\n.include $standin"]
    set lines [bench_lines benches/column_read.sp $replace]
    write_deck $dir $lines [list ".param vdd=1.2" ".temp 27"]
    return $dir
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

test column-read-no-done {a weak read without DONE gives no weak figures} -body {
    lassign [run_deck [standin_deck nodone {nodone 1}]] code figures output
    list $code \
        [regexp {weak reads not measured: a weak read has no word-line} $output] \
        [dict exists $figures weak_read_time_ns] \
        [dict exists $figures weak_oxide_min_v] \
        [dict get $figures bits_wrong] \
        [dict get $figures undecided_reads]
} -result {0 1 0 0 2 1}

test column-read-no-pattern {a missing pattern file gives no figures} -body {
    set dir [standin_deck nopattern {} tests/cases/pattern_missing.sp]
    lassign [run_deck $dir] code figures
    list [expr {$code != 0 || [dict size $figures] == 0}] \
        [dict exists $figures bits_wrong]
} -result {1 0}

cleanupTests
