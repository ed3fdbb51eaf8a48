# ============================================================================
# constraint.test  sample suite with a test under a false constraint
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

testConstraint never 0

test sample-on {a test without a constraint runs} -body {
    expr {2 + 2}
} -result 4

test sample-off {a test under a false constraint is skipped} -constraints never -body {
    expr {2 + 2}
} -result 4
