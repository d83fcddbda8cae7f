# ============================================================================
# all.tcl                      Runs every test file under tests/
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build run_tcl tests]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -file *.test {*}$argv

if {[runAllTests]} {
    exit 1
}
exit 0
