# ============================================================================
# trim.tcl                     Sense-amp trim code search and bisection
# ============================================================================

package require Tcl 8.6

namespace eval trim {}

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

package provide trim 1.0
