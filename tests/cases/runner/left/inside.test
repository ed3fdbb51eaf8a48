# ============================================================================
# inside.test  sample suite that leaves a file in a folder it did not make
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-inside {a file is kept in a folder that was there before} -body {
    close [open [file join [temporaryDirectory] kept inside.txt] w]
} -result {}
