# A tcltest file with two passing cases (a full run of tests/test_runner.tcl).
package require tcltest 2
namespace import tcltest::*
test pass-1 {} -body { expr {1 + 1} } -result 2
test pass-2 {} -body { string length ab } -result 2
cleanupTests
