# ============================================================================
# power_up.test                Measurements of power_up on a stand-in
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# ----------------------------------------------------------------------------
# Bench on the stand-in column
# ----------------------------------------------------------------------------
# The command bench runs unchanged, with the stand-in in place of the two
# column netlists and its settings replaced by value.

proc run_standin {name settings {standin tests/cases/power_up_standin.sp}
        {variables {}}} {
    set dir [deck_folder $name]
    if {[file exists [file join $::root $standin]]} {
        set path [standin_copy $dir $standin $settings]
    } else {
        set path [file join $::root $standin]
    }
    return [run_command power_up $dir \
        [dict merge [dict create WISBIT_COLUMN $path] $variables]]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# The read 0 decision falls 0.8 us after CLK, once the supply is up, so
# DONE first rises at 1.1 us.

test power-up-known-1 {reads, first DONE and distances, BL worse} -body {
    lassign [run_standin known {}] code figures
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
    lassign [run_standin swapped $settings] code figures
    list $code \
        [near [dict get $figures bl_rest_distance_mv] 1.0 0.03] \
        [near [dict get $figures blb_rest_distance_mv] 4.0 0.03] \
        [near [dict get $figures rest_distance_mv] 4.0 0.03]
} -result {0 1 1 1}

# ----------------------------------------------------------------------------
# Wrong reads
# ----------------------------------------------------------------------------

test power-up-no-done-warmup {a warm-up read without DONE is wrong} -body {
    lassign [run_standin nodone {nodone 0}] code figures
    list $code \
        [dict get $figures wrong_reads] \
        [near [dict get $figures first_done_us] 3.6 0.002]
} -result {0 1 1}

test power-up-no-done-weak {a weak read without DONE is wrong} -body {
    lassign [run_standin nodoneweak {nodone 5}] code figures
    list $code [dict get $figures wrong_reads]
} -result {0 1}

test power-up-flipped {a weak read of the wrong value is wrong} -body {
    lassign [run_standin flipbl {flip_bl 1}] code figures
    lassign [run_standin flipblb {flip_blb 1}] code2 figures2
    list $code [dict get $figures wrong_reads] \
        $code2 [dict get $figures2 wrong_reads]
} -result {0 1 0 1}

# ----------------------------------------------------------------------------
# Missing events and inputs
# ----------------------------------------------------------------------------

test power-up-never-done {no DONE at all gives no first DONE time} -body {
    lassign [run_standin never {done_never 1}] code figures output
    list $code \
        [dict get $figures wrong_reads] \
        [dict exists $figures first_done_us] \
        [regexp {first DONE not measured} $output]
} -result {0 6 0 1}

test power-up-no-column {a missing column netlist gives no figures} -body {
    lassign [run_standin nocolumn {} tests/cases/power_up_missing.sp] code figures
    list [expr {$code != 0 || [dict size $figures] == 0}] \
        [dict exists $figures wrong_reads] \
        [dict exists $figures rest_distance_mv]
} -result {1 0 0}

test power-up-no-header {a missing header gives no figures} -body {
    lassign [run_standin noheader {} tests/cases/power_up_standin.sp \
        {SIGNOFF_HEADER ""}] code figures output
    list [expr {$code != 0}] [dict size $figures] \
        [regexp {SIGNOFF_HEADER is not set} $output]
} -result {1 0 1}

test power-up-garbled-supply {a supply that is not a number fails} -body {
    lassign [run_standin badvdd {} tests/cases/power_up_standin.sp \
        {SIGNOFF_VDD 1.2V}] code figures output
    list [expr {$code != 0}] [dict size $figures] \
        [regexp {SIGNOFF_VDD must be a number} $output]
} -result {1 0 1}

test power-up-unknown-corner {a corner without a supply phase fails} -body {
    lassign [run_standin nophase {} tests/cases/power_up_standin.sp \
        {SIGNOFF_CORNER xx_warm}] code figures output
    list [expr {$code != 0}] [dict size $figures] \
        [regexp {no supply phase is set for corner 'xx_warm'} $output]
} -result {1 0 1}

# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------
# One segment a read, and the stand-in never stops a segment.

test power-up-segments {eight segments and no rerun} -body {
    lassign [run_standin segments {}] code figures
    list $code [dict get $figures segments] [dict get $figures segment_reruns]
} -result {0 8 0}

test power-up-window {a level window across a boundary is refused} -body {
    source [file join $::root benches column_bench.tcl]
    list [column::holding_segment {0 1e-6 2e-6 3e-6} 1.2e-6 1.8e-6] \
        [column::holding_segment {0 1e-6 2e-6 3e-6} 2.9e-6 3e-6] \
        [catch {column::holding_segment {0 1e-6 2e-6 3e-6} 1.5e-6 2.5e-6} \
            message options] \
        [dict get $options -errorcode]
} -result {1 2 1 {COLUMN WINDOW}}

cleanupTests
