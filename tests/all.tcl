# Test driver

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set shell [info nameofexecutable]

set passed 0
set failed 0
set skipped 0
set broken {}

# Collect the test files
set files {}
if {[llength $argv] == 0} {
    set files [lsort [glob -nocomplain -directory $here *.test]]
} else {
    foreach pattern $argv {
        set found {}
        foreach candidate [list $pattern [file join $here $pattern] \
                [file join $here $pattern.test]] {
            foreach file [glob -nocomplain -types f -- $candidate] {
                lappend found [file normalize $file]
            }
        }
        if {[llength $found] == 0} {
            puts "all.tcl: no test file matches $pattern"
            incr failed
            lappend broken "$pattern (no such test file)"
            continue
        }
        foreach file [lsort -unique $found] {
            if {$file ni $files} {
                lappend files $file
            }
        }
    }
}

# Run each file in its own tclsh from the repository root
cd $root
foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    flush stdout

    # Echo the output, pick up the totals and name each skipped test.
    # The files take tcltest options from their arguments, so asking for
    # skips here makes tcltest print a line for each one.
    set totals 0
    set counts [dict create passed 0 skipped 0 failed 0]
    set skips {}
    set channel [open |[list $shell $file -verbose {body pass skip error} < /dev/null 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> test constraints]} {
            lappend skips "$name: test $test skipped ($constraints)"
        }
        if {[regexp {^[^:\t]+:\s+Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
                $line -> filePassed fileSkipped fileFailed]} {
            incr totals
            dict incr counts passed $filePassed
            dict incr counts skipped $fileSkipped
            dict incr counts failed $fileFailed
        }
    }

    # Get the exit status
    set status ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status "exit status [lindex $code 2]"}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {set status $message}
        }
    }

    # Add up, counting a silent or crashed file as one failure and every
    # skipped test as a failure
    incr passed [dict get $counts passed]
    incr skipped [dict get $counts skipped]
    incr failed [dict get $counts failed]
    incr failed [dict get $counts skipped]
    lappend broken {*}$skips
    if {[dict get $counts skipped] > [llength $skips]} {
        lappend broken "$name ([expr {[dict get $counts skipped] - [llength $skips]}] skipped without a name)"
    }
    if {$totals == 0} {
        incr failed
        set reason "no totals line"
        if {$status ne ""} {
            append reason ", $status"
        }
        lappend broken "$name ($reason)"
    } elseif {$status ne "" && [dict get $counts failed] == 0} {
        incr failed
        lappend broken "$name ($status)"
    } elseif {[dict get $counts failed] > 0} {
        lappend broken "$name ([dict get $counts failed] failed)"
    }
}

# Report the totals
foreach entry $broken {
    puts "all.tcl: failed: $entry"
}
set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary " ($skipped of them skipped)"
}
puts $summary
exit [expr {$failed > 0}]
