# ============================================================================
# trim.test                    Trim code search and bisection
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib trim.tcl]

# ----------------------------------------------------------------------------
# Fake reads
# ----------------------------------------------------------------------------
# The fake amplifier adds an input offset current (nA, pushing towards 1) and
# 0.5 nA a trim code to the test current.

proc fake_toggle {toggle current} {
    incr ::fakeReads
    expr {$current > $toggle ? 1 : 0}
}

proc fake_code {offset code} {
    incr ::fakeReads
    expr {$offset + 0.5 * $code > 0 ? 1 : 0}
}

proc fake_deaf {low high toggle current} {
    if {$current >= $low && $current <= $high} {
        return undecided
    }
    expr {$current > $toggle ? 1 : 0}
}

proc fake_code_deaf {offset deafCode code} {
    if {$code == $deafCode} {
        return undecided
    }
    fake_code $offset $code
}

proc error_code {script} {
    catch {uplevel 1 $script} message options
    return [dict get $options -errorcode]
}

# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

test bisect-1.1 {toggle at +0.37 nA is found to 0.05 nA} -body {
    set result [trim::bisect {fake_toggle 0.37} 0.25 0.4 0.05 3]
    expr {abs([dict get $result toggle] - 0.37) <= 0.05}
} -result 1

test bisect-1.2 {toggle at -0.37 nA keeps its sign} -body {
    set result [trim::bisect {fake_toggle -0.37} -0.25 0.4 0.05 3]
    expr {abs([dict get $result toggle] + 0.37) <= 0.05}
} -result 1

test bisect-1.3 {final bracket holds the toggle and is within twice the resolution} -body {
    set result [trim::bisect {fake_toggle 0.37} 0.25 0.4 0.05 3]
    dict with result {}
    list [expr {$low < 0.37 && 0.37 <= $high}] [expr {$high - $low <= 0.1 + 1e-9}] $widened
} -result {1 1 0}

test bisect-1.4 {read count and toggle from a 0.4 nA step} -body {
    set ::fakeReads 0
    set result [trim::bisect {fake_toggle 0.37} 0.25 0.4 0.05 3]
    list $::fakeReads [dict get $result low] [dict get $result high]
} -result {4 0.35 0.45}

test bisect-1.5 {expected point above the toggle searches downwards} -body {
    set ::fakeReads 0
    set result [trim::bisect {fake_toggle -0.62} 0.1 0.4 0.05 3]
    list [expr {abs([dict get $result toggle] + 0.62) <= 0.05}] [dict get $result widened] $::fakeReads
} -result {1 1 6}

test bisect-2.1 {toggle above the first step is found after widening} -body {
    set result [trim::bisect {fake_toggle 2.6} 0 0.4 0.05 3]
    list [expr {abs([dict get $result toggle] - 2.6) <= 0.05}] [dict get $result widened]
} -result {1 2}

test bisect-2.2 {toggle below the first step is found after three widenings} -body {
    set result [trim::bisect {fake_toggle -5.0} 0 0.4 0.05 3]
    list [expr {abs([dict get $result toggle] + 5.0) <= 0.05}] [dict get $result widened]
} -result {1 3}

test bisect-2.3 {toggle beyond the widenings fails} -body {
    error_code {trim::bisect {fake_toggle 40} 0 0.4 0.05 3}
} -result {TRIM BRACKET}

test bisect-2.4 {toggle beyond the widenings fails on the low side} -body {
    error_code {trim::bisect {fake_toggle -40} 0 0.4 0.05 3}
} -result {TRIM BRACKET}

test bisect-2.5 {no widening allowed} -body {
    error_code {trim::bisect {fake_toggle 1.5} 0 0.4 0.05 0}
} -result {TRIM BRACKET}

test bisect-3.1 {undecided read inside the search fails} -body {
    error_code {trim::bisect {fake_deaf 0.3 0.5 0.37} 0 0.8 0.05 3}
} -result {TRIM UNDECIDED}

test bisect-3.2 {undecided read at the expected point fails} -body {
    error_code {trim::bisect {fake_deaf -0.1 0.1 0.3} 0 0.4 0.05 3}
} -result {TRIM UNDECIDED}

test bisect-3.3 {reading that falls with current, a swapped sign, fails} -body {
    error_code {trim::bisect {apply {{current} {expr {$current < 0.2 ? 1 : 0}}}} 0 0.4 0.05 3}
} -result {TRIM BRACKET}

test bisect-3.4 {reading that is not 0 or 1 fails} -body {
    error_code {trim::bisect {apply {{current} {return 0.5}}} 0 0.4 0.05 3}
} -result {TRIM READING}

test bisect-3.5 {zero step is refused} -body {
    error_code {trim::bisect {fake_toggle 0} 0 0 0.05 3}
} -result {TRIM USAGE}

# ----------------------------------------------------------------------------
# Trim code search
# ----------------------------------------------------------------------------

test code-1.1 {offset +1.3 nA gives code -3} -body {
    set result [trim::search_code {fake_code 1.3}]
    list [dict get $result code] [dict get $result saturated] [dict get $result readings]
} -result {-3 0 {0 1 -1 1 -2 1 -3 0}}

test code-1.2 {offset -0.8 nA gives code +2} -body {
    set result [trim::search_code {fake_code -0.8}]
    list [dict get $result code] [dict get $result saturated] [dict get $result readings]
} -result {2 0 {0 0 1 0 2 1}}

test code-1.3 {small offsets of both signs give one step} -body {
    list [dict get [trim::search_code {fake_code 0.2}] code] \
         [dict get [trim::search_code {fake_code -0.2}] code]
} -result {-1 1}

test code-1.4 {read count is one more than the code magnitude} -body {
    set ::fakeReads 0
    trim::search_code {fake_code 1.3}
    set ::fakeReads
} -result 4

test code-2.1 {trim runs off the negative end} -body {
    set result [trim::search_code {fake_code 5.0}]
    list [dict get $result code] [dict get $result saturated]
} -result {-8 1}

test code-2.2 {trim runs off the positive end} -body {
    set result [trim::search_code {fake_code -5.0}]
    list [dict get $result code] [dict get $result saturated]
} -result {7 1}

test code-3.1 {undecided read at code 0 fails} -body {
    error_code {trim::search_code {fake_code_deaf 1.3 0}}
} -result {TRIM UNDECIDED}

test code-3.2 {undecided read during the steps fails} -body {
    error_code {trim::search_code {fake_code_deaf 1.3 -2}}
} -result {TRIM UNDECIDED}

test code-4.1 {code bits are two's complement} -body {
    list [trim::code_bits -3] [trim::code_bits 7] [trim::code_bits -8] [trim::code_bits 0]
} -result {{tb0 1 tb1 0 tb2 1 tb3 1} {tb0 1 tb1 1 tb2 1 tb3 0} {tb0 0 tb1 0 tb2 0 tb3 1} {tb0 0 tb1 0 tb2 0 tb3 0}}

test code-4.2 {code outside -8..7 is refused} -body {
    list [error_code {trim::code_bits 8}] [error_code {trim::code_bits -9}] \
         [error_code {trim::code_bits 1.5}]
} -result {{TRIM USAGE} {TRIM USAGE} {TRIM USAGE}}

cleanupTests
