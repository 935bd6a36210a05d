package require tcltest
namespace import ::tcltest::*
test late-1 {passes after the suites listed after it have ended} -body { after 1500; expr {1 + 1} } -result 2
cleanupTests
