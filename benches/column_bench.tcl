# ============================================================================
# column_bench.tcl             Common parts of the whole-column benches
# ============================================================================

source [file join [file dirname [file normalize [info script]]] segments.tcl]
source [file join [file dirname [file normalize [info script]]] column_stimulus.tcl]

namespace eval column {
    variable here      [file dirname [file normalize [info script]]]
    variable root      [file dirname $here]
    variable printStep 10n
    variable margin    24e-9
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# pattern is the bench's default pattern, relative to the project's root,
# which WISBIT_PATTERN replaces. A bench without a pattern passes "". The
# tests put a stand-in column in place of the two column netlists
# (WISBIT_COLUMN).

proc column::settings {{pattern ""}} {
    variable root
    global env

    set settings [dict create \
        header  [spice::need_file [spice::need SIGNOFF_HEADER]] \
        netlist [spice::need_file [spice::need SIGNOFF_NETLIST]] \
        rundir  [file normalize [spice::need SIGNOFF_DIR]] \
        vdd     [spice::need_number SIGNOFF_VDD] \
        corner  [spice::need SIGNOFF_CORNER]]

    if {$pattern ne ""} {
        if {[info exists env(WISBIT_PATTERN)] && $env(WISBIT_PATTERN) ne ""} {
            set pattern $env(WISBIT_PATTERN)
        }
        dict set settings pattern [spice::need_file [file join $root $pattern]]
    }

    set columnFiles [list [file join $root circuits puf_bitline_pair.sp] \
                          [file join $root circuits wisbit_column.sp]]
    if {[info exists env(WISBIT_COLUMN)] && $env(WISBIT_COLUMN) ne ""} {
        set columnFiles [list $env(WISBIT_COLUMN)]
    }
    dict set settings columnFiles $columnFiles

    if {[catch {stimulus::phase [dict get $settings corner]} phase]} {
        spice::fail $phase
    }
    dict set settings phase $phase
    return $settings
}

# The column, the bench's own lines (a pattern or spots) and the fixture
proc column::body {settings lines} {
    variable here
    set body {}
    foreach path [dict get $settings columnFiles] {
        lappend body ".include [spice::need_file $path]"
    }
    lappend body {*}$lines
    lappend body ".include [file join $here column_fixture.sp]"
    lappend body ".csparam vhalf=[segments::number [expr {[dict get $settings vdd] / 2}]]"
    return [join $body \n]
}

# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------
# Times in the control lines are the segment's own.

proc column::local {t ts} {
    return [segments::number [expr {$t - $ts}]]
}

# Reads whose CLK fall lies in the segment
proc column::segment_reads {reads ts te} {
    set found {}
    for {set read 0} {$read < $reads} {incr read} {
        set fall [expr {$read * $stimulus::cycle + $stimulus::high}]
        if {$fall >= $ts && $fall < $te} {
            lappend found $read
        }
    }
    return $found
}

# The segment that holds all of from to to
proc column::holding_segment {boundaries from to} {
    for {set index 0} {$index < [llength $boundaries] - 1} {incr index} {
        if {$from >= [lindex $boundaries $index] && $to <= [lindex $boundaries $index+1]} {
            return $index
        }
    }
    error "[segments::number $from] to [segments::number $to] s crosses a\
        segment boundary" {} {COLUMN WINDOW}
}

# A read is sampled 5 ns before CLK rises. judge runs with got and decided
# set, and missing is echoed in its place when DOUT or DONE has no sample.
# A failed measure keeps its old value, so each one is preset and checked.
proc column::sample_lines {read ts missing judge} {
    set sample [local [expr {($read + 1) * $stimulus::cycle - 5e-9}] $ts]
    set judge [string trim $judge \n]
    return [subst -nocommands {
let vd = -1e3
let vn = -1e3
meas tran vd find v(dout) at=$sample
meas tran vn find v(done) at=$sample
if vd eq -1e3 or vn eq -1e3
  echo "$missing"
else
  let got = vd gt vhalf
  let decided = vn gt vhalf
$judge
end
}]
}

# A pattern cell's reading is judged against its bit pbitN. A read without
# DONE is wrong and undecided. Runs inside sample_lines's judge.
proc column::judge_lines {cell} {
    return [subst -nocommands {
  let expected = pbit$cell
  let wrong = 0
  if decided eq 0
    let wrong = 1
  end
  if got ne expected
    let wrong = 1
  end
  let undecided = 1 - decided
}]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# Each segment's ngspice output stays in its log, and only the lines that
# match one of patterns are printed, because signoff voids a bench on some
# of ngspice's own messages.

proc column::run {title settings body sources boundaries caps measure patterns} {
    variable printStep
    variable margin
    set setup [dict create \
        title      $title \
        header     [dict get $settings header] \
        netlist    [dict get $settings netlist] \
        body       $body \
        sources    $sources \
        boundaries $boundaries \
        step       $printStep \
        caps       $caps \
        margin     $margin \
        rundir     [dict get $settings rundir] \
        measure    $measure]
    if {[catch {segments::run $setup} result]} {
        spice::fail $result
    }
    foreach segment [dict get $result segments] {
        foreach line [split [dict get $segment output] \n] {
            foreach pattern $patterns {
                if {[regexp $pattern $line]} {
                    puts $line
                    break
                }
            }
        }
    }
    return $result
}

proc column::report {result} {
    puts "segments = [llength [dict get $result segments]]"
    puts "segment_reruns = [dict get $result reruns]"
    spice::print_counts [dict get $result counts]
}
