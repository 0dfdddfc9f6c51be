# ----------------------------------------------------------------------------
# wrong.test    test case: a second file with one wrong result
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force tcltest::*

test wrong-1.1 {a product given the wrong result} -body {
    expr {2 * 3}
} -result 5

cleanupTests
