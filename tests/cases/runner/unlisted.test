package require tcltest
namespace import ::tcltest::*
test unlisted-1 {fails, not listed} -body { expr {1 + 1} } -result 3
cleanupTests
