# ----------------------------------------------------------------------------
# failing.test    test case: one test whose result is wrong
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force tcltest::*

test failing-1.1 {a sum given the wrong result} -body {
    expr {1 + 1}
} -result 3

cleanupTests
