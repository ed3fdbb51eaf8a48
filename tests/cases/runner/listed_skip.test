# ============================================================================
# listed_skip.test  sample suite with a listed skip
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

testConstraint never 0

test sample-listed-before {a test without a constraint runs} -body {
    expr {2 + 2}
} -result 4

test sample-listed-skip {a listed test under a false constraint} -constraints never -body {
    expr {2 + 2}
} -result 4
