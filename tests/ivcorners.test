# I-V jobs at the corners where the sweeps failed with the input buffer enabled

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
source [file join $root tests tools.tcl]

# Make a scratch folder
set scratch build/test-tmp/ivcorners
file delete -force $scratch
file mkdir $scratch

test ivcorners-0.1 {ngspice, the kit and the extracted netlist are there} -body {
    need_program ngspice
    need_kit
    set netlist [::ucpadmod::flow::NetlistPath [::ucpadmod::flow::Pad]]
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist; run bin/ucpadmod netlist first"
    }
} -result {}

# Run both jobs of the three corners once, on every core, and report the
# transient operating points after each job's start
set corners {
    {process 0 vddio 3.30 vccd 1.80 temp 0}
    {process 0 vddio 3.30 vccd 1.80 temp 5}
    {process 0.5 vddio 3.63 vccd 1.95 temp 2}
}
set pad [::ucpadmod::flow::Pad]
set netlist [file normalize [::ucpadmod::flow::NetlistPath $pad]]
set folder [file join $scratch runs]
set jobs {}
if {[file readable $netlist] && [auto_execok ngspice] ne ""} {
    set jobs [::ucpadmod::characterise::jobs $pad push_pull $corners $folder $netlist iv {} {} \
        [::ucpadmod::band::iv_grid 3v3]]
    puts "ivcorners: [llength $jobs] I-V jobs at [llength $corners] corners in $folder"
    ::ucpadmod::run::pool [file join $folder jobs.txt]
}

# Collect one corner's two jobs, leaving out every other job
proc corner_jobs {corner} {
    set id [::ucpadmod::characterise::corner_id $corner]
    set others {}
    foreach job [::ucpadmod::characterise::manifest $::folder] {
        if {[::ucpadmod::characterise::corner_id [lindex [dict get $job corners] 0]] ne $id} {
            lappend others [dict get $job name]
        }
    }
    set results [::ucpadmod::characterise::collect $::folder $others]
    return [dict size [dict get $results $id entries]]
}

# Count the transient operating points after the start of each job of a corner
proc late_optran {corner} {
    set id [::ucpadmod::characterise::corner_id $corner]
    set counts {}
    foreach job [::ucpadmod::characterise::manifest $::folder] {
        if {[::ucpadmod::characterise::corner_id [lindex [dict get $job corners] 0]] ne $id} {
            continue
        }
        set text [::ucpadmod::measure::ReadLog [file join $::folder [dict get $job name] ngspice.log]]
        set start [string first "ucpadmod started" $text]
        if {$start < 0} {
            error "job [dict get $job name] shows no start"
        }
        lappend counts [dict get $job rail] [regexp -all {Transient op started} [string range $text $start end]]
    }
    return $counts
}

test ivcorners-1.1 {at p = 0, 3.30 V, 1.80 V, 0 C both jobs collect with no transient operating point after the start} -body {
    list [late_optran [lindex $corners 0]] [corner_jobs [lindex $corners 0]]
} -result {{vssio 0 vddio 0} 406}

test ivcorners-1.2 {at p = 0, 3.30 V, 1.80 V, 5 C both jobs collect with no transient operating point after the start} -body {
    list [late_optran [lindex $corners 1]] [corner_jobs [lindex $corners 1]]
} -result {{vssio 0 vddio 0} 406}

test ivcorners-1.3 {at p = +0.5, 3.63 V, 1.95 V, 2 C both jobs collect with no transient operating point after the start} -body {
    list [late_optran [lindex $corners 2]] [corner_jobs [lindex $corners 2]]
} -result {{vssio 0 vddio 0} 406}

cleanupTests
