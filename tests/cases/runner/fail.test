# =============================================================================
# fail.test  Runner input with one failing test
# =============================================================================

package require tcltest
namespace import ::tcltest::*

test runner-fail-1 {wrong sum} -body { expr {1 + 1} } -result 3
test runner-fail-2 {right sum} -body { expr {1 + 1} } -result 2

cleanupTests
