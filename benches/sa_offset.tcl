#!/usr/bin/env tclsh
# ============================================================================
# sa_offset.tcl                Sense-amp offset before and after trim
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib trim.tcl]
source [file join $root benches spice_run.tcl]
source [file join $root benches spice_session.tcl]
set spice::bench sa_offset

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set trimTemp    27
set trimVdd     1.2
set searchStep  0.4
set resolution  0.1
set maxWiden    3
set spotCurrent 5e-9
set tfall       20e-9

set header  [file normalize [spice::need SIGNOFF_HEADER]]
set netlist [file normalize [spice::need SIGNOFF_NETLIST]]
set rundir  [file normalize [spice::need SIGNOFF_DIR]]
set cornerVdd  [spice::need SIGNOFF_VDD]
set cornerTemp [spice::need SIGNOFF_TEMP]
foreach value [list $cornerVdd $cornerTemp] {
    if {![string is double -strict $value]} {
        spice::fail "SIGNOFF_VDD and SIGNOFF_TEMP must be numbers, got '$cornerVdd' and '$cornerTemp'"
    }
}

# The tests point WISBIT_SA_CORE at a stand-in of the circuit fragment.
set core [file join $root benches sa_core.sp]
if {[info exists env(WISBIT_SA_CORE)] && $env(WISBIT_SA_CORE) ne ""} {
    set core [file normalize $env(WISBIT_SA_CORE)]
}
foreach path [list $header $netlist $core] {
    if {![file readable $path]} {
        spice::fail "input '$path' is missing"
    }
}
if {![file isdirectory $rundir]} {
    spice::fail "run folder '$rundir' is missing"
}

# Without a fixed seed the sample's mismatch draw would not repeat.
set channel [open $header r]
set headerText [read $channel]
close $channel
if {![regexp -nocase -line {^\s*\.options?\s.*\mseed\s*=\s*\d+} $headerText]} {
    spice::fail "header '$header' sets no .option seed"
}

# ----------------------------------------------------------------------------
# Deck and session
# ----------------------------------------------------------------------------

set deck [file join $rundir sa_offset.sp]
set channel [open $deck w]
puts $channel "sa_offset trim and offset of the sense amplifier"
puts $channel ".include $header"
puts $channel ".include $netlist"
puts $channel ".include $core"
puts $channel ".end"
close $channel

cd $rundir
if {[catch {session::start $deck [file join $rundir sa_offset.err] \
        [file join $rundir sa_offset.out] $rundir} session]} {
    spice::fail $session
}

# ----------------------------------------------------------------------------
# Reads
# ----------------------------------------------------------------------------

# Every read sets every source of the short bench again.
proc alters {vdd code itest spotBl spotBlb} {
    global tfall
    set commands [list "alter vsup dc = $vdd" \
        "alter @vclk\[pulse\] = \[ $vdd 0 $tfall 0.5n 0.5n 2.2u 10u \]"]
    dict for {bit value} [trim::code_bits $code] {
        set index [string range $bit 2 end]
        lappend commands "alter vtb$index dc = [expr {$value * $vdd}]"
    }
    set half [expr {0.5 * $itest}]
    lappend commands "alter itbl dc = $half" "alter itblb dc = $half" \
        "alter @nspbl\[i600\] = $spotBl" "alter @nspblb\[i600\] = $spotBlb"
    return $commands
}

# A read repeats exactly under the same settings, so the searches take a
# reading already made from the cache. The mismatch check never does.
set cache [dict create]

proc sense {temp vdd code itest {spotBl 0} {spotBlb 0} {cached 1}} {
    global session cache tfall
    set key [list $code]
    foreach value [list $temp $vdd $itest $spotBl $spotBlb] {
        lappend key [expr {double($value)}]
    }
    if {$cached && [dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set setting [dict create temp $temp vdd $vdd tfall $tfall \
        alters [alters $vdd $code $itest $spotBl $spotBlb] \
        saves {v(bl) v(blb)} probe {v(bl)[0] - v(blb)[0]}]
    set result [session::read_sense $session $setting]
    dict set cache $key $result
    return $result
}

proc read_code {temp vdd code} {
    dict get [sense $temp $vdd $code 0] reading
}

# Search points are rounded to 0.1 pA, so that float noise cannot hide a
# cached reading.
proc read_current {temp vdd code itestNa} {
    set itest [expr {round($itestNa * 1e4) * 1e-13}]
    dict get [sense $temp $vdd $code $itest] reading
}

set figures [dict create]
set failed 0

proc step {label script} {
    global failed
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "sa_offset: $label failed: $message"
        set failed 1
    }
}

# ----------------------------------------------------------------------------
# Trim at 27 C and 1.2 V
# ----------------------------------------------------------------------------

# A trim that runs to the end of -8..7 is a property of the sample, so the
# end code is kept with trim_saturated = 1. Its residual offset is still
# measured and reported, and the run does not fail.
step trim {
    set trim [trim::search_code [list read_code $trimTemp $trimVdd]]
    set code [dict get $trim code]
    dict set figures trim_code      $code
    dict set figures trim_saturated [dict get $trim saturated]
    set restFirst [dict get [sense $trimTemp $trimVdd 0 0] probe]
    dict set figures rest_offset_mv [format %.4f [expr {1e3 * $restFirst}]]
}

# ----------------------------------------------------------------------------
# Offsets at the corner
# ----------------------------------------------------------------------------
# An offset is the test current in nA at which the reading turns from 0 to 1,
# so a sample that reads 1 at itest = 0 has a negative offset. The code that
# first changed the reading puts the pre-trim toggle a quarter step inside it,
# and the residual toggle is the pre-trim one less the code's current.

if {[info exists code]} {
    set expected [expr {0.5 * $code}]
    if {![dict get $trim saturated] && $code != 0} {
        set expected [expr {$expected - ($code > 0 ? 0.25 : -0.25)}]
    }

    step "pre-trim offset" {
        set result [trim::bisect [list read_current $cornerTemp $cornerVdd 0] \
            $expected $searchStep $resolution $maxWiden]
        set pretrim [dict get $result toggle]
        dict set figures pretrim_offset_na [format %.4f $pretrim]
    }
}

if {[info exists pretrim]} {
    step "residual offset" {
        set expected [expr {$pretrim - 0.5 * $code}]
        set result [trim::bisect [list read_current $cornerTemp $cornerVdd $code] \
            $expected $searchStep $resolution $maxWiden]
        set residual [dict get $result toggle]
        dict set figures residual_offset_na [format %.4f $residual]
        if {$code != 0} {
            dict set figures trim_step_na [format %.4f [expr {($pretrim - $residual) / $code}]]
        } else {
            puts "sa_offset: code 0 kept, so no trim step is seen at the latch"
        }
    }
}

if {[info exists code]} {
    step "weak reads" {
        set errors 0
        foreach {spotBl spotBlb expected} [list $spotCurrent 0 1  0 $spotCurrent 0] {
            if {[dict get [sense $cornerTemp $cornerVdd $code 0 $spotBl $spotBlb] reading] ne $expected} {
                incr errors
            }
        }
        dict set figures weak_errors $errors
    }
}

# Mismatch kept
# The first read is made again at 27 C and 1.2 V after the corner's reads.
# Its reading and its rest difference between BL and BLB, which the draw
# sets, must both repeat.
if {[info exists restFirst]} {
    step "mismatch check" {
        set first [sense $trimTemp $trimVdd 0 0]
        set again [sense $trimTemp $trimVdd 0 0 0 0 0]
        set kept [expr {[dict get $again reading] eq [dict get $first reading]
            && abs([dict get $again probe] - $restFirst) <= 1e-9}]
        dict set figures mismatch_kept $kept
        if {!$kept} {
            error "first read ([dict get $first reading], rest difference $restFirst V)\
                became ([dict get $again reading], [dict get $again probe] V)"
        }
    }
}

# ----------------------------------------------------------------------------
# Simulator counts
# ----------------------------------------------------------------------------
# Every read runs in the one circuit loaded at the start, and ngspice 45
# adds each tran to its counters through destroy all and delete all, with
# no reset in between. One rusage after the last read therefore holds the
# whole session, the stopped transients that were retried included.

step "simulator counts" {
    set counts [spice::counts [session::send $session {{rusage totiter accept}}]]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

dict set figures reads   [session::reads $session]
dict set figures retries [session::retries $session]
session::quit $session

dict for {name value} $figures {
    puts "$name = $value"
}
if {[info exists counts]} {
    spice::print_counts $counts
}
exit [expr {$failed ? 1 : 0}]
