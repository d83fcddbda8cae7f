# ============================================================================
# weak_read.test               Measurements of weak_read on a stand-in
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# ----------------------------------------------------------------------------
# Bench on the stand-in column
# ----------------------------------------------------------------------------
# The command bench runs unchanged on the column stand-in of column_read,
# and a pattern can be replaced by a copy with some of its settings changed.

proc run_standin {name settings {pattern tests/cases/pattern_stretch.sp}
        {patternSettings {}}} {
    global root
    set dir [deck_folder $name]
    set standin [standin_copy $dir tests/cases/column_standin.sp $settings]
    if {[llength $patternSettings]} {
        set pattern [standin_copy $dir $pattern $patternSettings]
    } else {
        set pattern [file join $root $pattern]
    }
    return [run_command weak_read $dir \
        [dict create WISBIT_COLUMN $standin WISBIT_PATTERN $pattern]]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# Cell 1 decides 400 ns and cell 17 700 ns after its word line opens.

test weak-read-known-1 {every read right with known weak read times} -body {
    lassign [run_standin known {}] code figures
    list $code \
        [dict get $figures bits_wrong] \
        [dict get $figures undecided_reads] \
        [near [dict get $figures weak_read_time_bl_ns] 400 3] \
        [near [dict get $figures weak_read_time_blb_ns] 700 3]
} -result {0 0 0 1 1}

test weak-read-known-2 {the weak read times keep their sides in the other order} -body {
    set settings {dly_bl 700n dly_blb 400n}
    lassign [run_standin swapped $settings] code figures
    list $code \
        [dict get $figures bits_wrong] \
        [near [dict get $figures weak_read_time_bl_ns] 700 3] \
        [near [dict get $figures weak_read_time_blb_ns] 400 3]
} -result {0 0 1 1}

# ----------------------------------------------------------------------------
# Wrong and undecided reads
# ----------------------------------------------------------------------------

test weak-read-flipped {a weak cell read inverted is one bit wrong} -body {
    lassign [run_standin flipped {flipped 17}] code figures output
    list $code \
        [dict get $figures bits_wrong] \
        [dict get $figures undecided_reads] \
        [regexp {weak read time not measured} $output] \
        [dict exists $figures weak_read_time_blb_ns]
} -result {0 1 0 1 0}

test weak-read-no-done {a weak read without DONE is wrong and undecided} -body {
    lassign [run_standin nodone {nodone 1}] code figures output
    list $code \
        [regexp -line {^read 5 cell 1 expected 1 read 1 done 0 } $output] \
        [dict get $figures bits_wrong] \
        [dict get $figures undecided_reads]
} -result {0 1 1 1}

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

test weak-read-no-pattern {a missing pattern file gives no figures} -body {
    lassign [run_standin nopattern {} tests/cases/pattern_missing.sp] code figures
    list [expr {$code != 0 || [dict size $figures] == 0}] \
        [dict exists $figures bits_wrong]
} -result {1 0}

test weak-read-wrong-weak-cell {a pattern whose weakest cell is elsewhere fails} -body {
    lassign [run_standin moved {} tests/cases/pattern_stretch.sp {weak_bl 3}] \
        code figures output
    list [expr {$code != 0}] \
        [regexp -line {weakest cells are not cells 1 and 17} $output] \
        [dict size $figures]
} -result {1 1 0}

test weak-read-no-column {a missing column netlist gives no figures} -body {
    set dir [deck_folder nocolumn]
    lassign [run_command weak_read $dir [dict create \
        WISBIT_COLUMN [file join $dir column_missing.sp]]] code figures
    list [expr {$code != 0}] [dict size $figures]
} -result {1 0}

# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------

test weak-read-segments {eight segments and no rerun} -body {
    lassign [run_standin segments {}] code figures
    list $code [dict get $figures segments] [dict get $figures segment_reruns]
} -result {0 8 0}

cleanupTests
