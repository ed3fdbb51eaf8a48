# ============================================================================
# fail.test  sample suite with one failing test
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-fail-adds {a sum is right} -body {
    expr {2 + 2}
} -result 4

test sample-fails {a sum compared with a wrong result} -body {
    expr {2 + 2}
} -result 5
