# ============================================================================
# segments.test                Segment driver on a small RC circuit
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]
source [file join $root benches segments.tcl]

# ----------------------------------------------------------------------------
# Circuit and sources
# ----------------------------------------------------------------------------
# slow charges from 0 V towards 1 V with a 2 us time constant, so its value
# after a boundary shows whether the state was handed over. The square wave,
# a clock of three pulses, an address line and a current step are read back
# at known times on both sides of each boundary.

set tau 2e-6
set body {
vone  one   0     1
rslow one   slow  2meg
cslow slow  0     1p
rsq   sq    0     1meg
rclk  clk   0     1meg
radr  adr   0     1meg
rcur  cur   0     1meg
}
set sources {
    {vsq  sq   0 pulse {-0.03 0.03 0 1e-9 1e-9 49e-9 100e-9}}
    {vclk clk  0 pulse {1 0 300e-9 0.5e-9 0.5e-9 699e-9 1.5e-6 3}}
    {vadr adr  0 pwl   {0 0 1.52e-6 0 1.5205e-6 1 3.02e-6 1 3.0205e-6 0}}
    {icur 0  cur pulse {0 1e-6 2e-6 1e-9 1e-9 1 2}}
}
set boundaries {0 1.2755e-6 2.7755e-6 4.6e-6}

# value of each source at an absolute time away from its edges
proc expected {node t} {
    switch -- $node {
        sq  { return [expr {fmod($t, 100e-9) < 50e-9 ? 0.03 : -0.03}] }
        clk {
            set cycle [expr {floor(($t - 300e-9) / 1.5e-6)}]
            set place [expr {$t - 300e-9 - $cycle * 1.5e-6}]
            if {$t < 300e-9 || $cycle >= 3 || $place > 0.7e-6} {
                return 1
            }
            return 0
        }
        adr { return [expr {$t > 1.52e-6 && $t < 3.02e-6 ? 1 : 0}] }
        cur { return [expr {$t > 2e-6 ? 1 : 0}] }
        slow { return [expr {1 - exp(-$t / $::tau)}] }
    }
}

set samples {0.12e-6 0.92e-6 1.33e-6 1.92e-6 2.83e-6 3.42e-6 4.02e-6 4.57e-6}

proc measure {index ts te} {
    set lines {}
    foreach t $::samples {
        if {$t >= $ts && $t < $te} {
            set local [segments::number [expr {$t - $ts}]]
            set tag [string map {. p - m} [format %.3g [expr {$t * 1e6}]]]
            foreach node {sq clk adr cur slow} {
                append lines "meas tran ${node}_$tag find v($node) at=$local\n"
                append lines "echo \"${node}_$tag = \$&${node}_$tag\"\n"
            }
        }
    }
    return $lines
}

proc setup {name {bounds ""} {caps {10n 3n 1n}}} {
    global body sources boundaries
    if {$bounds eq ""} {
        set bounds $boundaries
    }
    set dir [deck_folder $name]
    write_deck $dir {title} {}
    set header [file join $dir header.sp]
    set out [open $header w]
    puts $out ".temp 27"
    close $out
    set netlist [file join $dir netlist.sp]
    set out [open $netlist w]
    puts $out "* no blocks"
    close $out
    set ::env(SPICE_USERINIT_DIR) $dir
    return [dict create title "segments test" header $header netlist $netlist \
        body $body sources $sources boundaries $bounds step 10n caps $caps \
        margin 24e-9 rundir $dir measure measure]
}

# every sample, by name, from the segments that measured it
proc sampled {result} {
    set values [dict create]
    foreach segment [dict get $result segments] {
        dict for {name value} [dict get $segment figures] {
            dict set values $name $value
        }
    }
    return $values
}

proc matches {values tolerance} {
    set misses {}
    foreach t $::samples {
        set tag [string map {. p - m} [format %.3g [expr {$t * 1e6}]]]
        foreach node {sq clk adr cur slow} {
            set want [expected $node $t]
            if {$node eq "cur"} {
                set want [expr {$want * 1.0}]
            }
            if {![dict exists $values ${node}_$tag]
                    || abs([dict get $values ${node}_$tag] - $want) > $tolerance} {
                lappend misses ${node}_$tag
            }
        }
    }
    return $misses
}

# ----------------------------------------------------------------------------
# Known answers across boundaries
# ----------------------------------------------------------------------------

test segments-1.1 {sources and state continue across two boundaries} -body {
    set result [segments::run [setup known]]
    list [llength [dict get $result segments]] [dict get $result reruns] \
        [matches [sampled $result] 2e-3]
} -result {3 0 {}}

test segments-1.2 {segmented and unsegmented runs agree} -body {
    set whole [sampled [segments::run [setup whole {0 4.6e-6}]]]
    set parts [sampled [segments::run [setup parts]]]
    set worst 0
    dict for {name value} $whole {
        set worst [expr {max($worst, abs($value - [dict get $parts $name]))}]
    }
    expr {$worst < 1e-4}
} -result 1

# The state check: slow must start the second segment where the first ended
test segments-1.3 {a segment starts from the handed state} -body {
    set values [sampled [segments::run [setup handed]]]
    expr {abs([dict get $values slow_1p33] - (1 - exp(-1.33e-6 / $tau))) < 2e-3}
} -result 1

# ----------------------------------------------------------------------------
# Reruns
# ----------------------------------------------------------------------------

set simulator "[info nameofexecutable] [file join $root tests cases stopping_simulator.tcl]"

test segments-2.1 {a stopped segment is rerun on the next cap} -setup {
    set env(WISBIT_SIMULATOR) $simulator
    set env(WISBIT_STOP) {segment_01_10n.sp}
} -body {
    set result [segments::run [setup rerun]]
    list [dict get $result reruns] \
        [lmap segment [dict get $result segments] {dict get $segment cap}] \
        [matches [sampled $result] 2e-3]
} -cleanup {
    unset env(WISBIT_SIMULATOR) env(WISBIT_STOP)
} -result {1 {10n 3n 10n} {}}

test segments-2.2 {reruns add up over the segments} -setup {
    set env(WISBIT_SIMULATOR) $simulator
    set env(WISBIT_STOP) {segment_00_10n.sp segment_02_10n.sp segment_02_3n.sp}
} -body {
    set result [segments::run [setup reruns]]
    list [dict get $result reruns] \
        [lmap segment [dict get $result segments] {dict get $segment cap}]
} -cleanup {
    unset env(WISBIT_SIMULATOR) env(WISBIT_STOP)
} -result {3 {3n 10n 1n}}

test segments-2.3 {a third stop of one segment fails the run} -setup {
    set env(WISBIT_SIMULATOR) $simulator
    set env(WISBIT_STOP) {segment_01_*.sp}
} -body {
    list [catch {segments::run [setup third]} message options] \
        [dict get $options -errorcode]
} -cleanup {
    unset env(WISBIT_SIMULATOR) env(WISBIT_STOP)
} -result {1 {SPICE STOPPED}}

# ----------------------------------------------------------------------------
# Simulator counts
# ----------------------------------------------------------------------------
# The stand-in prints 1000 iterations and 100 accepted points for a stopped
# run unless WISBIT_STOP_COUNTS says otherwise.

proc segment_counts {result} {
    set total {}
    foreach segment [dict get $result segments] {
        set total [spice::add_counts $total [dict get $segment counts]]
    }
    return $total
}

test segments-3.1 {the counts add up over the segments} -body {
    set result [segments::run [setup counted]]
    set counts [dict get $result counts]
    list [expr {$counts eq [log_counts [file join [temporaryDirectory] counted] *.log]}] \
        [expr {$counts eq [segment_counts $result]}] \
        [expr {[dict get $counts newton_iterations] > [dict get $counts accepted_points]}] \
        [expr {[dict get $counts accepted_points] > 0}]
} -result {1 1 1 1}

test segments-3.2 {the counts of a segmented run include a rerun} -setup {
    set env(WISBIT_SIMULATOR) $simulator
    set env(WISBIT_STOP) {segment_01_10n.sp}
} -body {
    set result [segments::run [setup counted_rerun]]
    set dir [file join [temporaryDirectory] counted_rerun]
    set through [log_counts $dir {segment_0[02]_10n.log segment_01_3n.log}]
    set counts [dict get $result counts]
    set second [lindex [dict get $result segments] 1]
    list [expr {$counts eq [log_counts $dir *.log]}] \
        [expr {[dict get $counts newton_iterations] - [dict get $through newton_iterations]}] \
        [expr {[dict get $counts accepted_points] - [dict get $through accepted_points]}] \
        [expr {[dict get $second counts] eq [spice::add_counts \
            {newton_iterations 1000 accepted_points 100} \
            [log_counts $dir segment_01_3n.log]]}]
} -cleanup {
    unset env(WISBIT_SIMULATOR) env(WISBIT_STOP)
} -result {1 1000 100 1}

test segments-3.3 {a stopped run that prints no counts fails} -setup {
    set env(WISBIT_SIMULATOR) $simulator
    set env(WISBIT_STOP) {segment_01_10n.sp}
    set env(WISBIT_STOP_COUNTS) {}
} -body {
    list [catch {segments::run [setup uncounted]} message options] \
        [dict get $options -errorcode] [regexp {segment_01_10n\.log} $message]
} -cleanup {
    unset env(WISBIT_SIMULATOR) env(WISBIT_STOP) env(WISBIT_STOP_COUNTS)
} -result {1 {SPICE COUNTS MISSING} 1}

# ----------------------------------------------------------------------------
# Source continuation
# ----------------------------------------------------------------------------

test continued-1.1 {a pulse inside its pulse starts at v2} -body {
    segments::continued {v1 a 0 pulse {0 1 10e-9 1e-9 1e-9 20e-9 100e-9}} 120e-9 1e-6
} -result {v1 a 0 pulse(1 0 1.1e-08 1e-09 1e-09 7.8e-08 1e-07)}

test continued-1.2 {a pulse between pulses keeps its levels} -body {
    segments::continued {v1 a 0 pulse {0 1 10e-9 1e-9 1e-9 20e-9 100e-9}} 160e-9 1e-6
} -result {v1 a 0 pulse(0 1 5e-08 1e-09 1e-09 2e-08 1e-07)}

test continued-1.3 {a counted pulse counts down} -body {
    segments::continued {v1 a 0 pulse {1 0 10e-9 1e-9 1e-9 20e-9 100e-9 3}} 160e-9 1e-6
} -result {v1 a 0 pulse(1 0 5e-08 1e-09 1e-09 2e-08 1e-07 1)}

test continued-1.4 {a counted pulse that has ended is DC} -body {
    segments::continued {v1 a 0 pulse {1 0 10e-9 1e-9 1e-9 20e-9 100e-9 3}} 260e-9 1e-6
} -result {v1 a 0 dc 1}

test continued-1.5 {a step that has settled is DC at its new level} -body {
    segments::continued {i1 0 b pulse {0 2e-08 1e-6 1e-9 1e-9 1 2}} 3e-6 10e-6
} -result {i1 0 b dc 2e-08}

test continued-1.6 {a pulse whose next edge is past the run is DC} -body {
    segments::continued {v1 a 0 pulse {0 1 10e-9 1e-9 1e-9 20e-9 100e-9}} 160e-9 200e-9
} -result {v1 a 0 dc 0}

test continued-1.7 {a PWL is cut at the start and interpolated} -body {
    segments::continued {v1 a 0 pwl {0 0 1e-6 1 2e-6 1 3e-6 0}} 0.25e-6 4e-6
} -result {v1 a 0 pwl(0 0.25 7.5e-07 1 1.75e-06 1 2.75e-06 0)}

test continued-1.8 {a PWL past its last point is DC} -body {
    segments::continued {v1 a 0 pwl {0 0 1e-6 1.2}} 2e-6 4e-6
} -result {v1 a 0 dc 1.2}

test continued-2.1 {a start on an edge fails} -body {
    catch {segments::continued {v1 a 0 pulse {0 1 10e-9 1e-9 1e-9 20e-9 100e-9}} \
        110.5e-9 1e-6} message options
    dict get $options -errorcode
} -result {SEGMENTS EDGE}

test continued-2.2 {a counted pulse cannot start inside a pulse} -body {
    catch {segments::continued {v1 a 0 pulse {1 0 10e-9 1e-9 1e-9 20e-9 100e-9 3}} \
        120e-9 1e-6} message options
    dict get $options -errorcode
} -result {SEGMENTS EDGE}

test continued-2.3 {an unknown kind fails} -body {
    catch {segments::continued {v1 a 0 sin {0 1 1e6}} 0 1e-6} message options
    dict get $options -errorcode
} -result {SEGMENTS SOURCE}

# ----------------------------------------------------------------------------
# Boundaries, decks and raw files
# ----------------------------------------------------------------------------

test boundaries-1.1 {a boundary near an edge fails, on either side} -body {
    set source {{vsq sq 0 pulse {-0.03 0.03 0 1e-9 1e-9 49e-9 100e-9}}}
    list [catch {segments::check_boundaries $source {0 1.265e-6 2e-6} 24e-9}] \
        [catch {segments::check_boundaries $source {0 1.2855e-6 2e-6} 24e-9}] \
        [catch {segments::check_boundaries $source {0 1.2755e-6 2e-6} 24e-9}]
} -result {1 1 0}

test boundaries-1.2 {a boundary on a PWL ramp fails} -body {
    catch {segments::check_boundaries {{v1 a 0 pwl {0 0 1e-6 1}}} {0 0.5e-6 2e-6} 24e-9} \
        message options
    dict get $options -errorcode
} -result {SEGMENTS BOUNDARY}

test xspice-1.1 {a deck with XSPICE state is refused} -body {
    set deck [setup xspice]
    dict append deck body "aseq \[clk\] \[q\] seq\n.model seq d_cosim simulation=\"ivlng\"\n"
    catch {segments::run $deck} message options
    dict get $options -errorcode
} -result {SEGMENTS XSPICE}

test raw-1.1 {a missing raw file fails} -body {
    catch {segments::read_raw [file join [temporaryDirectory] none.raw]} message options
    dict get $options -errorcode
} -result {SEGMENTS RAW}

test raw-1.2 {a garbled raw file fails} -body {
    set path [file join [temporaryDirectory] garbled.raw]
    set out [open $path w]
    puts $out "Title: x\nNo. Variables: 3\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\nBinary:"
    close $out
    catch {segments::read_raw $path} message options
    dict get $options -errorcode
} -result {SEGMENTS RAW}

test raw-1.3 {a raw file that ends early fails} -body {
    set path [file join [temporaryDirectory] short.raw]
    set out [open $path wb]
    puts -nonewline $out "No. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n"
    puts -nonewline $out [binary format q4 {0 1 2 3}]
    close $out
    catch {segments::read_raw $path} message options
    dict get $options -errorcode
} -result {SEGMENTS RAW}

test state-1.1 {a node missing from a segment's first point fails} -body {
    catch {segments::state_error {a 1.0 b 0.5} {a 1.0}} message options
    dict get $options -errorcode
} -result {SEGMENTS STATE}

test state-1.2 {the worst node of the first point is named} -body {
    lassign [segments::state_error {a 1.0 b 0.5 c 0.2} {a 1.0 b 0.4 c 0.25}] error node
    list [format %.3f $error] $node
} -result {0.100 b}

cleanupTests
