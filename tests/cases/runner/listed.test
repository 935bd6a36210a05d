package require tcltest
namespace import ::tcltest::*
test listed-1 {fails, listed} -body { expr {1 + 1} } -result 3
cleanupTests
