# =============================================================================
# pass.test  Runner input with two passing tests
# =============================================================================

package require tcltest
namespace import ::tcltest::*

test pass-1.1 {one} -body { expr {1 + 1} } -result 2
test pass-1.2 {two} -body { string length abc } -result 3

cleanupTests
