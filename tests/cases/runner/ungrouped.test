# =============================================================================
# ungrouped.test  Runner input with names outside its group
# =============================================================================

package require tcltest
namespace import ::tcltest::*

test ungrouped-1.1 {grouped} -body { expr {1 + 1} } -result 2
test extracted-netlist {no group} -body { expr {1 + 1} } -result 2
test pass-1.1 {another file's group} -body { expr {1 + 1} } -result 2

cleanupTests
