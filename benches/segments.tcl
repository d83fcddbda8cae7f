# ============================================================================
# segments.tcl                 Long transients run as handed-over segments
# ============================================================================
# The kit's compiled MOS model can return a NaN at a Newton iterate during a
# latch snap, and the retried step starts from that iterate, so one such
# event ends a long transient however small the step gets. Long benches
# therefore run as segments. Each segment is its own ngspice run that starts
# from every node voltage at the last point of the one before, held by .ic
# through the operating point, and a segment that stops is rerun from the
# same state on a finer step cap.

source [file join [file dirname [file normalize [info script]]] spice_run.tcl]

namespace eval segments {}

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
# A source is {name plus minus kind values}. kind is dc {level}, pulse
# {v1 v2 td tr tf pw per ?count?} or pwl {t0 v0 t1 v1 ...}, in absolute time
# from the start of the whole run.

proc segments::number {value} {
    return [format %.12g $value]
}

# Edges of a source as {start end} intervals up to tstop
proc segments::edges {source tstop} {
    lassign $source name plus minus kind values
    set edges {}
    switch -- $kind {
        dc {}
        pulse {
            lassign $values v1 v2 td tr tf pw per count
            if {$count eq ""} {
                set count -1
            }
            for {set n 0} {$count < 0 || $n < $count} {incr n} {
                set rise [expr {$td + $n * $per}]
                if {$rise >= $tstop} {
                    break
                }
                set fall [expr {$rise + $tr + $pw}]
                lappend edges [list $rise [expr {$rise + $tr}]]
                lappend edges [list $fall [expr {$fall + $tf}]]
            }
        }
        pwl {
            foreach {t0 v0} [lrange $values 0 end-2] {t1 v1} [lrange $values 2 end] {
                if {$t1 eq ""} {
                    break
                }
                if {$v1 != $v0} {
                    lappend edges [list $t0 $t1]
                }
            }
        }
        default {
            error "source $name has unknown kind '$kind'" {} {SEGMENTS SOURCE}
        }
    }
    return $edges
}

# Every boundary must sit at least margin from every edge of every source
proc segments::check_boundaries {sources boundaries margin} {
    set tstop [lindex $boundaries end]
    foreach source $sources {
        set edges [edges $source $tstop]
        foreach boundary [lrange $boundaries 1 end-1] {
            foreach edge $edges {
                lassign $edge start end
                if {$end > $boundary - $margin && $start < $boundary + $margin} {
                    error "segment boundary at [number $boundary] s lies within\
                        [number $margin] s of an edge of [lindex $source 0]\
                        ([number $start] to [number $end] s)" {} {SEGMENTS BOUNDARY}
                }
            }
        }
    }
}

# The netlist line of a source continued from ts to tstop. A boundary never
# falls on an edge (check_boundaries), and a source with no edge left in
# the run becomes DC at its present level.
proc segments::continued {source ts tstop} {
    lassign $source name plus minus kind values
    set head "$name $plus $minus"
    switch -- $kind {
        dc {
            return "$head dc [number [lindex $values 0]]"
        }
        pulse {
            lassign $values v1 v2 td tr tf pw per count
            set counted [expr {$count ne ""}]
            if {$ts <= $td} {
                if {$td >= $tstop || ($counted && $count <= 0)} {
                    return "$head dc [number $v1]"
                }
                set args [list $v1 $v2 [expr {$td - $ts}] $tr $tf $pw $per]
                if {$counted} {
                    lappend args $count
                }
                return "$head pulse([join [lmap v $args {number $v}] { }])"
            }
            set elapsed [expr {$ts - $td}]
            set cycle [expr {int(floor($elapsed / $per))}]
            set place [expr {$elapsed - $cycle * $per}]
            if {$counted && $cycle >= $count} {
                return "$head dc [number $v1]"
            }
            if {$place < $tr || ($place >= $tr + $pw && $place < $tr + $pw + $tf)} {
                error "source $name is on an edge at [number $ts] s" {} {SEGMENTS EDGE}
            }
            if {$place < $tr + $pw} {
                # inside the pulse, so the continuation starts at v2
                if {$counted} {
                    error "counted pulse $name cannot be continued inside a pulse" \
                        {} {SEGMENTS EDGE}
                }
                set next [expr {$tr + $pw - $place}]
                if {$ts + $next >= $tstop} {
                    return "$head dc [number $v2]"
                }
                set args [list $v2 $v1 $next $tf $tr [expr {$per - $tr - $pw - $tf}] $per]
                return "$head pulse([join [lmap v $args {number $v}] { }])"
            }
            set next [expr {$per - $place}]
            set left [expr {$counted ? $count - $cycle - 1 : 1}]
            if {$left <= 0 || $ts + $next >= $tstop} {
                return "$head dc [number $v1]"
            }
            set args [list $v1 $v2 $next $tr $tf $pw $per]
            if {$counted} {
                lappend args $left
            }
            return "$head pulse([join [lmap v $args {number $v}] { }])"
        }
        pwl {
            set points {}
            set level [lindex $values 1]
            foreach {t v} $values {
                if {$t <= $ts} {
                    set level $v
                    set before [list $t $v]
                } elseif {![llength $points]} {
                    if {[info exists before]} {
                        lassign $before t0 v0
                        set level [expr {$v0 + ($v - $v0) * ($ts - $t0) / ($t - $t0)}]
                    }
                    lappend points 0 $level [expr {$t - $ts}] $v
                } else {
                    lappend points [expr {$t - $ts}] $v
                }
            }
            set moving 0
            foreach {t v} $points {
                if {$v != $level} {
                    set moving 1
                }
            }
            if {!$moving} {
                return "$head dc [number $level]"
            }
            return "$head pwl([join [lmap v $points {number $v}] { }])"
        }
        default {
            error "source $name has unknown kind '$kind'" {} {SEGMENTS SOURCE}
        }
    }
}

# ----------------------------------------------------------------------------
# State
# ----------------------------------------------------------------------------

# First and last rows of a binary raw file, node voltages only. Names that
# hold '#' are the models' internal nodes, which the operating point solves
# again, and branch currents are not state that .ic can set.
proc segments::read_raw {path} {
    if {![file readable $path]} {
        error "no raw file $path" {} {SEGMENTS RAW}
    }
    set channel [open $path rb]
    set names {}
    set count -1
    set points -1
    set binary 0
    while {[gets $channel line] >= 0} {
        regexp {^No\. Variables:\s*(\d+)} $line -> count
        regexp {^No\. Points:\s*(\d+)} $line -> points
        if {[regexp {^\s+\d+\s+(\S+)\s+\S+} $line -> name]} {
            lappend names $name
        }
        if {$line eq "Binary:"} {
            set binary 1
            break
        }
    }
    if {!$binary || $count < 1 || $points < 1 || [llength $names] != $count} {
        close $channel
        error "raw file $path is not a binary real raw file" {} {SEGMENTS RAW}
    }
    set start [tell $channel]
    set width [expr {8 * $count}]
    set first [read $channel $width]
    seek $channel [expr {$start + ($points - 1) * $width}]
    set last [read $channel $width]
    close $channel
    if {[string length $first] != $width || [string length $last] != $width} {
        error "raw file $path ends early" {} {SEGMENTS RAW}
    }
    binary scan $first q* firstValues
    binary scan $last q* lastValues
    set state [dict create first {} last {} time [lindex $lastValues 0]]
    foreach name $names a $firstValues b $lastValues {
        if {[regexp {^v\(([^#()]+)\)$} $name -> node]} {
            dict set state first $node $a
            dict set state last $node $b
        }
    }
    return $state
}

# Largest difference between a segment's first point and the handed state
proc segments::state_error {handed first} {
    set worst 0.0
    set worstNode ""
    dict for {node value} $handed {
        if {![dict exists $first $node]} {
            error "node $node of the handed state is missing" {} {SEGMENTS STATE}
        }
        set error [expr {abs([dict get $first $node] - $value)}]
        if {$error > $worst} {
            set worst $error
            set worstNode $node
        }
    }
    return [list $worst $worstNode]
}

# ----------------------------------------------------------------------------
# Segment decks
# ----------------------------------------------------------------------------

proc segments::deck {setup index ts te state cap} {
    set dir [dict get $setup rundir]
    set stem [file join $dir [format "segment_%02d_%s" $index $cap]]
    set raw $stem.raw
    set lines [list [dict get $setup title]]
    lappend lines ".include [dict get $setup header]"
    lappend lines ".include [dict get $setup netlist]"
    lappend lines [dict get $setup body]
    lappend lines "" "* sources continued from [number $ts] s"
    foreach source [dict get $setup sources] {
        lappend lines [continued $source $ts [lindex [dict get $setup boundaries] end]]
    }
    if {[dict size $state]} {
        lappend lines "" "* state at the end of the previous segment"
        dict for {node value} $state {
            lappend lines ".ic v($node)=[number $value]"
        }
    }
    set uic [expr {[dict size $state] ? "" : " uic"}]
    lappend lines "" ".save all" ".control" "set num_threads=1"
    lappend lines "tran [dict get $setup step] [number [expr {$te - $ts}]] 0 $cap$uic"
    lappend lines [{*}[dict get $setup measure] $index $ts $te]
    lappend lines "rusage totiter accept" "write $raw" ".endc" ".end"
    set channel [open $stem.sp w]
    puts $channel [join $lines \n]
    close $channel
    file delete -force $raw
    return [list $stem.sp $stem.log]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# setup holds title, header, netlist, body, sources, boundaries (absolute,
# from 0 to the run's stop), step, caps, margin, rundir and measure, a
# command called with the segment's index, start and end that returns the
# control lines measuring it in the segment's own time. Returns the
# segments' results, the number of reruns and the simulator counts of every
# run, the stopped ones included.

proc segments::run {setup} {
    set netlistText [spice_text [dict get $setup netlist]]
    foreach text [list [dict get $setup body] $netlistText] {
        if {[regexp -nocase -line {^\s*(a\S*\s|.*\md_cosim\M)} $text]} {
            error "the deck holds XSPICE state, which a segment cannot hand over" \
                {} {SEGMENTS XSPICE}
        }
    }
    set boundaries [dict get $setup boundaries]
    check_boundaries [dict get $setup sources] $boundaries [dict get $setup margin]

    set tolerance 1e-6
    set state [dict create]
    set reruns 0
    set counts [dict create newton_iterations 0 accepted_points 0]
    set results {}
    for {set index 0} {$index < [llength $boundaries] - 1} {incr index} {
        set ts [lindex $boundaries $index]
        set te [lindex $boundaries $index+1]
        set result [spice::run_through \
            [list [namespace current]::deck $setup $index $ts $te $state] \
            [dict get $setup caps]]
        incr reruns [dict get $result reruns]
        set counts [spice::add_counts $counts [dict get $result counts]]
        set raw [file rootname [dict get $result log]].raw
        set rows [read_raw $raw]
        file delete -force $raw
        if {[dict size $state]} {
            lassign [state_error $state [dict get $rows first]] error node
            if {$error > $tolerance} {
                error "segment $index starts [number $error] V from the handed\
                    state at node $node, so its operating point did not hold it" \
                    {} {SEGMENTS STATE}
            }
        }
        if {abs([dict get $rows time] - ($te - $ts)) > 1e-12 + 1e-9 * ($te - $ts)} {
            error "segment $index ended at [number [dict get $rows time]] s of\
                [number [expr {$te - $ts}]] s" {} {SEGMENTS STATE}
        }
        set state [dict get $rows last]
        lappend results [dict create index $index start $ts end $te \
            cap [dict get $result cap] reruns [dict get $result reruns] \
            counts [dict get $result counts] \
            figures [spice::figures [dict get $result output]] \
            output [dict get $result output]]
    }
    return [dict create segments $results reruns $reruns counts $counts]
}

proc segments::spice_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
