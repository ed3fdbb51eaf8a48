# ============================================================================
# by_name.test  sample suite with a test skipped by name
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

skip sample-by-name

test sample-by-other {a test whose name is not skipped runs} -body {
    expr {2 + 2}
} -result 4

test sample-by-name {a test whose name matches -skip is skipped} -body {
    expr {2 + 2}
} -result 4
