# =============================================================================
# prefix.test  Runner input whose failing name starts like a listed miss
# =============================================================================

package require tcltest
namespace import ::tcltest::*

test prefix-1.10 {failing, not listed} -body { expr {1 + 1} } -result 3
test prefix-1.2 {passing} -body { expr {1 + 1} } -result 2

cleanupTests
