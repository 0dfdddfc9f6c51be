# ----------------------------------------------------------------------------
# passing.test    test case: a file whose two tests pass
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force tcltest::*

test passing-1.1 {a sum} -body {
    expr {1 + 1}
} -result 2

test passing-1.2 {a string} -body {
    string toupper clk
} -result CLK

cleanupTests
