# ============================================================================
# pass.test  sample suite whose tests all pass
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-adds {a sum is right} -body {
    expr {2 + 2}
} -result 4

test sample-joins {a join is right} -body {
    join {a b} -
} -result a-b
