# ============================================================================
# sa_read.test                 Measurements of sa_read on a stand-in
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# ----------------------------------------------------------------------------
# Deck on the stand-in blocks
# ----------------------------------------------------------------------------
# The short bench keeps its own dummy word-line driver, so the kit's
# transistor models are loaded as signoff loads them at tt, with the
# configuration's simulator options.

proc standin_deck {name settings} {
    global env
    set dir [deck_folder $name]
    set standin [standin_copy $dir tests/cases/sa_read_standin.sp $settings]
    set lines [bench_lines benches/sa_read.sp {}]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    if {![regexp -line {^options\s*=\s*"([^"]*)"} \
            [project_text signoff/wisbit.toml] -> options]} {
        error "no simulator options in signoff/wisbit.toml"
    }
    set header [list \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerMOShv.lib] mos_tt" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".option $options" \
        ".temp 27" ".param vdd=1.2" ".include $standin"]
    write_deck $dir $lines $header 1
    return $dir
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# Each line is 10 Mohm and 50 fF, so it rests at 40 mV on 4 nA, a 0.5 nA step
# moves it by 5 mV, and its time constant is 500 ns.

test sa-read-known-1 {race, weak reads and line of the stand-in} -body {
    lassign [run_deck [standin_deck sa_known {}]] code figures
    list $code \
        [near [dict get $figures t0_ns] 800 5] \
        [near [dict get $figures weak_read_time_bl_ns] 300 5] \
        [near [dict get $figures weak_done_time_blb_ns] 300 5] \
        [near [dict get $figures bl_rest_v] 0.040 0.001] \
        [near [dict get $figures line_step_mv] 5.0 0.1] \
        [near [dict get $figures line_tau_ns] 500 20]
} -result {0 1 1 1 1 1 1}

test sa-read-known-2 {a line twice as slow and a longer race} -body {
    set settings {line_cap 73f race_time 1.6u}
    lassign [run_deck [standin_deck sa_slow $settings]] code figures
    list $code \
        [near [dict get $figures t0_ns] 1600 5] \
        [near [dict get $figures line_tau_ns] 1000 30]
} -result {0 1 1}

# ----------------------------------------------------------------------------
# Missing events
# ----------------------------------------------------------------------------

test sa-read-no-decision {a race that never ends gives no race time} -body {
    lassign [run_deck [standin_deck sa_never {race_never 1}]] code figures
    list [dict exists $figures t0_ns] \
        [dict exists $figures weak_read_time_bl_ns]
} -result {0 0}

cleanupTests
