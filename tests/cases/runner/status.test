# =============================================================================
# status.test  Runner input that exits non-zero after passing
# =============================================================================

package require tcltest
namespace import ::tcltest::*

test status-1.1 {passes} -body { expr {1 + 1} } -result 2

cleanupTests
exit 4
