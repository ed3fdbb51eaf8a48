# ============================================================================
# six.test  sample suite that leaves six files
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-six {six files are written out of order and kept} -body {
    foreach name {f e d c b a} {
        close [open [file join [temporaryDirectory] six_$name.txt] w]
    }
} -result {}
