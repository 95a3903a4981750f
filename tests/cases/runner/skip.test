# =============================================================================
# skip.test  Runner input skipped by an unlisted constraint
# =============================================================================

package require tcltest
namespace import ::tcltest::*

test skip-1.1 {skipped} -constraints notDefined -body { expr {1 + 1} } -result 2
test skip-1.2 {runs} -body { expr {1 + 1} } -result 2

cleanupTests
