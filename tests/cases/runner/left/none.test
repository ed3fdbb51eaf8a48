# ============================================================================
# none.test  sample suite that removes the file it writes
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-none {a file is written and removed} -body {
    set path [file join [temporaryDirectory] none.txt]
    set channel [open $path w]
    puts $channel none
    close $channel
    file delete $path
} -result {}
