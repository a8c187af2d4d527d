# Worker pool for simulation jobs

package require Tcl 8.6

namespace eval ::ucpadmod::run {
    namespace export read_jobs write_jobs pool pool_or_die

    # Hold the state of the pool in progress
    variable state
    array set state {busy 0}

    # Enter the job folder, then run the command single-threaded
    variable wrapper {cd "$1" || exit 126
OMP_NUM_THREADS=1
export OMP_NUM_THREADS
exec sh -c "$2"}
}

proc ::ucpadmod::run::Fail {message} {
    return -code error -level 2 -errorcode {UCPADMOD RUN JOBS} $message
}

proc ::ucpadmod::run::Check {records} {
    set jobs {}
    set names [dict create]
    set folders [dict create]
    foreach record $records {
        lassign $record where fields

        # Check the field count
        if {[llength $fields] != 3} {
            Fail "$where: expected NAME<TAB>FOLDER<TAB>COMMAND,\
                found [llength $fields] field(s)"
        }
        lassign $fields name folder command

        # Check each field
        if {![regexp {^[^\s#]\S*$} $name]} {
            Fail "$where: bad job name \"$name\""
        }
        if {$folder eq "" || $folder ne [string trim $folder]} {
            Fail "$where: bad folder \"$folder\" for job $name"
        }
        if {[string trim $command] eq ""} {
            Fail "$where: empty command for job $name"
        }

        # Reject duplicate names and folders
        if {[dict exists $names $name]} {
            Fail "$where: duplicate name $name\
                (first at [dict get $names $name])"
        }
        set key [file normalize $folder]
        if {[dict exists $folders $key]} {
            Fail "$where: duplicate folder $folder\
                (first at [dict get $folders $key])"
        }
        dict set names $name $where
        dict set folders $key $where

        lappend jobs [list $name $folder $command]
    }
    return $jobs
}

proc ::ucpadmod::run::read_jobs {path} {
    # Read the job file
    if {[catch {open $path r} channel]} {
        Fail "cannot read job file: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    # Split into numbered lines
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        lappend records [list "$path:$number" [split $line \t]]
    }

    return [Check $records]
}

proc ::ucpadmod::run::write_jobs {path jobs} {
    # Reject separators inside fields
    set records {}
    set index 0
    foreach job $jobs {
        incr index
        foreach field $job label {name folder command} {
            if {[regexp {[\t\n\r]} $field]} {
                Fail "job $index: $label holds a tab or line break"
            }
        }
        lappend records [list "job $index" $job]
    }
    set jobs [Check $records]

    # Write the file in one go
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    foreach job $jobs {
        puts $channel [join $job \t]
    }
    close $channel
    return $path
}

proc ::ucpadmod::run::DefaultWorkers {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]
            || $count < 1} {
        return 1
    }
    return $count
}

proc ::ucpadmod::run::Start {job} {
    variable state
    variable wrapper
    lassign $job name folder command
    set start [clock milliseconds]
    set logpath [file join $folder $state(log)]

    # Open the log and the job pipeline
    set logchannel ""
    set failed [catch {
        file mkdir $folder
        set logchannel [open $logpath w]
        fconfigure $logchannel -translation binary

        # Prefix the command with a space, since exec would take a
        # leading < > or | as its own redirection.
        set pipeline [list sh -c $wrapper sh [file normalize $folder] \
            " $command" < /dev/null 2>@1]
        set channel [open |$pipeline r]
    } message]
    if {$failed} {
        if {$logchannel ne ""} {
            catch {puts $logchannel "cannot start: $message"}
            catch {close $logchannel}
        }
        Finish $name $start "cannot start: $message" $logpath
        return
    }

    # Copy output to the log as it comes
    fconfigure $channel -blocking 0 -translation binary
    dict set state(active) $channel [dict create name $name start $start \
        log $logchannel logpath $logpath]
    fileevent $channel readable [list [namespace current]::Drain $channel]
}

proc ::ucpadmod::run::Drain {channel} {
    variable state
    set job [dict get $state(active) $channel]
    set logchannel [dict get $job log]

    # Copy what is there
    if {![catch {read $channel} data]} {
        catch {puts -nonewline $logchannel $data}
        if {![eof $channel]} {
            return
        }
    }

    # Close in blocking mode to get the exit status
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status "exit [lindex $code 2]"}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {set status $message}
        }
    }
    if {[catch {close $logchannel} message] && $status eq "ok"} {
        set status "log: $message"
    }

    # Report and refill
    dict unset state(active) $channel
    Finish [dict get $job name] [dict get $job start] $status \
        [dict get $job logpath]
    Fill
    incr state(wake)
}

proc ::ucpadmod::run::Finish {name start status logpath} {
    variable state
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    dict set state(seconds) $name $seconds
    dict set state(status) $name $status
    incr state(done)

    # Print one progress line
    set count [format {[%*d/%d]} $state(countwidth) $state(done) \
        $state(total)]
    if {$status eq "ok"} {
        puts [format {%s ok    %-*s %7.1f s} $count $state(namewidth) \
            $name $seconds]
    } else {
        puts [format {%s FAIL  %-*s %7.1f s  (%s) see %s} $count \
            $state(namewidth) $name $seconds $status $logpath]
    }
    flush stdout
}

proc ::ucpadmod::run::Fill {} {
    variable state
    while {[dict size $state(active)] < $state(workers)
            && [llength $state(queue)] > 0} {
        set state(queue) [lassign $state(queue) job]
        Start $job
    }
}

# Jobs in the order of their expected times, longest first; jobs of equal
# time keep their order. expected maps each job's name to its seconds.
proc ::ucpadmod::run::longest_first {jobs expected} {
    set keyed {}
    foreach job $jobs {
        set name [lindex $job 0]
        if {![dict exists $expected $name]} {
            Fail "job $name has no expected time"
        }
        set seconds [dict get $expected $name]
        if {![string is double -strict $seconds] || $seconds <= 0} {
            Fail "job $name has no positive expected time: '$seconds'"
        }
        lappend keyed [list $seconds $job]
    }
    # lsort is a merge sort, so equal keys keep their order
    return [lmap item [lsort -real -decreasing -index 0 $keyed] {lindex $item 1}]
}

proc ::ucpadmod::run::pool {path args} {
    variable state

    # Parse the options
    set workers [DefaultWorkers]
    set free ""
    set log job.log
    if {[llength $args] % 2} {
        error "missing value for option [lindex $args end]"
    }
    foreach {option value} $args {
        switch -- $option {
            -workers {
                if {![string is integer -strict $value] || $value < 1} {
                    error "bad -workers \"$value\": expected an integer >= 1"
                }
                set workers $value
            }
            -log {
                if {$value eq "" || [file tail $value] ne $value} {
                    error "bad -log \"$value\": expected a plain file name"
                }
                set log $value
            }
            -free {
                if {![string is integer -strict $value] || $value < 1} {
                    error "bad -free \"$value\": expected an integer >= 1"
                }
                set free $value
            }
            default {
                error "unknown option \"$option\": expected -workers, -free or -log"
            }
        }
    }
    if {$free ne "" && $workers > $free} {
        error "$workers workers asked, but only $free cores are free"
    }

    # Check the whole job list before running any of it
    set jobs [read_jobs $path]
    if {$state(busy)} {
        error "a pool is already running"
    }

    # Size the progress columns
    set namewidth 1
    foreach job $jobs {
        set namewidth [expr {max($namewidth, [string length [lindex $job 0]])}]
    }
    set total [llength $jobs]

    array set state [list busy 1 queue $jobs active {} workers $workers \
        log $log total $total done 0 wake 0 seconds {} status {} \
        namewidth $namewidth countwidth [string length $total]]
    set begin [clock milliseconds]
    puts "pool: $total job(s) from $path, $workers worker(s)"
    flush stdout

    # Run until no job is left
    try {
        Fill
        while {[dict size $state(active)] > 0} {
            vwait [namespace current]::state(wake)
        }
    } finally {
        set state(busy) 0
    }

    # Collect the outcome in job-file order
    set ok {}
    set failed {}
    foreach job $jobs {
        set name [lindex $job 0]
        if {[dict get $state(status) $name] eq "ok"} {
            lappend ok $name
        } else {
            lappend failed $name
        }
    }
    set elapsed [expr {([clock milliseconds] - $begin) / 1000.0}]
    puts [format {pool: %d ok, %d failed, %.1f s} [llength $ok] \
        [llength $failed] $elapsed]
    flush stdout

    return [dict create ok $ok failed $failed seconds $state(seconds)]
}

proc ::ucpadmod::run::pool_or_die {path args} {
    set result [pool $path {*}$args]
    set failed [dict get $result failed]
    if {[llength $failed] > 0} {
        set total [expr {[llength $failed] + [llength [dict get $result ok]]}]
        return -code error -errorcode [list UCPADMOD RUN FAILED $failed] \
            "[llength $failed] of $total job(s) failed: [join $failed {, }]"
    }
    return $result
}

package provide ucpadmod::run 1.0
