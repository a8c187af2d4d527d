# Worker pool tests

package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require ucpadmod::run

# Make a scratch folder
set scratch build/test-tmp/run
file delete -force $scratch
file mkdir $scratch

# Swallow stdout while a script runs
namespace eval capture {
    variable text ""
    proc initialize {channel mode} {
        return {initialize finalize write}
    }
    proc finalize {channel} {}
    proc write {channel data} {
        variable text
        append text $data
        return ""
    }
    namespace export *
    namespace ensemble create
}

proc capture_stdout {script} {
    set ::capture::text ""
    chan push stdout ::capture
    try {
        uplevel 1 $script
    } finally {
        chan pop stdout
    }
    return $::capture::text
}

# Write a job file for one test
proc make_jobs {case jobs} {
    set path $::scratch/$case/jobs.txt
    set triples {}
    foreach {name command} $jobs {
        lappend triples [list $name $::scratch/$case/$name $command]
    }
    ::ucpadmod::run::write_jobs $path $triples
    return $path
}

# Read and write whole files
proc read_text {path} {
    set channel [open $path r]
    set text [read -nonewline $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test run-1.1 {two workers finish all jobs, each in its own folder} -body {
    # Record how many jobs hold a slot at once
    set command {mkdir ../slot.$$ && ls -d ../slot.* | wc -l > peak.txt;\
        sleep 0.2; echo hi > out.txt; rmdir ../slot.$$}
    set path [make_jobs pool [list a $command b $command c $command \
        d $command]]
    capture_stdout {set result [::ucpadmod::run::pool $path -workers 2]}

    set peak 0
    set outputs {}
    foreach name {a b c d} {
        lappend outputs [read_text $scratch/pool/$name/out.txt]
        set peak [expr {max($peak, [string trim [read_text \
            $scratch/pool/$name/peak.txt]])}]
    }
    list [dict get $result ok] [dict get $result failed] \
        [lsort [dict keys [dict get $result seconds]]] $outputs \
        [expr {$peak <= 2}]
} -result {{a b c d} {} {a b c d} {hi hi hi hi} 1}

test run-1.2 {two workers run two jobs at the same time} -body {
    # Make each job wait a bounded number of polls for the other
    set wait {touch ../%s.here; n=0; while [ ! -e ../%s.here ]\
        && [ $n -lt 100 ]; do sleep 0.02; n=$((n+1)); done; [ -e ../%s.here ]}
    set path [make_jobs overlap [list \
        a [format $wait a b b] \
        b [format $wait b a a]]]
    capture_stdout {set result [::ucpadmod::run::pool $path -workers 2]}
    dict get $result ok
} -result {a b}

test run-1.3 {a failing job fails alone} -body {
    set path [make_jobs failing {
        a {echo hi > out.txt}
        b {echo broken >&2; exit 3}
        c {sleep 0.1; echo hi > out.txt}
    }]
    set output [capture_stdout {set result [::ucpadmod::run::pool $path -workers 2]}]
    list [dict get $result ok] [dict get $result failed] \
        [read_text $scratch/failing/c/out.txt] \
        [read_text $scratch/failing/b/job.log] \
        [regexp {FAIL  b .*\(exit 3\) see build/test-tmp/run/failing/b/job.log} \
            $output]
} -result {{a c} b hi broken 1}

test run-1.4 {pool_or_die names the failed job} -body {
    set path [make_jobs die {
        good {true}
        bad {exit 3}
    }]
    capture_stdout {
        set caught [catch {::ucpadmod::run::pool_or_die $path} message options]
    }
    list $caught $message [dict get $options -errorcode]
} -result {1 {1 of 2 job(s) failed: bad} {UCPADMOD RUN FAILED bad}}

test run-1.5 {pool_or_die returns the result when all pass} -body {
    set path [make_jobs pass {one {true} two {true}}]
    capture_stdout {set result [::ucpadmod::run::pool_or_die $path -workers 1]}
    dict get $result ok
} -result {one two}

test run-1.6 {progress lines appear once per job} -body {
    set path [make_jobs progress {x {true} y {exit 1} z {true}}]
    set output [capture_stdout {::ucpadmod::run::pool $path -workers 3}]
    set lines [regexp -all -inline -line {^\[\d/3\] (?:ok   |FAIL ) \S+} \
        $output]
    lsort [lmap line $lines {lindex $line end}]
} -result {x y z}

test run-1.7 {jobs run in their folder with one OpenMP thread} -body {
    set path [make_jobs setting {
        e {pwd > where.txt; echo "$OMP_NUM_THREADS" > threads.txt}
    }]
    capture_stdout {::ucpadmod::run::pool $path}
    list [expr {[read_text $scratch/setting/e/where.txt] eq
            [file normalize $scratch/setting/e]}] \
        [read_text $scratch/setting/e/threads.txt]
} -result {1 1}

test run-1.8 {-log names the log and a leading redirection stays in the shell} -body {
    set path [make_jobs logname {r {>out.txt echo hi; echo said}}]
    capture_stdout {::ucpadmod::run::pool $path -log run.log}
    list [read_text $scratch/logname/r/out.txt] [read_text $scratch/logname/r/run.log] \
        [file exists $scratch/logname/r/job.log]
} -result {hi said 0}

test run-2.1 {a duplicate name fails before anything runs} -body {
    write_text $scratch/duplicate/jobs.txt [join [list \
        "# two jobs, one name" \
        "" \
        "a\t$scratch/duplicate/one\ttouch ran.txt" \
        "a\t$scratch/duplicate/two\ttouch ran.txt" \
    ] \n]
    list [catch {::ucpadmod::run::pool $scratch/duplicate/jobs.txt} message] \
        $message [glob -nocomplain -tails -directory $scratch/duplicate *]
} -result {1 {build/test-tmp/run/duplicate/jobs.txt:4: duplicate name a\
    (first at build/test-tmp/run/duplicate/jobs.txt:3)} jobs.txt}

test run-2.2 {a duplicate folder fails} -body {
    write_text $scratch/samefolder/jobs.txt \
        "a\t$scratch/samefolder/x\ttrue\nb\t$scratch/samefolder/./x\ttrue\n"
    catch {::ucpadmod::run::pool $scratch/samefolder/jobs.txt} message
    set message
} -match glob -result {*jobs.txt:2: duplicate folder *}

test run-2.3 {a line missing a field fails} -body {
    write_text $scratch/short/jobs.txt \
        "a\t$scratch/short/a\ttouch ran.txt\nb\t$scratch/short/b\n"
    list [catch {::ucpadmod::run::pool $scratch/short/jobs.txt} message] \
        $message [file exists $scratch/short/a]
} -result {1 {build/test-tmp/run/short/jobs.txt:2: expected\
    NAME<TAB>FOLDER<TAB>COMMAND, found 2 field(s)} 0}

test run-2.4 {a garbled line fails} -body {
    write_text $scratch/garbled/jobs.txt "this line has no tabs at all\n"
    catch {::ucpadmod::run::pool $scratch/garbled/jobs.txt} message
    set message
} -match glob -result {*jobs.txt:1: expected *found 1 field(s)}

test run-2.5 {a missing job file fails} -body {
    list [catch {::ucpadmod::run::pool $scratch/absent/jobs.txt} message] \
        [string match {cannot read job file: *} $message]
} -result {1 1}

test run-2.6 {write_jobs rejects a tab in a field} -body {
    set path $scratch/tab/jobs.txt
    list [catch {::ucpadmod::run::write_jobs $path [list \
        [list a $scratch/tab/a true] \
        [list b $scratch/tab/b "echo a\tb"]]} message] \
        $message [file exists $path]
} -result {1 {job 2: command holds a tab or line break} 0}

test run-2.7 {write_jobs output reads back} -body {
    set jobs [list \
        [list a $scratch/back/a {echo "x y" > out.txt}] \
        [list b $scratch/back/b {sleep 0}]]
    ::ucpadmod::run::write_jobs $scratch/back/jobs.txt $jobs
    expr {[::ucpadmod::run::read_jobs $scratch/back/jobs.txt] eq $jobs}
} -result 1

test run-2.8 {a worker count below one fails} -body {
    set path [make_jobs zero {a {true}}]
    catch {::ucpadmod::run::pool $path -workers 0} message
    set message
} -result {bad -workers "0": expected an integer >= 1}

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

test run-7.1 {jobs go longest expected first, whichever order they are given in} -body {
    set jobs {{a fa ca} {b fb cb} {c fc cc}}
    set expected {a 100 b 300 c 200}
    list [lmap job [::ucpadmod::run::longest_first $jobs $expected] {lindex $job 0}] \
        [lmap job [::ucpadmod::run::longest_first [lreverse $jobs] $expected] {lindex $job 0}]
} -result {{b c a} {b c a}}

test run-7.2 {jobs of equal expected time keep their order} -body {
    set expected {a 100 b 300 c 100}
    list [lmap job [::ucpadmod::run::longest_first {{a fa ca} {b fb cb} {c fc cc}} $expected] {lindex $job 0}] \
        [lmap job [::ucpadmod::run::longest_first {{c fc cc} {b fb cb} {a fa ca}} $expected] {lindex $job 0}]
} -result {{b a c} {b c a}}

test run-7.3 {a job without an expected time, or with a garbled or zero one, fails} -body {
    list [catch {::ucpadmod::run::longest_first {{a fa ca} {b fb cb}} {a 100}} a] $a \
        [catch {::ucpadmod::run::longest_first {{a fa ca}} {a 1o0}} b] $b \
        [catch {::ucpadmod::run::longest_first {{a fa ca}} {a 0}} c] $c
} -result {1 {job b has no expected time} 1 {job a has no positive expected time: '1o0'} 1 {job a has no positive expected time: '0'}}

test run-7.4 {the pool refuses more workers than free cores, and takes as many} -body {
    set path [make_jobs free {a {true} b {true}}]
    set refused [catch {::ucpadmod::run::pool $path -workers 3 -free 2} message]
    capture_stdout {set result [::ucpadmod::run::pool $path -workers 2 -free 2]}
    list $refused $message [dict get $result ok]
} -result {1 {3 workers asked, but only 2 cores are free} {a b}}

test run-7.5 {a garbled or zero count of free cores fails} -body {
    set path [make_jobs free_bad {a {true}}]
    list [catch {::ucpadmod::run::pool $path -workers 1 -free two} a] $a \
        [catch {::ucpadmod::run::pool $path -workers 1 -free 0} b] $b
} -result {1 {bad -free "two": expected an integer >= 1} 1 {bad -free "0": expected an integer >= 1}}

cleanupTests
