# ------------------------------------------------------------------------------
# run.tcl                runs the Tcl unit tests
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 -verbose e
# A test file that calls cleanupTests would zero the counts before they are
# read, so the counts are kept here and cleanupTests does nothing.
rename tcltest::cleanupTests {}
proc tcltest::cleanupTests {args} {}

set passed 0
set failed 0
foreach file [lsort [glob -directory $here test_*.tcl]] {
    array set tcltest::numTests {Total 0 Passed 0 Skipped 0 Failed 0}
    if {[catch {source $file} message]} {
        puts "[file tail $file]: stopped: $message"
        incr failed
    }
    incr passed $tcltest::numTests(Passed)
    incr failed $tcltest::numTests(Failed)
    if {$tcltest::numTests(Failed)} {
        puts "[file tail $file]: $tcltest::numTests(Failed) failed"
    }
}
puts "tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
