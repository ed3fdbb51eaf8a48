# ============================================================================
# kept.test  sample suite that rewrites a file it did not make
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-kept {a file that was there before is appended to} -body {
    set channel [open [file join [temporaryDirectory] kept.txt] a]
    puts $channel again
    close $channel
} -result {}
