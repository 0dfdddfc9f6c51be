# ----------------------------------------------------------------------------
# garbled.test    test case: a file whose test lacks its close-brace
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force tcltest::*

test garbled-1.1 {a sum} -body {
    expr {1 + 1}
-result 2

cleanupTests
