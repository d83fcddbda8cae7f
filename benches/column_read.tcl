#!/usr/bin/env tclsh
# ============================================================================
# column_read.tcl              Whole-column read of the default pattern
# ============================================================================

source [file join [file dirname [file normalize [info script]]] column_bench.tcl]
set spice::bench column_read

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# Reads 0 to 3 are the warm-up reads on the dummy row and reads 4 to 35
# address cells 0 to 31. CLK stays high for 1 us after the last read, for
# the idle power.

set warmup    4
set cells     32
set stepCaps  {10n 3n 1n}

set settings [column::settings tests/cases/pattern_default.sp]
set vdd      [dict get $settings vdd]
set phase    [dict get $settings phase]

set cycle   $stimulus::cycle
set high    $stimulus::high
set reads   [expr {$warmup + $cells}]
set tstop   [expr {$reads * $cycle + 1e-6}]
set window  [list [expr {$warmup * $cycle}] [expr {$reads * $cycle}]]
set idle    [list [expr {$reads * $cycle + 0.5e-6}] [expr {$reads * $cycle + 1e-6}]]

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
# The warm-up reads carry the addresses 28 to 31 with the dummy selected,
# as the address lines run on into cells 0 to 31.

set rows {}
for {set read 0} {$read < $reads} {incr read} {
    if {$read < $warmup} {
        lappend rows [list 1 [expr {($read - $warmup) & 31}]]
    } else {
        lappend rows [list 0 [expr {$read - $warmup}]]
    }
}
set sources [stimulus::sources $vdd $rows $phase 1e-6 0]
set boundaries [stimulus::boundaries $reads $phase $tstop]

set body [column::body $settings [list ".include [dict get $settings pattern]"]]

# ----------------------------------------------------------------------------
# Measures of one segment
# ----------------------------------------------------------------------------
# Times are the segment's own. A read is wrong without DONE. A failed
# measure keeps its old value, so each one is preset and checked, and a
# figure that cannot be measured is left out.

proc read_lines {read cell ts} {
    return [column::sample_lines $read $ts \
        "bits not measured: no sample of DOUT and DONE for cell $cell" \
        "[column::judge_lines $cell][subst -nocommands {
  echo "cell $cell expected \$&expected read \$&got done \$&decided"
  echo "cell_wrong = \$&wrong"
  echo "cell_undecided = \$&undecided"
}]"]
}

# The read time runs from the selected WLB at VDD/2 to DOUT at VDD/2. The
# oxide bias is the lowest seen from 50 ns after the word line opens until
# DONE, and an edge found after the read's own cycle belongs to another read.
proc weak_lines {read cell ts side} {
    global cycle high
    set start [column::local [expr {$read * $cycle + $high - 10e-9}] $ts]
    set end [column::local [expr {($read + 1) * $cycle}] $ts]
    if {$side eq "bl"} {
        set edge rise
        set line bl
    } else {
        set edge fall
        set line blb
    }
    return [subst -nocommands {
if weak_$side eq $cell
  let twl = -1
  let tdo = -1
  let tdn = -1
  meas tran twl when v(xcol.wlb$cell)=\$&vhalf fall=1 td=$start
  meas tran tdo when v(dout)=\$&vhalf $edge=1 td=$start
  meas tran tdn when v(done)=\$&vhalf rise=1 td=$start
  if twl lt 0 or tdo lt 0 or tdn lt 0 or twl gt $end or tdo gt $end or tdn gt $end
    echo "weak read not measured: the $side weak read has no word-line, DOUT or DONE edge"
  else
    let tread = (tdo - twl) * 1e9
    let tlead = (tdn - tdo) * 1e9
    echo "weak_${side}_read_ns = \$&tread"
    echo "weak read on $side: DONE \$&tlead ns after DOUT at VDD/2"
    let oxide = v(xcol.xpair.xc$cell.g) - v(xcol.$line)
    let vox = -10
    let tfrom = twl + 50n
    meas tran vox min oxide from=\$&tfrom to=\$&tdn
    if vox eq -10
      echo "oxide bias not measured on the $side weak read"
    else
      echo "weak_${side}_oxide_v = \$&vox"
    end
  end
end
}]
}

# Every oxide of the column, broken or not, bounds the unbroken ones. A
# failed let keeps the preset, so a missing gate node leaves no figure. The
# lines are the same in every segment.
proc oxide_lines {} {
    set lines "\nlet oxides = vector(66) * 0 - 1e3\n"
    set index 0
    for {set cell 0} {$cell <= 32} {incr cell} {
        set name [expr {$cell < 32 ? "xc$cell" : "xcd"}]
        foreach line {bl blb} {
            append lines "let oxides\[$index\] = vecmax(v(xcol.xpair.$name.g) - v(xcol.$line))\n"
            incr index
        }
    }
    append lines {if vecmin(oxides) lt -5
  echo "oxide bias not measured: a gate node has no vector"
else
  let oxseg = vecmax(oxides)
  echo "segment_oxide_max_v = $&oxseg"
end
}
    return $lines
}

set oxideLines [oxide_lines]

proc energy_lines {ts te} {
    global window idle
    set lines {
let ptotal = v(vpin) * (i(vmdd) + i(vmpuf) + i(vmref))
let pvdd = v(vpin) * i(vmdd)
let ppuf = v(vpin) * i(vmpuf)
let pref = v(vpin) * i(vmref)
}
    lassign $window from to
    if {$from < $te && $to > $ts} {
        set from [column::local [expr {max($from, $ts)}] $ts]
        set to [column::local [expr {min($to, $te)}] $ts]
        foreach name {total vdd puf ref} {
            append lines [subst -nocommands {
let e$name = -1
meas tran e$name integ p$name from=$from to=$to
if e$name eq -1
  echo "energy not measured: no data in the energy window"
else
  echo "energy_${name}_j = \$&e$name"
end
}]
        }
    }
    lassign $idle from to
    if {$from >= $ts && $to <= $te} {
        set from [column::local $from $ts]
        set to [column::local $to $ts]
        append lines [subst -nocommands {
let pidle = -1
meas tran pidle avg ptotal from=$from to=$to
if pidle eq -1
  echo "idle power not measured"
else
  echo "idle_power_w = \$&pidle"
end
}]
    }
    return $lines
}

proc measure {index ts te} {
    global warmup reads oxideLines
    set lines {}
    foreach read [column::segment_reads $reads $ts $te] {
        if {$read >= $warmup} {
            set cell [expr {$read - $warmup}]
            append lines [read_lines $read $cell $ts]
            append lines [weak_lines $read $cell $ts bl]
            append lines [weak_lines $read $cell $ts blb]
        }
    }
    append lines $oxideLines
    append lines [energy_lines $ts $te]
    return $lines
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

puts "view: schematic column, no block drawn yet"
set result [column::run "column_read: wisbit column reads the default pattern" \
    $settings $body $sources $boundaries $stepCaps measure \
    {{^cell \d+ expected} {not measured} {^weak read on}}]

# ----------------------------------------------------------------------------
# Figures over the run
# ----------------------------------------------------------------------------

set sampled 0
set wrong 0
set undecided 0
set weak {}
set energy {total 0.0 vdd 0.0 puf 0.0 ref 0.0}
set spanned 0
set parts 0
set oxideSegments 0
lassign $window windowFrom windowTo
foreach segment [dict get $result segments] {
    set figures [dict get $segment figures]
    if {[dict exists $figures cell_wrong]} {
        incr sampled
        incr wrong [expr {int([dict get $figures cell_wrong])}]
        incr undecided [expr {int([dict get $figures cell_undecided])}]
    }
    if {$windowFrom < [dict get $segment end] && $windowTo > [dict get $segment start]} {
        incr spanned
        if {[dict exists $figures energy_total_j]} {
            incr parts
        }
    }
    dict for {name value} $figures {
        if {[regexp {^weak_} $name]} {
            dict set weak $name $value
        } elseif {[regexp {^energy_(\w+)_j$} $name -> part]} {
            dict set energy $part [expr {[dict get $energy $part] + $value}]
        } elseif {$name eq "idle_power_w"} {
            set idlePower $value
        } elseif {$name eq "segment_oxide_max_v"} {
            incr oxideSegments
            if {![info exists oxideMax] || $value > $oxideMax} {
                set oxideMax $value
            }
        }
    }
}

if {$sampled == $cells} {
    puts "undecided_reads = $undecided"
    puts "bits_wrong = $wrong"
} else {
    puts "bits not measured: [expr {$cells - $sampled}] reads have no sample"
}

if {[dict exists $weak weak_bl_read_ns] && [dict exists $weak weak_blb_read_ns]} {
    set bl [dict get $weak weak_bl_read_ns]
    set blb [dict get $weak weak_blb_read_ns]
    puts "weak_read_time_bl_ns = $bl"
    puts "weak_read_time_blb_ns = $blb"
    puts "weak_read_time_ns = [expr {max($bl, $blb)}]"
    if {[dict exists $weak weak_bl_oxide_v] && [dict exists $weak weak_blb_oxide_v]} {
        puts "weak_oxide_min_v = [expr {min([dict get $weak weak_bl_oxide_v],\
            [dict get $weak weak_blb_oxide_v])}]"
    }
}

# The bound on an unbroken oxide is the top of the supply square wave.
set segmentCount [llength [dict get $result segments]]
if {$oxideSegments == $segmentCount && $segmentCount > 0} {
    puts "oxide_max_v = $oxideMax"
    puts "oxide_headroom_v = [expr {$vdd + $stimulus::ripple - $oxideMax}]"
} else {
    puts "oxide bias not measured: [expr {$segmentCount - $oxideSegments}] segments have no figure"
}

if {$parts == $spanned && $spanned > 0 && [info exists idlePower]} {
    set scale [expr {1e12 / $cells}]
    set total [expr {[dict get $energy total] * $scale}]
    set bias [expr {$idlePower * $cycle * 1e12}]
    puts "energy_pj = $total"
    puts "energy_vdd_pj = [expr {[dict get $energy vdd] * $scale}]"
    puts "energy_vpuf_pj = [expr {[dict get $energy puf] * $scale}]"
    puts "energy_iref_pj = [expr {[dict get $energy ref] * $scale}]"
    puts "energy_bias_pj = $bias"
    puts "energy_dynamic_pj = [expr {$total - $bias}]"
} else {
    puts "energy not measured: $parts of $spanned segments of the window measured"
}

column::report $result
