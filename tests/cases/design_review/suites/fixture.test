package require tcltest
namespace import ::tcltest::*

test fixture-1.1 {a case the review table may name} -body { expr {1 + 1} } -result 2

test fixture-1.2 {another} -body { expr {2 + 2} } -result 4

cleanupTests
