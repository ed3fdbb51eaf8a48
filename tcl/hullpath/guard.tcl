# ============================================================================
# guard.tcl  output paths checked before runs, folder and file locks
# ============================================================================

package require Tcl 8.6
package require hullpath::report

namespace eval ::hullpath::guard {
    # setting         value
    variable lock_name        hullpath.lock
    variable process_folder   /proc
    variable attempts         3
}

# ---------------------------------------------------------------- paths

# PATH itself or the nearest folder above it that exists.
proc ::hullpath::guard::nearest {path} {
    set path [file normalize $path]
    while {![file exists $path]} {
        set parent [file dirname $path]
        if {$parent eq $path} {
            break
        }
        set path $parent
    }
    return $path
}

# The nearest existing folder above PATH must be one this process may
# write, since PATH and its missing folders are made there.
proc ::hullpath::guard::check_place {path what} {
    set found [nearest [file dirname [file normalize $path]]]
    if {![file isdirectory $found]} {
        error "hullpath: cannot write $what $path, since $found is not a folder"
    }
    if {![file writable $found]} {
        error "hullpath: cannot write $what $path, since folder $found is not writable"
    }
}

# A file that is written whole at the end of a run.
proc ::hullpath::guard::check_file {path what} {
    ::hullpath::report::check_target $path $what
    if {[file exists $path] && ![file writable $path]} {
        error "hullpath: cannot write $what $path: it is not writable"
    }
    check_place $path $what
}

# A file that is written to PATH.partial and renamed onto PATH once it
# is complete. Both names are checked, since a folder under either one
# would fail the write only after every run, and a named pipe would hold
# it for good.
proc ::hullpath::guard::check_output {path what} {
    check_file $path $what
    check_file $path.partial $what
}

# The files that a run writes in FOLDER, given as pairs of name and what
# the file is called in messages.
proc ::hullpath::guard::check_outputs {folder files} {
    foreach {name what} $files {
        check_output [file join $folder $name] $what
    }
}

proc ::hullpath::guard::make_out {folder} {
    if {[file exists $folder]} {
        if {![file isdirectory $folder]} {
            error "hullpath: out folder $folder is a file, not a folder"
        }
        if {![file writable $folder]} {
            error "hullpath: out folder $folder is not writable"
        }
    } else {
        check_place $folder "out folder"
    }
    if {[catch {file mkdir $folder} message]} {
        error "hullpath: cannot make out folder $folder: [one_line $message]"
    }
}

# ---------------------------------------------------------------- processes

# State, start time in clock ticks since boot and name of a process, or
# an empty dict once it has gone. The name may hold blanks and brackets,
# so the fields are counted from its last closing bracket.
proc ::hullpath::guard::process {pid} {
    variable process_folder
    set path [file join $process_folder $pid stat]
    set channel ""
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message options]} {
        catch {close $channel}
        if {[lindex [dict get $options -errorcode] 1] in {ENOENT ESRCH}} {
            return {}
        }
        error "hullpath: cannot read $path: [one_line $message]"
    }

    set open   [string first "(" $text]
    set close  [string last ")" $text]
    set fields [regexp -all -inline {\S+} [string range $text $close+1 end]]
    if {$open < 0 || $close < $open || [llength $fields] < 20
            || ![string is entier -strict [lindex $fields 19]]} {
        error "hullpath: cannot read the state and start time of process $pid in $path"
    }
    dict create state [lindex $fields 0] start [lindex $fields 19] \
        name [string range $text $open+1 $close-1]
}

# A zombie has ended and waits only for its parent to reap it. A process
# of another start time is a later one that was given the same id.
proc ::hullpath::guard::alive {process start} {
    expr {[dict size $process] && [dict get $process state] ni {Z X x}
        && [dict get $process start] == $start}
}

# ---------------------------------------------------------------- lock

# Takes the lock of FOLDER and returns it, or fails naming the holder.
proc ::hullpath::guard::take {folder} {
    variable lock_name
    take_lock [file join $folder $lock_name] $folder "out folder"
}

# Takes the lock of the file PATH, which lies beside it under its name
# with .lock added, so that two runs never write the same file at once.
proc ::hullpath::guard::take_file {path what} {
    take_lock $path.lock $path $what
}

# Takes the lock file PATH of TARGET, a KIND such as an out folder. The
# lock file is made with O_EXCL and holds the process id and start time
# of its holder. A lock whose holder has gone, however it ended, is stale
# and is taken over.
proc ::hullpath::guard::take_lock {path target kind} {
    variable attempts
    set self [process [pid]]
    if {![dict size $self]} {
        error "hullpath: cannot find this process [pid] to lock $target"
    }
    set text "[pid] [dict get $self start]\n"

    for {set attempt 0} {$attempt < $attempts} {incr attempt} {

        # create
        if {![catch {open $path {WRONLY CREAT EXCL}} channel options]} {
            if {[catch {
                puts -nonewline $channel $text
                close $channel
            } message]} {
                catch {close $channel}
                catch {file delete $path}
                error "hullpath: cannot write lock file $path: [one_line $message]"
            }
            return [list $path $text]
        }
        if {[lindex [dict get $options -errorcode] 1] ne "EEXIST"} {
            error "hullpath: cannot make lock file $path: [one_line $channel]"
        }

        # holder
        if {[catch {read_lock $path} found]} {
            if {![file exists $path]} {
                continue
            }
            error "hullpath: cannot read lock file $path: [one_line $found]"
        }
        if {![regexp {^([1-9][0-9]*) ([0-9]+)\n$} $found -> pid start]} {
            error "hullpath: lock file $path holds '[string range [one_line $found] 0 39]',\
                not a process id and start time; remove it once no sweep or pick writes to $target"
        }
        set holder [process $pid]
        if {[alive $holder $start]} {
            error "hullpath: $kind $target is in use by process $pid\
                ([dict get $holder name]), whose lock is $path"
        }

        # A stale lock is read once more just before it is removed, so that
        # a lock that another tool has just put in its place stays. Two
        # tools that remove the same stale lock at the same instant may
        # still both go on.
        if {![catch {read_lock $path} again] && $again eq $found} {
            file delete $path
        }
    }
    error "hullpath: cannot take lock file $path in $attempts attempts"
}

# The lock is removed only while it is still this process's own. A lock
# that cannot be removed is left, since it is stale once this process
# has ended.
proc ::hullpath::guard::release {lock} {
    lassign $lock path text
    if {![catch {read_lock $path} found] && $found eq $text} {
        catch {file delete $path}
    }
    return
}

proc ::hullpath::guard::read_lock {path} {
    set channel [open $path r]
    try {
        read $channel
    } finally {
        close $channel
    }
}

proc ::hullpath::guard::one_line {text} {
    string trim [regsub -all {\s+} $text " "]
}

package provide hullpath::guard 0.1
