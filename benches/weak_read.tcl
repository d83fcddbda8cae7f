#!/usr/bin/env tclsh
# ============================================================================
# weak_read.tcl                Stretch pattern, weakest cells only
# ============================================================================

source [file join [file dirname [file normalize [info script]]] column_bench.tcl]
set spice::bench weak_read

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# Reads 0 to 3 are the warm-up reads on the dummy row, and reads 4 to 7
# address cells 0, 1, 16 and 17, so each weak cell follows a 200 nA cell of
# the other value. The run stops 50 ns after the last read.

set warmup    4
set cells     {0 1 16 17}
set weakCells {bl 1 blb 17}
set reads     [expr {$warmup + [llength $cells]}]

# The step caps start at 2 ns. With the 10 ns print step alone, the whole
# transient stopped with "timestep too small" at the latch snap of the
# first 200 nA read at ss_cold, 70 C (design notes, section 3.14).
set stepCaps  {2n 1n 0.5n}

set settings [column::settings tests/cases/pattern_stretch.sp]
set vdd      [dict get $settings vdd]
set phase    [dict get $settings phase]

set cycle    $stimulus::cycle
set high     $stimulus::high
set tstop    [expr {$reads * $cycle + 50e-9}]

# The pattern must name the cells that this bench times as its weakest.
set channel [open [dict get $settings pattern]]
set patternText [read $channel]
close $channel
foreach {side cell} $weakCells {
    if {![regexp -line "^\\.csparam\\s+weak_$side=(\\d+)\\s*$" $patternText -> named]} {
        spice::fail "the pattern names no weakest cell on [string toupper $side]"
    }
    if {$named != $cell} {
        spice::fail "the pattern's weakest cells are not cells 1 and 17\
            (weak_$side is cell $named)"
    }
}

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
# The warm-up reads toggle A0, as reads 4 to 7 do.

set rows {{1 0} {1 1} {1 0} {1 1}}
foreach cell $cells {
    lappend rows [list 0 $cell]
}
set sources [stimulus::sources $vdd $rows $phase 1e-6 0]
set boundaries [stimulus::boundaries $reads $phase $tstop]
set body [column::body $settings [list ".include [dict get $settings pattern]"]]

# ----------------------------------------------------------------------------
# Measures of one segment
# ----------------------------------------------------------------------------
# A read without DONE is wrong. The decision time runs from the selected
# WLB at VDD/2 to DONE at VDD/2, and an edge must fall inside its own cycle,
# or it belongs to another read.

proc timing_lines {wordLine start end} {
    return [subst -nocommands {
  let twl = -1
  let tdn = -1
  meas tran twl when v($wordLine)=\$&vhalf fall=1 td=$start
  meas tran tdn when v(done)=\$&vhalf rise=1 td=$start
  let timed = twl gt 0 and tdn gt twl and tdn lt $end
  let tdecide = (tdn - twl) * 1e9
}]
}

proc echo_lines {text} {
    return [subst -nocommands {
  if timed
    echo "$text decision_ns \$&tdecide"
  else
    echo "$text decision_ns none"
  end
}]
}

proc dummy_lines {read ts} {
    global cycle high
    set start [column::local [expr {$read * $cycle + $high - 10e-9}] $ts]
    set end [column::local [expr {($read + 1) * $cycle}] $ts]
    set judge [timing_lines xcol.wlbd $start $end]
    append judge [echo_lines "read $read dummy read \$&got done \$&decided"]
    return [column::sample_lines $read $ts \
        "bits not measured: no sample of DOUT and DONE in read $read" $judge]
}

# A weak cell's read time runs from its WLB at VDD/2 to DOUT at VDD/2, and
# counts only for a read that is right and decided.
proc cell_lines {read cell ts} {
    global cycle high weakCells
    set start [column::local [expr {$read * $cycle + $high - 10e-9}] $ts]
    set end [column::local [expr {($read + 1) * $cycle}] $ts]
    set judge [timing_lines xcol.wlb$cell $start $end]
    append judge [column::judge_lines $cell]
    append judge [echo_lines \
        "read $read cell $cell expected \$&expected read \$&got done \$&decided"]
    append judge {
  echo "cell_wrong = $&wrong"
  echo "cell_undecided = $&undecided"
}
    foreach {side weak} $weakCells {
        if {$weak != $cell} {
            continue
        }
        set edge [expr {$side eq "bl" ? "rise" : "fall"}]
        append judge [subst -nocommands {
  if wrong eq 0
    let tdo = -1
    meas tran tdo when v(dout)=\$&vhalf $edge=1 td=$start
    if twl gt 0 and tdo gt twl and tdo lt $end
      let tweak = (tdo - twl) * 1e9
      echo "weak_time_${side}_ns = \$&tweak"
    end
  end
}]
    }
    return [column::sample_lines $read $ts \
        "bits not measured: no sample of DOUT and DONE in read $read" $judge]
}

proc measure {index ts te} {
    global warmup cells reads
    set lines {}
    foreach read [column::segment_reads $reads $ts $te] {
        if {$read < $warmup} {
            append lines [dummy_lines $read $ts]
        } else {
            append lines [cell_lines $read [lindex $cells $read-$warmup] $ts]
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

set result [column::run "weak_read: wisbit column reads the 2 nA stretch cells" \
    $settings $body $sources $boundaries $stepCaps measure \
    {{^read \d+ } {not measured}}]

# ----------------------------------------------------------------------------
# Figures over the run
# ----------------------------------------------------------------------------

set sampled 0
set wrong 0
set undecided 0
set weak {}
foreach segment [dict get $result segments] {
    set figures [dict get $segment figures]
    if {[dict exists $figures cell_wrong]} {
        incr sampled
        incr wrong [expr {int([dict get $figures cell_wrong])}]
        incr undecided [expr {int([dict get $figures cell_undecided])}]
    }
    foreach side {bl blb} {
        if {[dict exists $figures weak_time_${side}_ns]} {
            dict set weak $side [dict get $figures weak_time_${side}_ns]
        }
    }
}

if {$sampled == [llength $cells]} {
    puts "undecided_reads = $undecided"
    puts "bits_wrong = $wrong"
} else {
    puts "bits not measured: [expr {[llength $cells] - $sampled}] reads have no sample"
}

if {[dict exists $weak bl] && [dict exists $weak blb]} {
    puts "weak_read_time_bl_ns = [dict get $weak bl]"
    puts "weak_read_time_blb_ns = [dict get $weak blb]"
} else {
    puts "weak read time not measured: a weak read is wrong, undecided or\
        without its edges in its cycle"
}

column::report $result
