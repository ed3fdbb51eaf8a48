# ============================================================================
# spice.tcl  parallel ngspice runs and their printed figures
# ============================================================================

package require Tcl 8.6

namespace eval ::hullpath::spice {
    variable memory_budget_mb  20000
    variable cpuinfo           /proc/cpuinfo
    variable run_count         0

    # Failure markers, matched without regard to case. ngspice 45 only
    # warns on a print of an unknown node and on a failed meas, and still
    # exits with status 0, so their warnings are markers too. The word
    # error must end where it stands, so that a figure such as error_pct
    # is no marker.
    variable markers {
        {^\s*error\M}
        {timestep too small}
        {simulation\(s\) aborted}
        {no such vector}
        {\mfatal\M}
        {cannot open}
        {is not available or has zero length}
        {could not find a valid modelname}
        {simulation interrupted due to error}
        {no simulations run}
        {^\s*meas\M.*\mfailed!\s*$}
    }
}

# ---------------------------------------------------------------- machine

# The path of a program on PATH. auto_execok keeps its answers, so a PATH
# changed since the last look-up would not be seen without clearing the
# entry first.
proc ::hullpath::spice::program {name} {
    unset -nocomplain ::auto_execs($name)
    set found [auto_execok $name]
    if {$found eq ""} {
        error "hullpath: $name is not on PATH"
    }
    return [lindex $found 0]
}

# ngspice, and setpriv, which starts each run.
proc ::hullpath::spice::check_ngspice {} {
    set found [program ngspice]
    program setpriv
    return $found
}

proc ::hullpath::spice::cores {} {
    variable cpuinfo
    if {![catch {exec nproc} count]
            && [regexp {^[1-9][0-9]*$} [string trim $count]]} {
        return [string trim $count]
    }

    set count 0
    if {![catch {open $cpuinfo r} channel]} {
        foreach line [split [read $channel] \n] {
            if {[regexp {^processor\s*:} $line]} {
                incr count
            }
        }
        close $channel
    }
    return [expr {max(1, $count)}]
}

proc ::hullpath::spice::workers {kit args} {
    variable memory_budget_mb
    if {[llength $args] > 1} {
        error "hullpath: workers takes a kit and at most one requested count, not '$args'"
    }
    if {[catch {dict size $kit}]} {
        error "hullpath: kit '$kit' is not a dict"
    }
    set label kit
    if {[dict exists $kit name]} {
        set label "kit [dict get $kit name]"
    }

    if {![dict exists $kit run_memory_mb]} {
        error "hullpath: $label lacks run_memory_mb"
    }
    set memory [dict get $kit run_memory_mb]
    if {![string is double -strict $memory] || !($memory > 0) || $memory == Inf} {
        error "hullpath: $label gives run_memory_mb '$memory', not a positive number"
    }

    set count [cores]
    if {[llength $args]} {
        set request [lindex $args 0]
        if {![regexp {^[1-9][0-9]*$} $request]} {
            error "hullpath: requested worker count '$request' is not a positive integer"
        }
        set count [expr {min($count, $request)}]
    }

    set cap [expr {entier(floor($memory_budget_mb / double($memory)))}]
    return [expr {max(1, min($count, $cap))}]
}

# ---------------------------------------------------------------- log parsing

proc ::hullpath::spice::log_lines {text} {
    # ngspice redraws its progress line with carriage returns.
    split $text \r\n
}

proc ::hullpath::spice::check_markers {text deck} {
    variable markers
    set pattern [join [lmap marker $markers {string cat (?: $marker )}] |]
    foreach line [log_lines $text] {
        if {[regexp -nocase -- $pattern $line]} {
            error "hullpath: ngspice failed on $deck: [string trim $line]"
        }
    }
}

# Every 'name = value' line as a dict from name to the list of values
# printed, in log order and before any check of the value.
proc ::hullpath::spice::printed {text} {
    set values [dict create]
    foreach line [log_lines $text] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line \
                -> name value]} {
            dict lappend values $name $value
        }
    }
    return $values
}

proc ::hullpath::spice::finite {value} {
    expr {[string is double -strict $value]
        && ![catch {expr {abs(double($value))}} size] && $size < Inf}
}

proc ::hullpath::spice::collect {values} {
    set figures [dict create]
    dict for {name list} $values {
        foreach value $list {
            if {[finite $value]} {
                dict set figures $name $value
                break
            }
        }
    }
    return $figures
}

proc ::hullpath::spice::check_required {values deck required} {
    foreach name $required {
        if {![dict exists $values $name]} {
            error "hullpath: $deck printed no $name"
        }
        set list [dict get $values $name]
        foreach value $list {
            if {![finite $value]} {
                error "hullpath: $deck printed $name as '$value', not a finite number"
            }
        }
        foreach value [lrange $list 1 end] {
            if {$value != [lindex $list 0]} {
                error "hullpath: $deck printed $name twice with different values, [lindex $list 0] and $value"
            }
        }
    }
}

proc ::hullpath::spice::parse_log {text deck required} {
    check_markers $text $deck
    set values [printed $text]
    check_required $values $deck $required
    return [collect $values]
}

# ---------------------------------------------------------------- runs

proc ::hullpath::spice::run_jobs {jobs args} {
    variable run_count

    # options
    set options [dict create -progress ""]
    if {[llength $args] % 2} {
        error "hullpath: run_jobs option [lindex $args end] has no value"
    }
    foreach {option value} $args {
        if {$option ni {-workers -kit -progress}} {
            error "hullpath: unknown run_jobs option '$option' (-workers, -kit, -progress)"
        }
        dict set options $option $value
    }
    if {[dict exists $options -workers]
            && ![regexp {^[1-9][0-9]*$} [dict get $options -workers]]} {
        error "hullpath: requested worker count '[dict get $options -workers]' is not a positive integer"
    }

    # jobs
    set names   [dict create]
    set folders [dict create]
    set index   0
    foreach job $jobs {
        incr index
        if {[catch {dict size $job}]} {
            error "hullpath: job $index is not a dict"
        }
        foreach key {name folder deck init required} {
            if {![dict exists $job $key]} {
                error "hullpath: job $index lacks key $key"
            }
        }
        set name [dict get $job name]
        if {[dict exists $names $name]} {
            error "hullpath: job name '$name' is given twice"
        }
        dict set names $name $index

        set folder [file normalize [dict get $job folder]]
        if {[dict exists $folders $folder]} {
            error "hullpath: jobs '[dict get $folders $folder]' and '$name' share run folder $folder"
        }
        dict set folders $folder $name
    }
    if {![llength $jobs]} {
        return [dict create]
    }

    # worker count
    if {[dict exists $options -kit]} {
        set request {}
        if {[dict exists $options -workers]} {
            set request [list [dict get $options -workers]]
        }
        set count [workers [dict get $options -kit] {*}$request]
    } elseif {[dict exists $options -workers]} {
        set count [dict get $options -workers]
    } else {
        error "hullpath: run_jobs needs -workers or -kit to size its pool"
    }
    set program [check_ngspice]
    set launcher [list [program setpriv] --pdeathsig KILL]

    # pool
    set id [incr run_count]
    upvar #0 ::hullpath::spice::run$id state
    array set state [list \
        queue     $jobs \
        workers   $count \
        program   $program \
        launcher  $launcher \
        progress  [dict get $options -progress] \
        running   0 \
        done      0 \
        total     [llength $jobs] \
        results   [dict create] \
        failure   "" \
        over      0]
    launch $id
    while {!$state(over)} {
        vwait ::hullpath::spice::run${id}(over)
    }

    set failure $state(failure)
    set found   $state(results)
    unset state
    if {$failure ne ""} {
        return -options [dict get $failure options] [dict get $failure message]
    }

    set results [dict create]
    foreach name [dict keys $names] {
        dict set results $name [dict get $found $name]
    }
    return $results
}

proc ::hullpath::spice::launch {id} {
    upvar #0 ::hullpath::spice::run$id state
    while {$state(failure) eq "" && $state(running) < $state(workers)
            && [llength $state(queue)]} {
        set job [lindex $state(queue) 0]
        set state(queue) [lrange $state(queue) 1 end]
        if {[start $id $job]} {
            incr state(running)
        }
    }
    if {$state(running) == 0
            && ($state(failure) ne "" || ![llength $state(queue)])} {
        set state(over) 1
    }
}

# Starts one job and returns 1, or records its error result and returns 0
# when the run folder cannot be laid out or ngspice cannot be started.
proc ::hullpath::spice::start {id job} {
    upvar #0 ::hullpath::spice::run$id state
    set name   [dict get $job name]
    set folder [file normalize [dict get $job folder]]
    set deck   [file join $folder deck.sp]
    set log    [file join $folder ngspice.log]

    # run folder
    if {[catch {
        file mkdir $folder
        write_text $deck [dict get $job deck]
        write_text [file join $folder .spiceinit] [join [dict get $job init] \n]\n
        set output [open $log w]
    } message]} {
        finish $id $name [result error {} "hullpath: cannot set up the run folder of $deck ([one_line $message])" $deck $log]
        return 0
    }

    # The child takes the working directory and environment of this
    # process when it is forked, so both are set for the open only. It is
    # started through setpriv, which asks the kernel to kill ngspice when
    # this process dies by any signal, since Tcl 8.6 cannot catch one and
    # end its runs itself.
    set here    [pwd]
    set threads [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set code [catch {
        cd $folder
        open |[list {*}$state(launcher) $state(program) -b deck.sp < /dev/null 2>@1] r
    } pipe]
    cd $here
    unset ::env(OMP_NUM_THREADS)
    array set ::env $threads
    if {$code} {
        close $output
        finish $id $name [result error {} "hullpath: cannot start ngspice on $deck ([one_line $pipe])" $deck $log]
        return 0
    }

    fconfigure $pipe   -translation binary
    fconfigure $output -translation binary
    fcopy $pipe $output -command [list ::hullpath::spice::copied $id $job $pipe $output]
    return 1
}

proc ::hullpath::spice::copied {id job pipe output bytes args} {
    upvar #0 ::hullpath::spice::run$id state
    if {[catch {judge $id $job $pipe $output $args} message options]
            && $state(failure) eq ""} {
        set state(failure) [dict create message $message options $options]
    }
    incr state(running) -1
    launch $id
}

proc ::hullpath::spice::judge {id job pipe output copy_error} {
    set folder [file normalize [dict get $job folder]]
    set deck   [file join $folder deck.sp]
    set log    [file join $folder ngspice.log]

    # A blocking close waits for ngspice and reports how it ended.
    catch {close $output}
    fconfigure $pipe -blocking 1
    set ending ""
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set ending "exited with status [lindex $code 2]" }
            CHILDKILLED { set ending "was killed by [lindex $code 2]" }
            default     { set ending "ended with '[one_line $message]'" }
        }
    }
    if {[llength $copy_error]} {
        set ending "lost its output ([one_line [lindex $copy_error 0]])"
    }

    # verdict
    set text ""
    if {![catch {open $log r} channel]} {
        set text [read $channel]
        close $channel
    }
    set values  [printed $text]
    set figures [collect $values]
    if {[catch {
        check_markers $text $deck
        if {$ending ne ""} {
            error "hullpath: ngspice $ending on $deck"
        }
        check_required $values $deck [dict get $job required]
    } message]} {
        set verdict [result error $figures $message $deck $log]
    } else {
        set verdict [result ok $figures "" $deck $log]
    }
    finish $id [dict get $job name] $verdict
}

proc ::hullpath::spice::finish {id name verdict} {
    upvar #0 ::hullpath::spice::run$id state
    dict set state(results) $name $verdict
    incr state(done)
    if {$state(progress) eq "" || $state(failure) ne ""} {
        return
    }
    if {[catch {
        uplevel #0 [list {*}$state(progress) $name $verdict $state(done) $state(total)]
    } message options]} {
        set state(failure) [dict create message $message options $options]
    }
}

# ---------------------------------------------------------------- helpers

proc ::hullpath::spice::result {status figures message deck log} {
    dict create \
        status   $status \
        figures  $figures \
        message  $message \
        deck     $deck \
        log      $log
}

proc ::hullpath::spice::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::hullpath::spice::one_line {text} {
    string trim [regsub -all {\s+} $text " "]
}

package provide hullpath::spice 0.1
