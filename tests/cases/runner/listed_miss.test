# ============================================================================
# listed_miss.test  sample suite with a listed miss
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-miss-adds {a sum is right} -body {
    expr {2 + 2}
} -result 4

test sample-listed-miss {a listed sum compared with a wrong result} -body {
    expr {2 + 2}
} -result 5
