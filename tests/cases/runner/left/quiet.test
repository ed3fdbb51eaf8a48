# ============================================================================
# quiet.test  sample suite that writes nothing
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-quiet {a sum is right} -body {
    expr {2 + 2}
} -result 4
