# ============================================================================
# wl_decoder.test              Measurements of wl_decoder on a stand-in
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# ----------------------------------------------------------------------------
# Deck on the stand-in decoder
# ----------------------------------------------------------------------------
# The bench loads every word line with an hv selector, so the kit's models
# are loaded as signoff loads them at tt.

proc standin_deck {name settings} {
    global env
    set dir [deck_folder $name]
    set standin [standin_copy $dir tests/cases/decoder_standin.sp $settings]
    set lines [bench_lines benches/wl_decoder.sp {}]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set header [list \
        ".lib [file join $models cornerMOShv.lib] mos_tt" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".temp 27" ".param vdd=1.2" ".include $standin"]
    write_deck $dir $lines $header 1
    return $dir
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# 1 kohm and 1 pF give 2.20 ns edges and 0.69 ns from WLEN, a little more
# with the selector gate, the bench's 5 fF on each line and the WLEN edge.

test decoder-known-1 {edges and selection of the stand-in} -body {
    lassign [run_deck [standin_deck decoder_known {}]] code figures
    list $code \
        [dict get $figures wrong_outputs] \
        [near [dict get $figures wlb_fall_ns] 2.22 0.1] \
        [near [dict get $figures wlb_rise_ns] 2.22 0.1] \
        [near [dict get $figures wlen_to_wlb_ns] 0.75 0.1] \
        [near [dict get $figures energy_fj] 1200 30]
} -result {0 0 1 1 1 1}

test decoder-known-2 {twice the drive and the current double edges and energy} -body {
    set settings {rdrive 2k iactive 20u}
    lassign [run_deck [standin_deck decoder_double $settings]] code figures
    list $code \
        [near [dict get $figures wlb_fall_ns] 4.44 0.2] \
        [near [dict get $figures wlb_rise_ns] 4.44 0.2] \
        [near [dict get $figures energy_fj] 2400 60]
} -result {0 1 1 1}

# ----------------------------------------------------------------------------
# Worst edge in either order
# ----------------------------------------------------------------------------
# Row 22 is addressed in the first cycle and row 30 in the last but one.

test decoder-worst-first {a slow row in the first cycle sets the worst edge} -body {
    lassign [run_deck [standin_deck decoder_slow_first {slow_row 22}]] code figures
    list $code \
        [near [dict get $figures wlb_fall_ns] 6.65 0.3] \
        [near [dict get $figures wlb_rise_ns] 6.65 0.3]
} -result {0 1 1}

test decoder-worst-last {a slow row in a late cycle sets the worst edge} -body {
    lassign [run_deck [standin_deck decoder_slow_last {slow_row 30}]] code figures
    list $code \
        [near [dict get $figures wlb_fall_ns] 6.65 0.3] \
        [near [dict get $figures wlb_rise_ns] 6.65 0.3]
} -result {0 1 1}

# ----------------------------------------------------------------------------
# Wrong selection
# ----------------------------------------------------------------------------
# A line that never falls fails its level check and loses its four timed
# edges, so it counts five times, and the edge figures are left out.
# Row 1 falling with row 0 fails one level check, and row 1 is never
# addressed by the bench.

test decoder-stuck-row {an addressed line that never falls is wrong} -body {
    lassign [run_deck [standin_deck decoder_stuck {stuck_row 25}]] code figures
    list $code \
        [dict get $figures wrong_outputs] \
        [dict exists $figures wlb_fall_ns] \
        [dict exists $figures wlb_rise_ns]
} -result {0 5 0 0}

test decoder-shared-row {two rows on one address} -body {
    set settings {leader 0 follower 1}
    lassign [run_deck [standin_deck decoder_shared $settings]] code figures
    dict get $figures wrong_outputs
} -result 1

# The dummy must fall in the twelve cycles that address a row as well, so
# a dummy that opens only with DSEL fails one level check in each.

test decoder-dummy-with-dsel {a dummy that opens only with DSEL is wrong} -body {
    lassign [run_deck [standin_deck decoder_dummy_dsel {dummy_dsel 1}]] code figures
    list $code [dict get $figures wrong_outputs]
} -result {0 12}

# ----------------------------------------------------------------------------
# Missing input
# ----------------------------------------------------------------------------

test decoder-missing-output {a stand-in without the dummy line gives no figure} -body {
    set dir [standin_deck decoder_missing {}]
    set path [file join $dir decoder_standin.sp]
    set in [open $path]
    set text [read $in]
    close $in
    regsub -line {^rdrvd .*$} $text {} text
    regsub -line {^\+ WLB26 .* WLBD$} $text {+ WLB26 WLB27 WLB28 WLB29 WLB30 WLB31} text
    set out [open $path w]
    puts $out $text
    close $out
    lassign [run_deck $dir] code figures
    list [expr {$code != 0}] [dict exists $figures wrong_outputs]
} -result {1 0}

# ----------------------------------------------------------------------------
# Simulator counts
# ----------------------------------------------------------------------------
# ngspice prints a row for every accepted time point of the one transient.

test decoder-counts {the counts are ngspice's own over the transient} -body {
    lassign [run_deck [add_rusage [standin_deck decoder_counted {}]]] code figures output
    list $code {*}[counts_check $figures $output] \
        [expr {[dict get $figures accepted_points] == [transient_rows $output]}]
} -result {0 1 1 1 1}

cleanupTests
