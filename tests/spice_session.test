# ============================================================================
# spice_session.test           ngspice session, parsers and sa_offset
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches spice_session.tcl]

set scratch [file join $root build run_tcl tests spice_session]
file delete -force $scratch
file mkdir $scratch

proc error_code {script} {
    catch {uplevel 1 $script} message options
    return [dict get $options -errorcode]
}

# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

set goodLog {ngspice 86 -> print read_time read_done
read_time = 5.3708071985e-07
read_done = 6.6349617672e-01
ngspice 87 -> print v(dout)
v(dout) = 1.2000000018e+00
}

proc write_log {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test parse-1.1 {values from a good log} -body {
    list [session::parse_value $goodLog read_time] [session::parse_value $goodLog read_done] \
         [session::parse_value $goodLog v(dout)]
} -result {5.3708071985e-7 0.66349617672 1.2000000018}

test parse-1.2 {value from a good log file} -body {
    session::parse_log [write_log good.log $goodLog] read_done
} -result 0.66349617672

test parse-1.3 {a command echo is not taken for a value} -body {
    error_code {session::parse_value "ngspice 5 -> let read_time = time\[0\]\n" read_time}
} -result {SESSION PARSE MISSING}

test parse-2.1 {missing log file fails} -body {
    error_code {session::parse_log [file join $scratch absent.log] read_time}
} -result {SESSION PARSE NOFILE}

test parse-2.2 {empty log file fails} -body {
    error_code {session::parse_log [write_log empty.log ""] read_time}
} -result {SESSION PARSE EMPTY}

test parse-2.3 {missing value fails} -body {
    error_code {session::parse_value $goodLog read_dout}
} -result {SESSION PARSE MISSING}

test parse-2.4 {truncated log fails} -body {
    set cut [string range $goodLog 0 [expr {[string first "read_done = " $goodLog] + 11}]]
    error_code {session::parse_log [write_log cut.log $cut] read_done}
} -result {SESSION PARSE GARBLED}

test parse-2.5 {log cut before the value fails} -body {
    set cut [string range $goodLog 0 [expr {[string first "read_done" $goodLog] - 1}]]
    error_code {session::parse_log [write_log cut2.log $cut] read_done}
} -result {SESSION PARSE MISSING}

test parse-2.6 {garbled values fail} -body {
    list [error_code {session::parse_value "read_time = 5.37e-07xyz\n" read_time}] \
         [error_code {session::parse_value "read_time = nan\n" read_time}] \
         [error_code {session::parse_value "read_time = 1.2.3\n" read_time}]
} -result {{SESSION PARSE GARBLED} {SESSION PARSE GARBLED} {SESSION PARSE GARBLED}}

test parse-3.1 {analysis temperature} -body {
    session::parse_temperature "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n"
} -result 70.0

test parse-3.2 {missing analysis temperature fails} -body {
    error_code {session::parse_temperature $goodLog}
} -result {SESSION PARSE MISSING}

# ----------------------------------------------------------------------------
# ngspice session on the stand-in
# ----------------------------------------------------------------------------

set standin [file join $here cases sa_standin.sp]
set userinit [file join $scratch init]
file mkdir $userinit
set channel [open [file join $userinit .spiceinit] w]
puts $channel "set num_threads=1"
puts $channel "osdi [file join $root build osdi spot.osdi]"
close $channel
set env(SPICE_USERINIT_DIR) $userinit

proc standin_variant {name args} {
    set channel [open $::standin r]
    set text [read $channel]
    close $channel
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "stand-in has no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    write_log $name $text
}

proc write_deck {name core} {
    set header [write_log header_27.sp ".option seed=1\n.temp 27\n.param vdd=1.2\n"]
    write_log $name "session test\n.include $header\n.include $core\n.end\n"
}

proc standin_setting {itest {vdd 1.2}} {
    dict create temp 27 vdd $vdd alters [list "alter vsup dc = $vdd" \
        "alter @vclk\[pulse\] = \[ $vdd 0 20n 0.5n 0.5n 10u 20u \]" \
        "alter itbl dc = [expr {0.5 * $itest}]" "alter itblb dc = [expr {0.5 * $itest}]"] \
        saves {v(bl) v(blb)} probe {v(bl)[0] - v(blb)[0]}
}

test session-1.1 {reads on both sides of the stand-in offset} -body {
    set session [session::start [write_deck session.sp $standin] \
        [file join $scratch session.err] "" $scratch]
    set low [session::read_sense $session [standin_setting -1.4e-9]]
    set high [session::read_sense $session [standin_setting -1.2e-9]]
    set reads [session::reads $session]
    session::quit $session
    list [dict get $low reading] [dict get $high reading] $reads \
        [expr {abs([dict get $high probe] + 1.2e-9) < 1e-15}] \
        [expr {[dict get $high done] > 20e-9 && [dict get $high done] < 2.2e-6}]
} -result {0 1 2 1 1}

test session-1.2 {stuck amplifier reads undecided} -body {
    set core [standin_variant stuck.sp ".param sa_stuck=0" ".param sa_stuck=1"]
    set session [session::start [write_deck stuck_deck.sp $core] \
        [file join $scratch stuck.err] "" $scratch]
    set result [session::read_sense $session [standin_setting 0]]
    session::quit $session
    list [dict get $result reading] [dict get $result done]
} -result {undecided -1}

test session-1.3 {altered supply reaches the stand-in} -body {
    set session [session::start [write_deck supply.sp $standin] \
        [file join $scratch supply.err] "" $scratch]
    set setting [standin_setting -1.0e-9 1.08]
    dict set setting probe {v(vdd)[0]}
    dict lappend setting saves v(vdd)
    set result [session::read_sense $session $setting]
    session::quit $session
    list [dict get $result reading] [expr {abs([dict get $result probe] - 1.08) < 1e-9}]
} -result {0 1}

test session-2.1 {deck that does not load fails} -body {
    set deck [write_log broken.sp "broken\n.include [file join $scratch absent.sp]\n.end\n"]
    error_code {session::start $deck [file join $scratch broken.err] "" $scratch}
} -result {SESSION EOF}

test session-2.2 {transient that stops three times with timestep too small fails the read} -body {
    set core [standin_variant failing.sp "cx x 0 1p" \
        "cx x 0 1p\nbfail x 0 i = 1e3*u(v(x))*(1 - u(v(x) - 1e-3))"]
    set session [session::start [write_deck failing_deck.sp $core] \
        [file join $scratch failing.err] "" $scratch]
    set code [error_code {session::read_sense $session [standin_setting 0]}]
    set counts [list [session::reads $session] [session::retries $session]]
    session::quit $session
    list $code $counts
} -result {{SESSION SIMFAIL} {3 2}}

test session-2.3 {ngspice that quits mid-session fails} -body {
    set session [session::start [write_deck quit.sp $standin] \
        [file join $scratch quit.err] "" $scratch]
    set code [error_code {session::send $session quit}]
    session::quit $session
    set code
} -result {SESSION EOF}

# ----------------------------------------------------------------------------
# Simulator counts of a session
# ----------------------------------------------------------------------------
# The same read twice runs the same transient, so it costs the same counts.
# destroy all and delete all before each read leave the counts as they are.

source [file join $root benches spice_run.tcl]

proc session_counts {session} {
    spice::counts [session::send $session {{rusage totiter accept}}]
}

test session-3.1 {the counts add up over the reads of a session} -body {
    set session [session::start [write_deck counted.sp $standin] \
        [file join $scratch counted.err] "" $scratch]
    set start [session_counts $session]
    session::read_sense $session [standin_setting -1.4e-9]
    set first [session_counts $session]
    session::read_sense $session [standin_setting -1.4e-9]
    set second [session_counts $session]
    session::quit $session
    list $start [expr {[dict get $first accepted_points] > 0}] \
        [expr {$second eq [spice::add_counts $first $first]}]
} -result {{newton_iterations 0 accepted_points 0} 1 1}

# Each failed read is three stopped transients.
test session-3.2 {transients that stopped are counted} -body {
    set core [standin_variant failing_counted.sp "cx x 0 1p" \
        "cx x 0 1p\nbfail x 0 i = 1e3*u(v(x))*(1 - u(v(x) - 1e-3))"]
    set session [session::start [write_deck failing_counted_deck.sp $core] \
        [file join $scratch failing_counted.err] "" $scratch]
    catch {session::read_sense $session [standin_setting 0]}
    set first [session_counts $session]
    catch {session::read_sense $session [standin_setting 0]}
    set second [session_counts $session]
    session::quit $session
    list [expr {[dict get $first newton_iterations] > 0}] \
        [expr {$second eq [spice::add_counts $first $first]}]
} -result {1 1}

# ----------------------------------------------------------------------------
# sa_offset end to end on the stand-in
# ----------------------------------------------------------------------------
# The corner is 0 C and 1.08 V. The stand-in offset of 1.33 nA at 27 C and
# 1.2 V becomes 0.79 nA at 0 C, 0.97 nA at 1.08 V and 0.43 nA at the corner,
# so a trim that misses the temperature or the supply gives code -2 or -1
# instead of -3.

proc run_bench {name core {temp 0} {vdd 1.08} {seed ".option seed=1"}} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    set header [write_log $name.header "$seed\n.temp $temp\n.param vdd=$vdd\n"]
    set netlist [write_log $name.netlist "* no blocks\n"]
    set command [list env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
        SIGNOFF_DIR=$dir SIGNOFF_CORNER=test SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp \
        SIGNOFF_SEED=1 WISBIT_SA_CORE=$core \
        [info nameofexecutable] [file join $::root benches sa_offset.tcl]]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [dict create status $status figures $figures output $output]
}

# sa_offset bisects to 0.1 nA
proc near {figures name expected} {
    expr {abs([dict get $figures $name] - $expected) <= 0.1}
}

test bench-1.1 {positive stand-in offset} -body {
    set run [run_bench positive $standin]
    set figures [dict get $run figures]
    list [dict get $run status] [dict get $figures trim_code] \
        [dict get $figures trim_saturated] [near $figures pretrim_offset_na -0.43] \
        [near $figures residual_offset_na 1.07] [dict get $figures weak_errors] \
        [dict get $figures mismatch_kept] [dict get $figures reads]
} -result {0 -3 0 1 1 0 1 15}

test bench-1.2 {negative stand-in offset with a widened bracket} -body {
    set core [standin_variant negative.sp ".param sa_ioff=1.33n" ".param sa_ioff=-0.83n"]
    set run [run_bench negative $core]
    set figures [dict get $run figures]
    list [dict get $run status] [dict get $figures trim_code] \
        [dict get $figures trim_saturated] [near $figures pretrim_offset_na 1.73] \
        [near $figures residual_offset_na 0.73] [dict get $figures weak_errors] \
        [dict get $figures mismatch_kept] [dict get $figures reads]
} -result {0 2 0 1 1 0 1 14}

test bench-1.3 {saturated trim is reported with its residual} -body {
    set core [standin_variant saturated.sp ".param sa_ioff=1.33n" ".param sa_ioff=5.03n"]
    set run [run_bench saturated $core]
    set figures [dict get $run figures]
    list [dict get $run status] [dict get $figures trim_code] \
        [dict get $figures trim_saturated] [near $figures residual_offset_na -0.13]
} -result {0 -8 1 1}

test bench-1.4 {drawn offset is kept across the corner change} -body {
    set core [standin_variant drawn.sp ".param sa_sigma=0" ".param sa_sigma=1"]
    set run [run_bench drawn $core]
    set figures [dict get $run figures]
    dict with figures {}
    list [dict get $run status] $mismatch_kept \
        [expr {abs($pretrim_offset_na - $residual_offset_na - 0.5 * $trim_code) <= 0.1 + 1e-9}]
} -result {0 1 1}

# The residual search takes its itest = 0 read at code -3 from the trim, and
# the mismatch check simulates the first read again.
test bench-1.5 {typical corner reuses the trim reads at itest 0 only} -body {
    set run [run_bench typical $standin 27 1.2]
    set figures [dict get $run figures]
    list [dict get $run status] [dict get $figures trim_code] \
        [near $figures pretrim_offset_na -1.33] [near $figures residual_offset_na 0.17] \
        [dict get $figures mismatch_kept] [dict get $figures reads]
} -result {0 -3 1 1 1 13}

# The counts are those of the session's last rusage, in its transcript.
test bench-1.6 {the session's counts are printed} -body {
    set run [run_bench counted $standin]
    set figures [dict get $run figures]
    set channel [open [file join $scratch counted sa_offset.out]]
    set transcript [read $channel]
    close $channel
    set counts [spice::counts $transcript]
    list [dict get $run status] \
        [expr {[dict get $figures newton_iterations] == [dict get $counts newton_iterations]}] \
        [expr {[dict get $figures accepted_points] == [dict get $counts accepted_points]}] \
        [expr {[dict get $figures accepted_points] > [dict get $figures reads]}]
} -result {0 1 1 1}

test bench-2.1 {stuck amplifier fails with no offset figures} -body {
    set core [standin_variant stuck.sp ".param sa_stuck=0" ".param sa_stuck=1"]
    set run [run_bench stuck $core]
    set figures [dict get $run figures]
    list [dict get $run status] [lsort [dict keys $figures]]
} -result {1 {accepted_points newton_iterations reads retries}}

test bench-2.2 {header with no seed fails} -body {
    dict get [run_bench noseed $standin 0 1.08 "* no seed"] status
} -result 2

test bench-2.3 {missing environment fails} -body {
    set status 0
    if {[catch {exec env -u SIGNOFF_HEADER [info nameofexecutable] \
            [file join $root benches sa_offset.tcl] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set status
} -result 2

cleanupTests
