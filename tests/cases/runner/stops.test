# ============================================================================
# stops.test  sample suite that stops with an error
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-stops-adds {a sum is right} -body {
    expr {2 + 2}
} -result 4

error "sample suite stops here"

test sample-never-reached {a test after the error} -body {
    expr {2 + 2}
} -result 4
