# =============================================================================
# skip.test  Runner input skipped by an unlisted constraint
# =============================================================================

package require tcltest
namespace import ::tcltest::*

test runner-skip-1 {skipped} -constraints notDefined -body { expr {1 + 1} } -result 2
test runner-skip-2 {runs} -body { expr {1 + 1} } -result 2

cleanupTests
