# ============================================================================
# decks.tcl                    Runs project benches on stand-in circuits
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set osdi [file join $root build osdi spot.osdi]

# The whole text of a project file
proc project_text {path} {
    global root
    set in [open [file join $root $path]]
    set text [read $in]
    close $in
    return $text
}

# A fresh folder under the test folder
proc deck_folder {name} {
    set dir [file join [tcltest::temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Writes run.sp and .spiceinit into a deck folder. header holds the lines
# that signoff would put after the title line.
proc write_deck {dir lines header {kit 0}} {
    global osdi env

    set title [lindex $lines 0]
    set deck [join [concat [list $title] $header [lrange $lines 1 end]] \n]
    set out [open [file join $dir run.sp] w]
    puts $out $deck
    close $out

    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1"
    if {$kit} {
        set osdiDir [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
        puts $out "osdi '[file join $osdiDir psp103.osdi]'"
    }
    puts $out "osdi '$osdi'"
    close $out
    return $dir
}

# A bench's lines with its includes and sourced scripts made absolute.
# replace maps an include's path to the text that stands in its place.
proc bench_lines {bench replace} {
    global root
    set lines {}
    foreach line [split [project_text $bench] \n] {
        if {[regexp {^\.include (\S+)} $line -> path]} {
            if {[dict exists $replace $path]} {
                set line [dict get $replace $path]
            } else {
                set line ".include [file join $root $path]"
            }
        } elseif {[regexp {^(\s*)source (benches/\S+)$} $line -> indent path]} {
            set line "${indent}source [file join $root $path]"
        }
        lappend lines $line
    }
    return $lines
}

# A copy of a stand-in with some of its settings replaced by value
proc standin_copy {dir source settings} {
    set text [project_text $source]
    foreach {param value} $settings {
        if {![regsub -line "(\\m$param=)\\S+" $text "\\1$value" text]} {
            error "no setting $param in [file tail $source]"
        }
    }
    set path [file join $dir [file tail $source]]
    set out [open $path w]
    puts $out $text
    close $out
    return $path
}

# Runs a deck and returns its exit status, its figures and its output
proc run_deck {dir} {
    set status [catch {
        exec sh -c "cd '$dir' && ngspice -b run.sp 2>&1"
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code 1
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures $output]
}

# ----------------------------------------------------------------------------
# Command benches
# ----------------------------------------------------------------------------
# A command bench runs as signoff runs it, from the project's root, at tt
# with the configuration's simulator options. The header, an empty netlist
# and .spiceinit are written into dir, which is also the run's folder.
# variables adds to or replaces the environment, and a variable given as ""
# is removed. Returns the exit status, the figures and the whole output.

proc run_command {bench dir {variables {}}} {
    global root osdi

    if {![regexp -line {^options\s*=\s*"([^"]*)"} \
            [project_text signoff/wisbit.toml] -> options]} {
        error "no simulator options in signoff/wisbit.toml"
    }
    set header [file join $dir header.spice]
    set out [open $header w]
    puts $out [join [list ".option $options" ".temp 27" ".param vdd=1.2"] \n]
    close $out
    set netlist [file join $dir netlist.spice]
    set out [open $netlist w]
    puts $out "* no blocks"
    close $out
    set init [file join $dir init]
    file mkdir $init
    set out [open [file join $init .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "osdi '$osdi'"
    close $out

    set environment [dict create \
        SIGNOFF_HEADER     $header \
        SIGNOFF_NETLIST    $netlist \
        SIGNOFF_DIR        $dir \
        SIGNOFF_VDD        1.2 \
        SIGNOFF_TEMP       27 \
        SIGNOFF_CORNER     tt \
        SPICE_USERINIT_DIR $init]
    set environment [dict merge $environment $variables]
    set command [list env]
    dict for {name value} $environment {
        if {$value eq ""} {
            lappend command -u $name
        } else {
            lappend command $name=$value
        }
    }
    lappend command [info nameofexecutable] [file join $root benches $bench.tcl]

    set status [catch {exec sh -c "cd '$root' && exec \"\$@\" 2>&1" sh {*}$command} \
        output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code 1
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures $output]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ----------------------------------------------------------------------------
# Simulator counts
# ----------------------------------------------------------------------------

# rusage lines of the logs in a run folder, added up
proc log_counts {dir patterns} {
    set iterations 0
    set points 0
    foreach path [glob -directory $dir {*}$patterns] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {![regexp -line {^Total iterations = (\d+)$} $text -> found]} {
            error "no iterations in $path"
        }
        incr iterations $found
        if {![regexp -line {^Accepted timepoints = (\d+)$} $text -> found]} {
            error "no accepted points in $path"
        }
        incr points $found
    }
    return [list newton_iterations $iterations accepted_points $points]
}

# ngspice's own rusage lines are added to a deck's run.sp before every reset
# and before .endc. Each reset sets the counts back to zero, so these lines
# added up are the totals that the deck must print.
proc add_rusage {dir} {
    set path [file join $dir run.sp]
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set out [open $path w]
    foreach line $lines {
        if {[regexp {^\s*(reset|\.endc)\s*$} $line]} {
            puts $out "rusage totiter accept"
        }
        puts $out $line
    }
    close $out
    return $dir
}

proc rusage_totals {output} {
    set totals [dict create newton_iterations 0 accepted_points 0 pairs 0]
    foreach {- value} [regexp -all -inline -line {^Total iterations = (\d+)$} $output] {
        dict incr totals newton_iterations $value
        dict incr totals pairs
    }
    foreach {- value} [regexp -all -inline -line {^Accepted timepoints = (\d+)$} $output] {
        dict incr totals accepted_points $value
    }
    return $totals
}

# The deck's counts against the added rusage lines, and the number of them
proc counts_check {figures output} {
    set totals [rusage_totals $output]
    set checks {}
    foreach name {newton_iterations accepted_points} {
        lappend checks [expr {[dict exists $figures $name]
            && [dict get $figures $name] == [dict get $totals $name]}]
    }
    lappend checks [dict get $totals pairs]
    return $checks
}

# Accepted time points of every transient, from ngspice's row counts
proc transient_rows {output} {
    set rows 0
    foreach {- count} [regexp -all -inline -line {^No\. of Data Rows : (\d+)$} $output] {
        incr rows $count
    }
    return $rows
}

# run.sp with one line replaced, which must be there
proc edit_deck {dir from to} {
    set path [file join $dir run.sp]
    set in [open $path]
    set text [read $in]
    close $in
    if {[string first $from $text] < 0} {
        error "no '$from' in $path"
    }
    set out [open $path w]
    puts -nonewline $out [string map [list $from $to] $text]
    close $out
    return $dir
}
