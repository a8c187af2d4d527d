# Test driver tests

lappend auto_path [file join [file dirname [info script]] .. lib]
package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Make a scratch folder with an empty PATH folder and a kit root without a kit
set scratch build/test-tmp/all
file delete -force $scratch
set empty [file normalize [file join $scratch empty]]
set nokit [file normalize [file join $scratch nokit]]
file mkdir $empty $nokit

# Run the test driver on a case file under a PATH and a PDK_ROOT: exit
# status and output
proc driver {path pdk_root file} {
    set status 0
    if {[catch {exec env PATH=$path PDK_ROOT=$pdk_root [info nameofexecutable] \
            tests/all.tcl $file 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the driver did not finish: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

test all-1.1 {missing tools fail the run, each named} -body {
    puts "all: running the driver with an empty PATH and PDK_ROOT $nokit"
    lassign [driver $empty $nokit tests/cases/missing_tools.test] status output
    list $status [regexp {ngspice not found on PATH} $output] \
        [regexp {netgen not found on PATH} $output] \
        [regexp {PDK_ROOT not set or sky130A kit not readable} $output] \
        [regexp -line {^all\.tcl: failed: missing_tools\.test \(3 failed\)$} $output] \
        [regexp -line {^0 passed, 3 failed$} $output]
} -result {1 1 1 1 1 1}

test all-1.2 {a skipped test fails the run, named with its file} -body {
    lassign [driver $::env(PATH) $nokit tests/cases/skipped.test] status output
    list $status \
        [regexp -line {^all\.tcl: failed: skipped\.test: test skipped-1\.1 skipped \(nokit\)$} $output] \
        [regexp -line {^0 passed, 1 failed \(1 of them skipped\)$} $output]
} -result {1 1 1}

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

cleanupTests
