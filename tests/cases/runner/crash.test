# =============================================================================
# crash.test  Runner input that stops before its counts
# =============================================================================

package require tcltest
namespace import ::tcltest::*

test crash-1.1 {runs before the stop} -body { expr {1 + 1} } -result 2
error "stopped on purpose before cleanupTests"

cleanupTests
