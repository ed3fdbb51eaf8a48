# ============================================================================
# odd.test  sample suite that leaves a hidden file, a link and a tilde name
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-odd {three unusual names are kept} -body {
    set folder [temporaryDirectory]
    close [open [file join $folder .hidden] w]
    exec ln -s [file join $folder absent] [file join $folder dangling]
    close [open $folder/~tilde w]
} -result {}
