# A tcltest file whose one case is skipped (input of tests/test_runner.tcl).
package require tcltest 2
namespace import tcltest::*
testConstraint never 0
test skip-1 {} -constraints never -body { expr 1 } -result 1
cleanupTests
