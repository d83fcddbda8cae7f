# ============================================================================
# column_stimulus.tcl          Clock, address and supply of the column benches
# ============================================================================

namespace eval stimulus {
    variable cycle   2.5e-6
    variable high    0.3e-6
    variable address 20e-9
    variable edge    0.5e-9
    variable ramp    1e-6

    # square wave on the supply, 60 mV peak to peak at 10 MHz, 1 ns edges
    variable ripple  0.03
    variable period  100e-9
    variable rippleEdge 1e-9

    # Phase of the square wave in every read, from its rising edge to the
    # CLK fall. Each is the phase of the corner's slowest weak read in
    # sa_read with the series word-line pull-up and the local sink bias
    # (signoff sim of sa_read in crossings/wisbit_crossings.toml, schematic,
    # each corner and crossing, 2026-12-23), and it holds for the whole run.
    # The last four are the crossings of make crossings.
    variable phases {
        tt          6.25e-9
        ss_cold     6.25e-9
        ff_hot      12.5e-9
        sf_hot      18.75e-9
        fs_cold     50e-9
        ff_hot_1v08 6.25e-9
        ss_hot_1v32 31.25e-9
        ff_hot_wcs  6.25e-9
        ss_cold_bcs 6.25e-9
    }
}

proc stimulus::phase {corner} {
    variable phases
    if {![dict exists $phases $corner]} {
        error "no supply phase is set for corner '$corner'" {} {STIMULUS CORNER}
    }
    return [dict get $phases $corner]
}

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
# rows holds {dsel address} for each read. CLK makes one pulse a read and
# then stays high. IREF steps from iref0 to 20 nA at tiref.

proc stimulus::sources {vdd rows phase tiref iref0} {
    variable cycle
    variable high
    variable address
    variable edge
    variable ramp
    variable ripple
    variable period
    variable rippleEdge

    set delay [expr {fmod($period - fmod($phase, $period), $period)}]
    set sources [list \
        [list vramp vmid 0 pwl [list 0 0 $ramp $vdd]] \
        [list vsup vsrc vmid pulse [list [expr {-$ripple}] $ripple $delay \
            $rippleEdge $rippleEdge [expr {$period / 2 - $rippleEdge}] $period]] \
        [list iref iref_t iref_c pulse [list $iref0 20e-9 $tiref 1e-9 1e-9 1 2]] \
        [list vclk clks 0 pulse [list $vdd 0 $high $edge $edge \
            [expr {$cycle - $high - 2 * $edge}] $cycle [llength $rows]]]]

    # address and dummy select settle tadr after CLK rises
    set lines {dsel sels a0 a0s a1 a1s a2 a2s a3 a3s a4 a4s}
    foreach {line node} $lines {
        set points {}
        set level ""
        set read 0
        foreach row $rows {
            lassign $row dsel rowAddress
            if {$line eq "dsel"} {
                set bit $dsel
            } else {
                set bit [expr {($rowAddress >> [string index $line 1]) & 1}]
            }
            set value [expr {$bit * $vdd}]
            if {$level eq ""} {
                lappend points 0 $value
            } elseif {$value != $level} {
                set t [expr {$read * $cycle + $address}]
                lappend points $t $level [expr {$t + $edge}] $value
            }
            set level $value
            incr read
        }
        lappend sources [list v$line $node 0 pwl $points]
    }
    return $sources
}

# ----------------------------------------------------------------------------
# Segment boundaries
# ----------------------------------------------------------------------------
# One read a segment. Each boundary is placed in the middle of the last
# flat part of the square wave that ends 100 ns or more before its CLK fall,
# so that it keeps clear of the supply edges as well as of CLK and the
# address lines, and the 100 ns before each CLK fall lie in one segment.

proc stimulus::boundaries {reads phase tstop} {
    variable cycle
    variable high
    variable period
    variable rippleEdge

    set delay [expr {fmod($period - fmod($phase, $period), $period)}]
    set half [expr {$period / 2}]
    set boundaries {0}
    for {set read 1} {$read < $reads} {incr read} {
        set target [expr {$read * $cycle + $high - 100e-9}]
        set flat [expr {$delay + $rippleEdge + ($half - $rippleEdge) / 2}]
        set steps [expr {floor(($target - $flat) / $half + 1e-9)}]
        lappend boundaries [expr {$flat + $steps * $half}]
    }
    lappend boundaries $tstop
    return $boundaries
}
