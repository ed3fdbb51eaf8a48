# ============================================================================
# five.test  sample suite that leaves five files
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-five {five files are written out of order and kept} -body {
    foreach name {e d c b a} {
        close [open [file join [temporaryDirectory] five_$name.txt] w]
    }
} -result {}
