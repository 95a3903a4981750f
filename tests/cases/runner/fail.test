# =============================================================================
# fail.test  Runner input with one failing test
# =============================================================================

package require tcltest
namespace import ::tcltest::*

test fail-1.1 {wrong sum} -body { expr {1 + 1} } -result 3
test fail-1.2 {right sum} -body { expr {1 + 1} } -result 2

cleanupTests
