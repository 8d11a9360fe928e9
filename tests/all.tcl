package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed $numTests(Failed)
    set ::passed $numTests(Passed)
}
runAllTests
puts "tests: $::passed passed, $::failed failed"
exit [expr {$::failed > 0 || $::passed == 0}]
