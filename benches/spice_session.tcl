# ============================================================================
# spice_session.tcl            ngspice pipe session for sense-amp reads
# ============================================================================

package require Tcl 8.6

namespace eval session {
    variable state
    array set state {}
}

# ----------------------------------------------------------------------------
# Pipe session
# ----------------------------------------------------------------------------
# One ngspice process in pipe mode. Each batch of commands is closed by an
# echoed marker, and stdout is read up to that marker. stderr is appended to
# errlog, and stdout is copied to transcript when one is given. HOME is
# pointed at the run folder because ngspice writes its command history there.

proc session::start {deck errlog {transcript ""} {home ""}} {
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

    if {[catch {session::send $session {}} text options]} {
        session::quit $session
        return -options $options $text
    }
    if {![regexp -line {^Circuit: } $text]} {
        session::quit $session
        return -code error -errorcode {SESSION LOAD} \
            "ngspice loaded no circuit from '$deck' (see $errlog)"
    }
    return $session
}

proc session::send {session commands} {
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
    return -code error -errorcode {SESSION EOF} \
        "ngspice ended before '$marker' (see $state($session,errlog))"
}

proc session::reads {session} {
    variable state
    return $state($session,reads)
}

proc session::quit {session} {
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

proc session::read_sense {session setting} {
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
        set before [session::Errsize $session]
        if {![catch {session::Read $session $options} result failure]} {
            return $result
        }
        if {[lrange [dict get $failure -errorcode] 0 1] ne {SESSION SIMFAIL}
                || ![regexp {Timestep too small} [session::Errtext $session $before]]} {
            break
        }
    }
    return -options $failure $result
}

proc session::retries {session} {
    variable state
    return $state($session,retries)
}

proc session::Errsize {session} {
    variable state
    if {![file exists $state($session,errlog)]} {
        return 0
    }
    file size $state($session,errlog)
}

proc session::Errtext {session offset} {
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

proc session::Read {session options} {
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
    set text [session::send $session $commands]
    if {![regexp -line {^Doing analysis at TEMP} $text]} {
        return -code error -errorcode {SESSION SIMFAIL} \
            "transient did not start (see $state($session,errlog))"
    }

    set analysis [session::parse_temperature $text]
    if {abs($analysis - $temp) > 1e-6} {
        return -code error -errorcode {SESSION TEMP} \
            "ngspice ran at $analysis C instead of $temp C"
    }
    set time [session::Result $session $text read_time]
    set done [session::Result $session $text read_done]
    set start [session::Result $session $text read_start]
    set result [dict create reading undecided done -1 probe {}]
    if {$probe ne ""} {
        dict set result probe [session::Result $session $text read_probe]
    }

    # DONE high before CLK falls is no decision of this read.
    if {$start > $threshold} {
        return $result
    }

    if {$done <= $threshold} {
        if {$time < $tstop * (1.0 - 1e-9)} {
            return -code error -errorcode {SESSION SIMFAIL} \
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
    set text [session::send $session $commands]
    set time [session::Result $session $text read_time]
    set dout [session::Result $session $text read_dout]
    if {$time < $sample} {
        return -code error -errorcode {SESSION SIMFAIL} \
            "transient ended at $time s before the DOUT sample at $sample s (see $state($session,errlog))"
    }
    dict set result reading [expr {$dout > $threshold ? 1 : 0}]
    return $result
}

# A failed transient leaves no vectors to print.
proc session::Result {session text name} {
    variable state
    if {[catch {session::parse_value $text $name} value]} {
        return -code error -errorcode {SESSION SIMFAIL} \
            "transient gave no result: $value (see $state($session,errlog))"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------
# ngspice prints a vector as "name = value" on a line of its own. When a name
# is printed more than once, the last value counts.

proc session::parse_value {text name} {
    set pattern "^\\s*[session::Quote $name]\\s*=\\s*(\\S*)\\s*$"
    set matches [regexp -all -inline -line -- $pattern $text]
    if {[llength $matches] == 0} {
        return -code error -errorcode {SESSION PARSE MISSING} "no value of '$name' in the ngspice output"
    }
    set value [lindex $matches end]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        return -code error -errorcode {SESSION PARSE GARBLED} "value of '$name' is garbled: '$value'"
    }
    return [expr {double($value)}]
}

proc session::parse_temperature {text} {
    set pattern {^Doing analysis at TEMP = (\S+) and TNOM}
    set matches [regexp -all -inline -line -- $pattern $text]
    if {[llength $matches] == 0} {
        return -code error -errorcode {SESSION PARSE MISSING} "no analysis temperature in the ngspice output"
    }
    set value [lindex $matches end]
    if {![string is double -strict $value]} {
        return -code error -errorcode {SESSION PARSE GARBLED} "analysis temperature is garbled: '$value'"
    }
    return [expr {double($value)}]
}

proc session::parse_log {path name} {
    if {![file readable $path]} {
        return -code error -errorcode {SESSION PARSE NOFILE} "ngspice log '$path' is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        return -code error -errorcode {SESSION PARSE EMPTY} "ngspice log '$path' is empty"
    }
    return [session::parse_value $text $name]
}

proc session::Quote {text} {
    regsub -all {[][\\.*+?(){}|^$]} $text {\\&}
}
