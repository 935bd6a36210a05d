package require tcltest
namespace import ::tcltest::*
test skipped-1 {skipped} -constraints nosuchconstraint -body { expr 1 } -result 1
cleanupTests
