# A suite whose case fails and is listed as a miss (input of tests/runner.test).
package require tcltest
namespace import ::tcltest::*
test listed-1 {fails, listed} -body { expr {1 + 1} } -result 3
cleanupTests
