# ============================================================================
# stops.test  sample suite that leaves a file and then stops
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-stops-writes {a file is written and kept} -body {
    close [open [file join [temporaryDirectory] stops.txt] w]
} -result {}

error "sample suite stops here"
