package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed $numTests(Failed)
    set ::passed $numTests(Passed)
}
# a test file that stops with an error counts as a failure, whatever its tests did
set file_errors [runAllTests]
puts "tests: $::passed passed, $::failed failed"
exit [expr {$file_errors || $::failed > 0 || $::passed == 0}]
