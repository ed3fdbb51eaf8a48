# ============================================================================
# gone.test  sample suite that removes the scratch folder itself
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-gone {the scratch folder is removed} -body {
    file delete -force [temporaryDirectory]
} -result {}
