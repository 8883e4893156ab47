# A tcltest file with one passing and one failing case (a full run of tests/test_runner.tcl).
package require tcltest 2
namespace import tcltest::*
test fail-ok {} -body { expr {2 * 2} } -result 4
test fail-bad {} -body { expr {2 * 3} } -result 5
cleanupTests
