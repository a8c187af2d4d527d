# Command flow tests

lappend auto_path [file join [file dirname [info script]] .. lib]
package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require ucpadmod::flow
package require ucpadmod::model
package require ucpadmod::liberty
package require ucpadmod::libread

test flow-4.1 {Options sets a flag to 1} -body {
    ::ucpadmod::flow::Options {-check -workers 2} {-check 0 -commit 0 -workers 0}
} -result {-check 1 -commit 0 -workers 2}

test flow-4.2 {Options keeps the defaults of options not given} -body {
    ::ucpadmod::flow::Options {} {-check 0 -commit 0 -workers 0}
} -result {-check 0 -commit 0 -workers 0}

test flow-4.3 {Options fails on an unknown option} -body {
    ::ucpadmod::flow::Options {-fast} {-check 0 -commit 0 -workers 0}
} -returnCodes error -result {unknown option -fast, expected one of -check, -commit, -workers}

test flow-4.4 {Options fails on an option without its value} -body {
    ::ucpadmod::flow::Options {-check -workers} {-check 0 -commit 0 -workers 0}
} -returnCodes error -result {option -workers needs a value}

test flow-4.5 {Options collects -corner given twice} -body {
    ::ucpadmod::flow::Options {-corner tt_tt_025C_1v80_3v30 -out lib -corner ss_ss_100C_1v60_3v00} \
        {-training t.tcl -corner {} -out build/lib}
} -result {-training t.tcl -corner {tt_tt_025C_1v80_3v30 ss_ss_100C_1v60_3v00} -out lib}

cleanupTests
