# =============================================================================
# miss.test  Runner input with listed misses
# =============================================================================

package require tcltest
namespace import ::tcltest::*

test miss-1.1 {listed and failing} -body { expr {1 + 1} } -result 3
test miss-1.2 {listed and passing} -body { expr {1 + 1} } -result 2

cleanupTests
