# ============================================================================
# weak_read.test               Measurements of weak_read on a stand-in
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# ----------------------------------------------------------------------------
# Deck on the stand-in column
# ----------------------------------------------------------------------------
# The bench is copied unchanged except for its includes. The column stand-in
# of column_read is reused, and a pattern can be replaced by a copy with some
# of its settings changed.

proc standin_deck {name settings {pattern tests/cases/pattern_stretch.sp}
        {patternSettings {}}} {
    global root
    set dir [deck_folder $name]
    set standin [standin_copy $dir tests/cases/column_standin.sp $settings]
    if {[llength $patternSettings]} {
        set pattern [standin_copy $dir $pattern $patternSettings]
    } else {
        set pattern [file join $root $pattern]
    }
    set replace [dict create \
        circuits/puf_bitline_pair.sp "" \
        circuits/wisbit_column.sp "" \
        tests/cases/pattern_stretch.sp \
            ".include $pattern\n.include $standin"]
    set lines [bench_lines benches/weak_read.sp $replace]
    write_deck $dir $lines [list ".param vdd=1.2" ".temp 27"]
    return $dir
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# Cell 1 decides 400 ns and cell 17 700 ns after its word line opens.

test weak-read-known-1 {every read right with known weak read times} -body {
    lassign [run_deck [standin_deck known {}]] code figures
    list $code \
        [dict get $figures bits_wrong] \
        [dict get $figures undecided_reads] \
        [near [dict get $figures weak_read_time_bl_ns] 400 3] \
        [near [dict get $figures weak_read_time_blb_ns] 700 3]
} -result {0 0 0 1 1}

test weak-read-known-2 {the weak read times keep their sides in the other order} -body {
    set settings {dly_bl 700n dly_blb 400n}
    lassign [run_deck [standin_deck swapped $settings]] code figures
    list $code \
        [dict get $figures bits_wrong] \
        [near [dict get $figures weak_read_time_bl_ns] 700 3] \
        [near [dict get $figures weak_read_time_blb_ns] 400 3]
} -result {0 0 1 1}

# ----------------------------------------------------------------------------
# Wrong and undecided reads
# ----------------------------------------------------------------------------

test weak-read-flipped {a weak cell read inverted is one bit wrong} -body {
    lassign [run_deck [standin_deck flipped {flipped 17}]] code figures output
    list $code \
        [dict get $figures bits_wrong] \
        [dict get $figures undecided_reads] \
        [regexp {weak read time not measured} $output] \
        [dict exists $figures weak_read_time_blb_ns]
} -result {0 1 0 1 0}

test weak-read-no-done {a weak read without DONE is wrong and undecided} -body {
    lassign [run_deck [standin_deck nodone {nodone 1}]] code figures output
    list $code \
        [regexp -line {^read 5 cell 1 expected 1 read 1 done 0 } $output] \
        [dict get $figures bits_wrong] \
        [dict get $figures undecided_reads]
} -result {0 1 1 1}

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

test weak-read-no-pattern {a missing pattern file gives no figures} -body {
    set dir [standin_deck nopattern {} tests/cases/pattern_missing.sp]
    lassign [run_deck $dir] code figures
    list [expr {$code != 0 || [dict size $figures] == 0}] \
        [dict exists $figures bits_wrong]
} -result {1 0}

test weak-read-wrong-weak-cell {a pattern whose weakest cell is elsewhere fails} -body {
    set dir [standin_deck moved {} tests/cases/pattern_stretch.sp {weak_bl 3}]
    lassign [run_deck $dir] code figures output
    list [expr {$code != 0}] [regexp -line {^error: } $output] \
        [dict size $figures]
} -result {1 1 0}

cleanupTests
