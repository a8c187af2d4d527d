# Tests of the pool of make test's direct runs

lappend auto_path [file join [file dirname [info script]] .. lib]
package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require ucpadmod::flow
set ::ucpadmod::flow::root $root
set cores [::ucpadmod::run::DefaultWorkers]

# Run the direct command with signoff's runs set to a count, and catch
# what it prints
proc direct {runs args} {
    set saved $::ucpadmod::flow::signoff_runs
    set ::ucpadmod::flow::signoff_runs $runs
    set f [file tempfile path]
    close $f
    try {
        set code [catch {
            set channel [open $path w]
            chan push stdout [list ::capture $channel]
            try {
                ::ucpadmod::flow::direct $args
            } finally {
                chan pop stdout
                close $channel
            }
        } message]
    } finally {
        set ::ucpadmod::flow::signoff_runs $saved
    }
    set f [open $path]
    set text [string trim [read $f]]
    close $f
    file delete $path
    return [list $code [expr {$code ? $message : $text}]]
}

# Copy what is written to stdout into a channel
proc capture {channel command args} {
    switch -- $command {
        initialize { return {initialize finalize write} }
        finalize { return }
        write {
            puts -nonewline $channel [lindex $args 1]
            return ""
        }
    }
}

test direct-1.1 {the pool goes beside signoff on the cores that its runs leave free} -body {
    direct [expr {$cores - 1}] -plan
} -result {0 {beside 1}}

test direct-1.2 {where signoff's runs leave no core free, the pool goes first on every core} -body {
    list [direct $cores -plan] [direct [expr {$cores + 3}] -plan]
} -result [list [list 0 "before $cores"] [list 0 "before $cores"]]

test direct-1.3 {more workers than free cores are refused, beside signoff and before it} -body {
    list [direct [expr {$cores - 1}] -beside 2] [direct $cores -before [expr {$cores + 1}]]
} -result [list {1 {2 workers asked, but 1 cores are free beside signoff}} \
    [list 1 "[expr {$cores + 1}] workers asked, but $cores cores are free before signoff"]]

test direct-1.4 {the pool beside signoff is refused where no core is free} -body {
    direct $cores -beside 1
} -result [list 1 "signoff's $cores runs leave no core free beside it"]

test direct-1.5 {a garbled worker count, or neither or both placings, fail} -body {
    list [direct 1 -before two] [direct 1] [direct 1 -beside 1 -before 1]
} -result [list [list 1 "two workers asked, but $cores cores are free before signoff"] \
    {1 {give -beside N or -before N}} {1 {give -beside N or -before N}}]

test direct-1.6 {a kind of job with no expected time fails} -body {
    list [::ucpadmod::flow::Expected pad_in_direct] [catch {::ucpadmod::flow::Expected ramp} message] $message
} -result {380 1 {no expected time for a job of kind ramp}}

cleanupTests
