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

proc standin_deck {name settings {replace {}}} {
    global env
    set dir [deck_folder $name]
    set standin [standin_copy $dir tests/cases/sa_read_standin.sp $settings]
    set lines [bench_lines benches/sa_read.sp $replace]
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
# moves it by 5 mV, and its time constant is 500 ns. A balanced race takes
# 800 ns and DONE follows 1.2 ns later. A weak race runs at the 800 ns pace
# for the 9.5 ns that its line takes to lead by 5 mV and at the 300 ns pace
# after that, so it lasts about 306 ns. DOUT settles 0.2 ns after the
# decision and DONE rises 1.2 ns after it, 1.0 ns apart.

test sa-read-known-1 {race, weak reads, DONE and line of the stand-in} -body {
    lassign [run_deck [standin_deck sa_known {}]] code figures
    list $code \
        [near [dict get $figures t0_ns] 801.2 2] \
        [near [dict get $figures weak_read_time_bl_ns] 306 4] \
        [near [dict get $figures weak_read_time_blb_ns] 306 4] \
        [near [dict get $figures weak_read_time_ns] 306 4] \
        [near [dict get $figures done_after_dout_ns] 0.99 0.03] \
        [dict get $figures dout_crossings] \
        [near [dict get $figures bl_rest_v] 0.040 0.001] \
        [near [dict get $figures line_step_mv] 5.0 0.1] \
        [near [dict get $figures line_tau_ns] 500 20]
} -result {0 1 1 1 1 1 0 1 1 1}

test sa-read-known-2 {a line twice as slow and a longer race} -body {
    set settings {line_cap 73f race_time 1.6u}
    lassign [run_deck [standin_deck sa_slow $settings]] code figures
    list $code \
        [near [dict get $figures t0_ns] 1601.2 2] \
        [near [dict get $figures line_tau_ns] 1000 30]
} -result {0 1 1}

# A selected stand-in cell keeps its gate 0.9 V over the higher line, and
# its spot's 37 nA splits the lines by 0.17 V over a 306 ns weak read, so
# the worst oxide is 1.07 V and comes from the weak reads. With every gate
# held at 1.5 V the worst is 1.46 V over the resting lines of the race, 0.23
# V past the top of the square wave.
test sa-read-oxide-weak {the worst unbroken oxide is in a weak read} -body {
    lassign [run_deck [standin_deck sa_oxide_weak {}]] code figures
    list $code \
        [near [dict get $figures intact_oxide_max_v] 1.07 0.01] \
        [near [dict get $figures oxide_headroom_v] 0.16 0.01]
} -result {0 1 1}

test sa-read-oxide-race {the worst unbroken oxide is in the race} -body {
    lassign [run_deck [standin_deck sa_oxide_race {gate_hold 1.5}]] code figures
    list $code \
        [near [dict get $figures intact_oxide_max_v] 1.46 0.01] \
        [near [dict get $figures oxide_headroom_v] -0.23 0.01]
} -result {0 1 1}

test sa-read-done-later {DONE 2.2 ns after the decision} -body {
    lassign [run_deck [standin_deck sa_done_late {done_delay 2.2n}]] code figures
    list $code [near [dict get $figures done_after_dout_ns] 1.99 0.03]
} -result {0 1}

# ----------------------------------------------------------------------------
# Worst supply phase
# ----------------------------------------------------------------------------
# One read is made 1.25 times slower by the time of its CLK fall. The
# balanced reads fall at 100 ns plus 2512.5 ns a read, the weak BL reads at
# 2600 ns plus 5012.5 ns a read and the weak BLB reads 2506.25 ns after each.

proc slow_read {name from to} {
    lassign [run_deck [standin_deck $name [list slow_from $from slow_to $to]]] \
        code figures
    return [list $code $figures]
}

test sa-read-race-worst-first {the slow race is the first read} -body {
    lassign [slow_read sa_race_first 0.05 0.15] code figures
    list $code \
        [near [dict get $figures t0_ns] 1001.2 2] \
        [dict get $figures t0_phase_ns]
} -result {0 1 0}

test sa-read-race-worst-last {the slow race is the last read} -body {
    lassign [slow_read sa_race_last 17.66 17.72] code figures
    list $code \
        [near [dict get $figures t0_ns] 1001.2 2] \
        [dict get $figures t0_phase_ns]
} -result {0 1 87.5}

test sa-read-weak-worst-first {the slow weak read is the first BL read} -body {
    lassign [slow_read sa_weak_first 2.59 2.605] code figures
    list $code \
        [near [dict get $figures weak_read_time_ns] 382 5] \
        [near [dict get $figures weak_read_time_bl_ns] 382 5] \
        [near [dict get $figures weak_read_time_blb_ns] 306 4] \
        [dict get $figures weak_read_phase_ns] \
        [dict get $figures weak_read_bl_phase_ns]
} -result {0 1 1 1 0 0}

test sa-read-weak-worst-last {the slow weak read is the last BLB read} -body {
    lassign [slow_read sa_weak_last 40.15 40.25] code figures
    list $code \
        [near [dict get $figures weak_read_time_ns] 382 5] \
        [near [dict get $figures weak_read_time_bl_ns] 306 4] \
        [near [dict get $figures weak_read_time_blb_ns] 382 5] \
        [dict get $figures weak_read_phase_ns] \
        [dict get $figures weak_read_blb_phase_ns]
} -result {0 1 1 1 93.75 93.75}

# In the slow window DONE crosses a quarter of its RC step, at 0.498 ns, so
# that read's DONE follows DOUT by about 0.28 ns against 0.98 ns in the rest.
proc early_done {name from to} {
    set settings [list slow_from $from slow_to $to slow_scale 1 fast_done 1]
    lassign [run_deck [standin_deck $name $settings]] code figures
    return [list $code \
        [near [dict get $figures done_after_dout_ns] 0.28 0.03] \
        [dict get $figures done_after_dout_phase_ns]]
}

test sa-read-after-worst-first {the tightest DONE is the first BL read} -body {
    early_done sa_after_first 2.59 2.605
} -result {0 1 0}

test sa-read-after-worst-last {the tightest DONE is the last BLB read} -body {
    early_done sa_after_last 40.15 40.25
} -result {0 1 93.75}

# ----------------------------------------------------------------------------
# Wrong order and extra edges
# ----------------------------------------------------------------------------

test sa-read-done-first {DONE ahead of DOUT gives a negative figure} -body {
    set settings {dout_delay 1.2n done_delay 0.2n}
    lassign [run_deck [standin_deck sa_done_first $settings]] code figures
    list $code [near [dict get $figures done_after_dout_ns] -1.01 0.03]
} -result {0 1}

# A pulse on DOUT after every decision crosses VDD/2 twice more. The eight
# balanced reads leave DOUT low, so each adds one crossing beyond the first,
# and each of the 16 weak reads adds two.
test sa-read-dout-pulse {a DOUT pulse after DONE is counted} -body {
    lassign [run_deck [standin_deck sa_pulse {dout_pulse 1}]] code figures
    list $code \
        [dict get $figures dout_crossings] \
        [expr {[dict get $figures done_after_dout_ns] < -1}]
} -result {0 40 1}

# ----------------------------------------------------------------------------
# Missing events
# ----------------------------------------------------------------------------

test sa-read-no-decision {a race that never ends gives no figure} -body {
    lassign [run_deck [standin_deck sa_never {race_never 1}]] code figures
    lmap name {t0_ns weak_read_time_ns done_after_dout_ns dout_crossings} {
        dict exists $figures $name
    }
} -result {0 0 0 0}

test sa-read-no-dout {a DOUT that never moves gives no read figure} -body {
    lassign [run_deck [standin_deck sa_stuck {dout_stuck 1}]] code figures
    lmap name {weak_read_time_ns done_after_dout_ns dout_crossings} {
        dict exists $figures $name
    }
} -result {0 0 0}

# ----------------------------------------------------------------------------
# VBN after the first read
# ----------------------------------------------------------------------------
# 0.05 nA drawn from IREF from 1 us on lowers it by 0.5 mV on the stand-in's
# 10 Mohm. With the bias net renamed in the bench circuit, iref is no node.

test sa-read-vbn-step {a known VBN step} -body {
    lassign [run_deck [standin_deck sa_vbn_step {vbn_step 0.05}]] code figures
    list $code [near [dict get $figures vbn_move_mv] 0.5 0.05]
} -result {0 1}

test sa-read-no-vbn {no iref node gives no VBN figure} -body {
    set dir [deck_folder sa_vbn_core]
    regsub -all {(\s)iref(\s)} [project_text benches/sa_core.sp] {\1vbias\2} core
    set path [file join $dir sa_core.sp]
    set out [open $path w]
    puts $out $core
    close $out
    set replace [dict create benches/sa_core.sp ".include $path"]
    lassign [run_deck [standin_deck sa_no_vbn {} $replace]] code figures output
    list $code [dict exists $figures vbn_move_mv] \
        [regexp -line {^VBN move not measured$} $output]
} -result {0 0 1}

# ----------------------------------------------------------------------------
# Command that repeats a stopped run
# ----------------------------------------------------------------------------
# The command is run as signoff runs it, on the stand-in, with the header
# in a file of its own.

proc run_sa_command {name {skip {}}} {
    global env root
    set dir [deck_folder $name]
    set standin [standin_copy $dir tests/cases/sa_read_standin.sp {}]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    regexp -line {^options\s*=\s*"([^"]*)"} \
        [project_text signoff/wisbit.toml] -> options
    set header [file join $dir header.spice]
    set out [open $header w]
    puts $out [join [list \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerMOShv.lib] mos_tt" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".option $options" ".temp 27" ".param vdd=1.2"] \n]
    close $out
    write_deck $dir {title} {} 1
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $standin \
        SIGNOFF_DIR $dir SPICE_USERINIT_DIR $dir]
    foreach variable $skip {
        unset env($variable)
    }
    set status [catch {exec tclsh [file join $root benches sa_read.tcl] 2>@1} \
        output]
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        unset -nocomplain env($variable)
    }
    array set env $saved
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [list $status $figures]
}

test sa-read-command {the command passes the deck's figures on} -body {
    lassign [run_sa_command sa_command] status figures
    list $status \
        [near [dict get $figures t0_ns] 801.2 2] \
        [near [dict get $figures done_after_dout_ns] 0.99 0.03] \
        [dict get $figures retries] \
        [dict get $figures step_cap_ns]
} -result {0 1 1 0 5.0}

test sa-read-command-no-header {no header gives no figure} -body {
    lassign [run_sa_command sa_command_bare SIGNOFF_HEADER] status figures
    list $status [dict size $figures]
} -result {1 0}

cleanupTests
