# ============================================================================
# trim.tcl                     Sense-amp trim search and ngspice session
# ============================================================================

package require Tcl 8.6

namespace eval trim {
    variable state
    array set state {}
}

# ----------------------------------------------------------------------------
# Trim code search
# ----------------------------------------------------------------------------
# A read command is a command prefix called with one more argument (a trim
# code or a test current) that returns 1, 0 or undecided. The code is stepped
# away from zero, one step a read, in the direction that moves the reading
# towards its other value (a positive code pushes towards 1). The first code
# that changes the reading is kept. If the end of the range is reached first,
# the end code is kept and saturated is set.

proc trim::search_code {readcmd {lowest -8} {highest 7}} {
    set first [trim::Decided $readcmd 0 "trim read at code 0"]
    set readings [list 0 $first]
    set step [expr {$first == 1 ? -1 : 1}]

    set code 0
    while {1} {
        set next [expr {$code + $step}]
        if {$next < $lowest || $next > $highest} {
            return [dict create code $code saturated 1 readings $readings]
        }
        set code $next
        set reading [trim::Decided $readcmd $code "trim read at code $code"]
        lappend readings $code $reading
        if {$reading != $first} {
            return [dict create code $code saturated 0 readings $readings]
        }
    }
}

# ----------------------------------------------------------------------------
# Toggle point by bisection
# ----------------------------------------------------------------------------
# The reading must rise with the test current. The first read is at the
# expected toggle, the second one step away on the side that the first
# reading points to. While both read the same, the far end moves out by a
# step twice as long as the last, at most maxwiden times. The toggle is the
# centre of the final bracket, so bisection stops once the bracket is no
# wider than twice the resolution.

proc trim::bisect {readcmd expected step resolution {maxwiden 3}} {
    if {!($step > 0) || !($resolution > 0)} {
        return -code error -errorcode {TRIM USAGE} \
            "bisect needs step > 0 and resolution > 0, got $step $resolution"
    }

    set near $expected
    set first [trim::Decided $readcmd $near "read at $near"]
    set direction [expr {$first == 1 ? -1 : 1}]
    set far [expr {$near + $direction * $step}]
    set widened 0
    while {[trim::Decided $readcmd $far "read at $far"] == $first} {
        if {$widened >= $maxwiden} {
            return -code error -errorcode {TRIM BRACKET} \
                "no toggle between $expected and $far after $widened widenings (all read $first)"
        }
        incr widened
        set step [expr {2.0 * $step}]
        set near $far
        set far [expr {$near + $direction * $step}]
    }

    if {$direction > 0} {
        set low $near
        set high $far
    } else {
        set low $far
        set high $near
    }
    while {$high - $low > 2.0 * $resolution * (1.0 + 1e-9)} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[trim::Decided $readcmd $middle "read at $middle"] == 1} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [dict create toggle [expr {0.5 * ($low + $high)}] \
                low $low high $high widened $widened]
}

# Undecided reads end the search that made them.
proc trim::Decided {readcmd argument what} {
    set reading [{*}$readcmd $argument]
    if {$reading eq "undecided"} {
        return -code error -errorcode {TRIM UNDECIDED} "$what is undecided"
    }
    if {$reading ni {0 1}} {
        return -code error -errorcode {TRIM READING} \
            "$what returned '$reading', not 0, 1 or undecided"
    }
    return $reading
}

# ----------------------------------------------------------------------------
# Trim code bits
# ----------------------------------------------------------------------------

proc trim::code_bits {code} {
    if {![string is integer -strict $code] || $code < -8 || $code > 7} {
        return -code error -errorcode {TRIM USAGE} "trim code '$code' is outside -8..7"
    }
    set word [expr {$code & 0xF}]
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set bits tb$bit [expr {($word >> $bit) & 1}]
    }
    return $bits
}

# ----------------------------------------------------------------------------
# ngspice output parsing
# ----------------------------------------------------------------------------
# ngspice prints a vector as "name = value" on a line of its own. When a name
# is printed more than once, the last value counts.

proc trim::parse_value {text name} {
    set pattern "^\\s*[trim::Quote $name]\\s*=\\s*(\\S*)\\s*$"
    set matches [regexp -all -inline -line -- $pattern $text]
    if {[llength $matches] == 0} {
        return -code error -errorcode {TRIM PARSE MISSING} "no value of '$name' in the ngspice output"
    }
    set value [lindex $matches end]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        return -code error -errorcode {TRIM PARSE GARBLED} "value of '$name' is garbled: '$value'"
    }
    return [expr {double($value)}]
}

proc trim::parse_temperature {text} {
    set pattern {^Doing analysis at TEMP = (\S+) and TNOM}
    set matches [regexp -all -inline -line -- $pattern $text]
    if {[llength $matches] == 0} {
        return -code error -errorcode {TRIM PARSE MISSING} "no analysis temperature in the ngspice output"
    }
    set value [lindex $matches end]
    if {![string is double -strict $value]} {
        return -code error -errorcode {TRIM PARSE GARBLED} "analysis temperature is garbled: '$value'"
    }
    return [expr {double($value)}]
}

proc trim::parse_log {path name} {
    if {![file readable $path]} {
        return -code error -errorcode {TRIM PARSE NOFILE} "ngspice log '$path' is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        return -code error -errorcode {TRIM PARSE EMPTY} "ngspice log '$path' is empty"
    }
    return [trim::parse_value $text $name]
}

proc trim::Quote {text} {
    regsub -all {[][\\.*+?(){}|^$]} $text {\\&}
}

# ----------------------------------------------------------------------------
# ngspice session
# ----------------------------------------------------------------------------
# One ngspice process in pipe mode. Each batch of commands is closed by an
# echoed marker, and stdout is read up to that marker. stderr is appended to
# errlog, and stdout is copied to transcript when one is given. HOME is
# pointed at the run folder because ngspice writes its command history there.

proc trim::session_open {deck errlog {transcript ""} {home ""}} {
    set command [list ngspice -p [file normalize $deck] 2>> [file normalize $errlog]]
    if {$home ne ""} {
        set command [list env HOME=[file normalize $home] {*}$command]
    }
    set session [open |$command r+]
    fconfigure $session -buffering line -translation lf -encoding utf-8

    variable state
    set state($session,batch) 0
    set state($session,reads) 0
    set state($session,retries) 0
    set state($session,errlog) [file normalize $errlog]
    set state($session,transcript) ""
    if {$transcript ne ""} {
        set state($session,transcript) [open $transcript w]
    }

    if {[catch {trim::session_send $session {}} text options]} {
        trim::session_close $session
        return -options $options $text
    }
    if {![regexp -line {^Circuit: } $text]} {
        trim::session_close $session
        return -code error -errorcode {TRIM SESSION LOAD} \
            "ngspice loaded no circuit from '$deck' (see $errlog)"
    }
    return $session
}

proc trim::session_send {session commands} {
    variable state
    set marker "@@wisbit-[incr state($session,batch)]"
    foreach command $commands {
        puts $session $command
    }
    puts $session "echo $marker"
    flush $session

    set text ""
    while {[gets $session line] >= 0} {
        if {$state($session,transcript) ne ""} {
            puts $state($session,transcript) $line
        }
        if {$line eq $marker} {
            return $text
        }
        append text $line \n
    }
    return -code error -errorcode {TRIM SESSION EOF} \
        "ngspice ended before '$marker' (see $state($session,errlog))"
}

proc trim::session_reads {session} {
    variable state
    return $state($session,reads)
}

proc trim::session_close {session} {
    variable state
    catch {puts $session quit; flush $session}
    catch {close $session}
    if {$state($session,transcript) ne ""} {
        close $state($session,transcript)
    }
    array unset state $session,*
}

# ----------------------------------------------------------------------------
# One read of the sense amplifier
# ----------------------------------------------------------------------------
# setting is a dict with temp, vdd and alters, the alter commands that put
# the bench's sources at this read's supply, clock, code and currents. No
# reset is made, so the circuit and its mismatch draw stay as loaded. The
# transient starts from the operating point with CLK high and pauses on DONE,
# and DOUT is sampled hold seconds later. probe, when given, is an expression
# of the saved vectors taken at the operating point. Returns a dict with
# reading (1, 0 or undecided), done (seconds from the start, or -1) and probe.

proc trim::read_sense {session setting} {
    variable state
    set options [dict merge {tfall 20e-9 window 2.2e-6 hold 50e-9 tstep 10e-9
        alters {} saves {} probe {}} $setting]

    # Retry on a new time grid
    # A read that balances the latch to within a few pA can stop with
    # "timestep too small" as the latch snaps, and the same read on another
    # step cap runs through. Up to two retries are made, at a half and at
    # three tenths of the step cap, and each counts as a read.
    set step [dict get $options tstep]
    foreach scale {1.0 0.5 0.3} {
        if {$scale != 1.0} {
            incr state($session,retries)
        }
        dict set options tstep [expr {$scale * $step}]
        set before [trim::Errsize $session]
        if {![catch {trim::Read $session $options} result failure]} {
            return $result
        }
        if {[lrange [dict get $failure -errorcode] 0 2] ne {TRIM SESSION SIMFAIL}
                || ![regexp {Timestep too small} [trim::Errtext $session $before]]} {
            break
        }
    }
    return -options $failure $result
}

proc trim::session_retries {session} {
    variable state
    return $state($session,retries)
}

proc trim::Errsize {session} {
    variable state
    if {![file exists $state($session,errlog)]} {
        return 0
    }
    file size $state($session,errlog)
}

proc trim::Errtext {session offset} {
    variable state
    if {![file readable $state($session,errlog)]} {
        return ""
    }
    set channel [open $state($session,errlog) r]
    seek $channel $offset
    set text [read $channel]
    close $channel
    return $text
}

proc trim::Read {session options} {
    variable state
    dict with options {}
    set threshold [expr {0.5 * $vdd}]
    set deadline  [expr {$tfall + $window}]
    set tstop     [expr {$deadline + $hold}]
    incr state($session,reads)

    # Run to DONE
    set commands [list {destroy all} {delete all} {*}$alters "option temp=$temp" \
        "save v(done) v(dout) $saves" "stop when v(done) > $threshold" \
        "tran $tstep $tstop" \
        {let read_time = time[length(time)-1]} \
        {let read_done = v(done)[length(time)-1]} \
        {let read_start = v(done)[0]} \
        {print read_time read_done read_start}]
    if {$probe ne ""} {
        lappend commands "let read_probe = $probe" {print read_probe}
    }
    set text [trim::session_send $session $commands]
    if {![regexp -line {^Doing analysis at TEMP} $text]} {
        return -code error -errorcode {TRIM SESSION SIMFAIL} \
            "transient did not start (see $state($session,errlog))"
    }

    set analysis [trim::parse_temperature $text]
    if {abs($analysis - $temp) > 1e-6} {
        return -code error -errorcode {TRIM SESSION TEMP} \
            "ngspice ran at $analysis C instead of $temp C"
    }
    set time [trim::Result $session $text read_time]
    set done [trim::Result $session $text read_done]
    set start [trim::Result $session $text read_start]
    set result [dict create reading undecided done -1 probe {}]
    if {$probe ne ""} {
        dict set result probe [trim::Result $session $text read_probe]
    }

    # DONE high before CLK falls is no decision of this read.
    if {$start > $threshold} {
        return $result
    }

    if {$done <= $threshold} {
        if {$time < $tstop * (1.0 - 1e-9)} {
            return -code error -errorcode {TRIM SESSION SIMFAIL} \
                "transient ended at $time s before DONE and before $tstop s (see $state($session,errlog))"
        }
        return $result
    }
    dict set result done $time
    if {$time > $deadline} {
        return $result
    }

    # Hold and sample DOUT
    set sample [expr {$time + $hold}]
    set commands [list {delete all} "stop when time > $sample" resume \
        {let read_time = time[length(time)-1]} \
        {let read_dout = v(dout)[length(time)-1]} \
        {print read_time read_dout}]
    set text [trim::session_send $session $commands]
    set time [trim::Result $session $text read_time]
    set dout [trim::Result $session $text read_dout]
    if {$time < $sample} {
        return -code error -errorcode {TRIM SESSION SIMFAIL} \
            "transient ended at $time s before the DOUT sample at $sample s (see $state($session,errlog))"
    }
    dict set result reading [expr {$dout > $threshold ? 1 : 0}]
    return $result
}

# A failed transient leaves no vectors to print.
proc trim::Result {session text name} {
    variable state
    if {[catch {trim::parse_value $text $name} value]} {
        return -code error -errorcode {TRIM SESSION SIMFAIL} \
            "transient gave no result: $value (see $state($session,errlog))"
    }
    return $value
}

package provide trim 1.0
