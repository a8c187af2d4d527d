# Skipped test case

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv
testConstraint nokit 0

test skipped-1.1 {a test on a kit that is not there} -constraints nokit -body {
    return 1
} -result 1

cleanupTests
