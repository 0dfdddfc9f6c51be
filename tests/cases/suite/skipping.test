# ----------------------------------------------------------------------------
# skipping.test    test case: one test passes, one is skipped by a constraint
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force tcltest::*

testConstraint built 0

test skipping-1.1 {a sum} -body {
    expr {2 + 2}
} -result 4

test skipping-1.2 {a test that needs a build which is not there} -constraints built -body {
    expr {3 + 3}
} -result 6

cleanupTests
