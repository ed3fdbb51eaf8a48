# ============================================================================
# folder.test  sample suite that leaves a folder of files
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

test sample-folder {a folder with a subfolder and files is kept} -body {
    set folder [file join [temporaryDirectory] folder]
    file mkdir [file join $folder inner]
    close [open [file join $folder first.txt] w]
    close [open [file join $folder inner second.txt] w]
} -result {}
