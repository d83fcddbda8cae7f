#!/usr/bin/env tclsh
# ============================================================================
# power_up.tcl                 Column start-up and first weak reads
# ============================================================================

source [file join [file dirname [file normalize [info script]]] column_bench.tcl]
set spice::bench power_up

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# Reads 0 to 3 are the warm-up reads on the dummy row, read 4 is cell 1 (BL)
# and read 5 is cell 2 (BLB). Reads 6 and 7 go back to the dummy, and the
# line levels before read 7 are taken as rest. IREF starts with the supply
# ramp, and the run stops 50 ns after CLK falls in read 7.

set warmup    4
set firstRead 4
set restRead  7
set stepCaps  {10n 3n 1n}

set settings [column::settings]
set vdd      [dict get $settings vdd]
set phase    [dict get $settings phase]

set cycle    $stimulus::cycle
set high     $stimulus::high
set tstop    [expr {$restRead * $cycle + $high + 50e-9}]

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
# expected is the bit of each judged read, -1 on the dummy, where only
# DONE counts.

set rows     {{1 0} {1 0} {1 0} {1 0} {0 1} {0 2} {1 0} {1 0}}
set expected {-1 -1 -1 -1 1 0}
set reads    [llength $rows]
set judged   [llength $expected]
set sources [stimulus::sources $vdd $rows $phase 0 0]
set boundaries [stimulus::boundaries $reads $phase $tstop]

set spots [list \
    ".model puf_spot_model puf_spot" \
    "nspot1 xcol.xpair.xc1.g xcol.bl  puf_spot_model i600=5n" \
    "nspot2 xcol.xpair.xc2.g xcol.blb puf_spot_model i600=5n"]
set body [column::body $settings $spots]

# Each level is the 100 ns average, one supply period, that ends as CLK
# falls. Both windows must lie inside one segment each.
set windows {}
foreach read [list $firstRead $restRead] {
    set to [expr {$read * $cycle + $high}]
    set from [expr {$to - 100e-9}]
    if {[catch {column::holding_segment $boundaries $from $to} index]} {
        spice::fail "level window of read $read: $index"
    }
    dict set windows $read [list $index $from $to]
}

# ----------------------------------------------------------------------------
# Measures of one segment
# ----------------------------------------------------------------------------
# A warm-up read is wrong without DONE, and a weak read is wrong without
# DONE or with the wrong DOUT.

proc read_lines {read ts} {
    global expected
    set bit [lindex $expected $read]
    set judge {
  let wrong = 0
  if decided eq 0
    let wrong = 1
  end
}
    if {$bit >= 0} {
        append judge "  if got ne $bit\n    let wrong = 1\n  end\n"
    }
    append judge [subst -nocommands {
  echo "read $read expected $bit read \$&got done \$&decided"
  echo "read_wrong = \$&wrong"
}]
    return [column::sample_lines $read $ts \
        "reads not measured: no sample of DOUT and DONE in read $read" $judge]
}

# First DONE of the segment, in its own time
proc done_lines {} {
    return {
let tdone = -1
meas tran tdone when v(done)=$&vhalf rise=1
if tdone ge 0
  echo "done_rise_s = $&tdone"
end
}
}

# The levels are printed, not echoed, because echo keeps only six digits
# and a distance from rest is a difference of two of them.
proc level_lines {read ts from to} {
    set from [column::local $from $ts]
    set to [column::local $to $ts]
    set lines {}
    foreach {name node} {bl xcol.bl blb xcol.blb vbp xcol.vbp vbn iref_c} {
        append lines [subst -nocommands {
let level = -1e3
meas tran level avg v($node) from=$from to=$to
if level ne -1e3
  let level_${name}_$read = level
  print level_${name}_$read
end
}]
    }
    return $lines
}

proc measure {index ts te} {
    global reads judged windows
    set lines [done_lines]
    foreach read [column::segment_reads $reads $ts $te] {
        if {$read < $judged} {
            append lines [read_lines $read $ts]
        }
    }
    dict for {read window} $windows {
        lassign $window segment from to
        if {$segment == $index} {
            append lines [level_lines $read $ts $from $to]
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

puts "view: schematic column, no block drawn yet"
set result [column::run \
    "power_up: wisbit column from a supply ramp, warm-up and first weak reads" \
    $settings $body $sources $boundaries $stepCaps measure \
    {{^read \d+ expected} {not measured}}]

# ----------------------------------------------------------------------------
# Figures over the run
# ----------------------------------------------------------------------------

set sampled 0
set wrong 0
set levels {}
foreach segment [dict get $result segments] {
    set figures [dict get $segment figures]
    if {[dict exists $figures read_wrong]} {
        incr sampled
        incr wrong [expr {int([dict get $figures read_wrong])}]
    }
    if {![info exists firstDone] && [dict exists $figures done_rise_s]} {
        set firstDone [expr {[dict get $segment start] + [dict get $figures done_rise_s]}]
    }
    dict for {name value} $figures {
        if {[regexp {^level_(\w+)_(\d+)$} $name -> line read]} {
            dict set levels $line$read $value
        }
    }
}

if {$sampled == $judged} {
    puts "wrong_reads = $wrong"
} else {
    puts "reads not measured: [expr {$judged - $sampled}] reads have no sample"
}

if {![info exists firstDone] || $firstDone > $warmup * $cycle} {
    puts "first DONE not measured: no DONE in the warm-up reads"
} else {
    puts "first_done_us = [expr {$firstDone * 1e6}]"
}

# Distance from rest
proc level {line read} {
    global levels
    if {![dict exists $levels $line$read]} {
        return ""
    }
    return [dict get $levels $line$read]
}

set blFirst  [level bl $firstRead]
set blbFirst [level blb $firstRead]
set blRest   [level bl $restRead]
set blbRest  [level blb $restRead]
if {"" in [list $blFirst $blbFirst $blRest $blbRest]} {
    puts "distance from rest not measured: a line level has no data"
} else {
    set distanceBl [expr {abs($blFirst - $blRest) * 1e3}]
    set distanceBlb [expr {abs($blbFirst - $blbRest) * 1e3}]
    puts "bl_rest_distance_mv = $distanceBl"
    puts "blb_rest_distance_mv = $distanceBlb"
    puts "rest_distance_mv = [expr {max($distanceBl, $distanceBlb)}]"
}

set vbpFirst [level vbp $firstRead]
set vbnFirst [level vbn $firstRead]
set vbpRest  [level vbp $restRead]
set vbnRest  [level vbn $restRead]
if {"" in [list $vbpFirst $vbnFirst $vbpRest $vbnRest]} {
    puts "bias distance from rest not measured: a bias level has no data"
} else {
    puts "vbp_rest_offset_mv = [expr {($vbpFirst - $vbpRest) * 1e3}]"
    puts "vbn_rest_offset_mv = [expr {($vbnFirst - $vbnRest) * 1e3}]"
}

column::report $result
