# ============================================================================
# listed_runs.test  sample suite whose listed skip runs
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-listed-runs {a listed skip without a constraint runs} -body {
    expr {2 + 2}
} -result 4
