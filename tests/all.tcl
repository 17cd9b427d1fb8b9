package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

set passed 0
set failed 0
# the last call comes from runAllTests and carries the totals
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
tcltest::runAllTests

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
