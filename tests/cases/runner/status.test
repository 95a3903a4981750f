# =============================================================================
# status.test  Runner input that exits non-zero after passing
# =============================================================================

package require tcltest
namespace import ::tcltest::*

test runner-status-1 {passes} -body { expr {1 + 1} } -result 2

cleanupTests
exit 4
