# ============================================================================
# one.test  sample suite that leaves one file
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-one {a file is written and kept} -body {
    set channel [open [file join [temporaryDirectory] one.txt] w]
    puts $channel one
    close $channel
} -result {}
