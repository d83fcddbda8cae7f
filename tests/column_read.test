# ============================================================================
# column_read.test             Measurements of column_read on a stand-in
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# ----------------------------------------------------------------------------
# Bench on the stand-in column
# ----------------------------------------------------------------------------
# The command bench runs unchanged, with the stand-in in place of the two
# column netlists. The stand-in's settings are replaced by value.

proc standin_run {name settings {pattern tests/cases/pattern_default.sp} {extra {}}} {
    set dir [deck_folder $name]
    set standin [standin_copy $dir tests/cases/column_standin.sp $settings]
    return [run_command column_read $dir [dict merge \
        [dict create WISBIT_COLUMN $standin WISBIT_PATTERN $pattern] $extra]]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test column-read-known-1 {bits, weak reads and energy of the stand-in} -body {
    lassign [standin_run known {}] code figures
    list $code \
        [dict get $figures bits_wrong] \
        [dict get $figures undecided_reads] \
        [dict get $figures segments] [dict get $figures segment_reruns] \
        [near [dict get $figures weak_read_time_bl_ns] 400 3] \
        [near [dict get $figures weak_read_time_blb_ns] 700 3] \
        [near [dict get $figures weak_read_time_ns] 700 3] \
        [near [dict get $figures weak_oxide_min_v] 0.55 0.005] \
        [near [dict get $figures energy_pj] 1.038 0.01] \
        [near [dict get $figures energy_vdd_pj] 0.828 0.008] \
        [near [dict get $figures energy_vpuf_pj] 0.150 0.002] \
        [near [dict get $figures energy_iref_pj] 0.060 0.001] \
        [near [dict get $figures energy_bias_pj] 0.510 0.005] \
        [near [dict get $figures energy_dynamic_pj] 0.528 0.01] \
        [near [dict get $figures oxide_max_v] 0.7 0.001] \
        [near [dict get $figures oxide_headroom_v] 0.53 0.001]
} -result {0 2 1 36 0 1 1 1 1 1 1 1 1 1 1 1 1}

test column-read-known-2 {the worst weak read is found in the other order} -body {
    set settings {dly_bl 700n dly_blb 400n vox_bl 0.55 vox_blb 0.7}
    lassign [standin_run swapped $settings] code figures
    list $code \
        [near [dict get $figures weak_read_time_bl_ns] 700 3] \
        [near [dict get $figures weak_read_time_blb_ns] 400 3] \
        [near [dict get $figures weak_read_time_ns] 700 3] \
        [near [dict get $figures weak_oxide_min_v] 0.55 0.005] \
        [near [dict get $figures oxide_max_v] 0.75 0.001]
} -result {0 1 1 1 1 1}

# The dummy's gate at 1.5 V puts its oxide on BL 1.3 V over the line, 0.07 V
# past the top of the square wave.
test column-read-dummy-oxide {an overdriven dummy oxide gives negative headroom} -body {
    lassign [standin_run dummy {vdummy 1.5}] code figures
    list $code \
        [near [dict get $figures oxide_max_v] 1.3 0.001] \
        [near [dict get $figures oxide_headroom_v] -0.07 0.001]
} -result {0 1 1}

test column-read-no-dummy {a missing dummy gate node gives no oxide figures} -body {
    set dir [deck_folder nodummy]
    regsub -line {^xcd .*$} [project_text tests/cases/column_standin.sp] {} text
    set standin [file join $dir column_standin.sp]
    set channel [open $standin w]
    puts $channel $text
    close $channel
    lassign [run_command column_read $dir [dict create WISBIT_COLUMN $standin \
        WISBIT_PATTERN tests/cases/pattern_default.sp]] code figures output
    list [dict exists $figures oxide_max_v] [dict exists $figures oxide_headroom_v] \
        [regexp {oxide bias not measured} $output]
} -result {0 0 1}

# ----------------------------------------------------------------------------
# Missing events and inputs
# ----------------------------------------------------------------------------

test column-read-no-done {a weak read without DONE gives no weak figures} -body {
    lassign [standin_run nodone {nodone 1}] code figures output
    list $code \
        [regexp {weak read not measured: the bl weak read has no word-line} $output] \
        [dict exists $figures weak_read_time_ns] \
        [dict exists $figures weak_oxide_min_v] \
        [dict get $figures bits_wrong] \
        [dict get $figures undecided_reads]
} -result {0 1 0 0 2 1}

test column-read-no-pattern {a missing pattern file gives no figures} -body {
    lassign [standin_run nopattern {} tests/cases/pattern_missing.sp] code figures
    list [expr {$code != 0 || [dict size $figures] == 0}] \
        [dict exists $figures bits_wrong]
} -result {1 0}

# ----------------------------------------------------------------------------
# Reruns
# ----------------------------------------------------------------------------

# The simulator counts cover every segment log, the two stopped runs included.
test column-read-rerun {a stopped segment is rerun and counted} -body {
    set simulator "[info nameofexecutable] [file join $root tests cases stopping_simulator.tcl]"
    lassign [standin_run rerun {} tests/cases/pattern_default.sp \
        [dict create WISBIT_SIMULATOR $simulator WISBIT_STOP {segment_05_10n.sp segment_05_3n.sp}]] \
        code figures
    set logs [log_counts [file join [temporaryDirectory] rerun] segment_*.log]
    list $code [dict get $figures segment_reruns] [dict get $figures bits_wrong] \
        [near [dict get $figures weak_read_time_bl_ns] 400 3] \
        [expr {[dict get $figures newton_iterations] == [dict get $logs newton_iterations]}] \
        [expr {[dict get $figures accepted_points] == [dict get $logs accepted_points]}]
} -result {0 2 2 1 1 1}

test column-read-stopped {three stops of one segment fail the bench} -body {
    set simulator "[info nameofexecutable] [file join $root tests cases stopping_simulator.tcl]"
    lassign [standin_run stopped {} tests/cases/pattern_default.sp \
        [dict create WISBIT_SIMULATOR $simulator WISBIT_STOP segment_07_*.sp]] \
        code figures output
    list $code [dict exists $figures bits_wrong] \
        [regexp {every run stopped with timestep too small} $output]
} -result {2 0 1}

cleanupTests
