# Missing tool case

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] .. tools.tcl]

test missing-1.1 {ngspice is on PATH} -body {
    need_program ngspice
} -result {}

test missing-1.2 {netgen is on PATH} -body {
    need_program netgen
} -result {}

test missing-1.3 {the sky130A kit is readable} -body {
    need_kit
} -result {}

cleanupTests
