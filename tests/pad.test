# Pad description tests

lappend auto_path [file join [file dirname [info script]] .. lib]
package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require ucpadmod::pad

# Make a scratch folder
set scratch build/test-tmp/pad
file delete -force $scratch
file mkdir $scratch

set real pads/sky130_fd_io__top_gpiov2.tcl

# Check the kit, whose netlist gives the port order
source [file join $root tests tools.tcl]

test pad-0.1 {the sky130A kit is readable} -body {
    need_kit
} -result {}

# Hold a small complete description; each case changes one thing
set base {
cell    demo_cell
kit     sky130A
library sky130_fd_io
cthresh 0.1
port OUT input  VCCD  "data"
port PAD inout  VDDIO "pad"
tie VDDIO vddio "supply"
tie VCCD  vccd  "supply"
tie VSSD  0     "ground"
tie AMUX  open  "unused"
esd_map from_model to_model 2
mode push_pull {dm 110 slow 0 class push-pull model_type I/O when "!OE_N" confirmed "yes"}
grid out_pad {transition {0.01 0.76 1.5} external {0.01 0.38}}
}

# Write a description into the scratch folder
proc describe {name text} {
    set path [file join $::scratch $name.tcl]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Load a description and return the error message
proc refusal {name text} {
    set code [catch {::ucpadmod::pad::load [describe $name $text]} message]
    list $code $message
}

test pad-1.1 {the real description loads} -body {
    puts "pad: loading $real"
    set pad [::ucpadmod::pad::load $real]
    list [dict get $pad cell] [dict get $pad kit] [dict get $pad library] \
        [dict get $pad cthresh] [dict size [dict get $pad ties]] \
        [dict get $pad ports DM bus] [dict get $pad modes push_pull dm] \
        [dict get $pad esd_map] [dict get $pad grids out_pad transition]
} -result {sky130_fd_io__top_gpiov2 sky130A sky130_fd_io 0.1 30 {2 0} 110 {from sky130_fd_pr__esd_nfet_g5v0d10v5 to sky130_fd_pr__nfet_g5v0d10v5 count 2} {0.01 0.76 1.5}}

test pad-1.2 {the small base description loads} -body {
    set pad [::ucpadmod::pad::load [describe base $base]]
    list [dict get $pad cell] [dict keys [dict get $pad ports]] [dict keys [dict get $pad ties]]
} -result {demo_cell {OUT PAD} {VDDIO VCCD VSSD AMUX}}

test pad-2.1 {a missing file fails} -body {
    ::ucpadmod::pad::load [file join $scratch absent.tcl]
} -returnCodes error -match glob -result {pad description not found: *absent.tcl}

test pad-2.2 {a description missing cell fails} -body {
    refusal nocell [regsub {cell    demo_cell\n} $base {}]
} -match glob -result {1 {*missing 'cell'}}

test pad-2.3 {a port given twice fails} -body {
    refusal twice "$base\nport OUT input VCCD \"again\"\n"
} -match glob -result {1 {*port OUT already described}}

test pad-2.4 {a tie outside 0, vddio, vccd, open fails} -body {
    refusal tie "$base\ntie HLD_H_N vdda \"wrong supply\"\n"
} -match glob -result {1 {*tie HLD_H_N: value 'vdda' is none of 0, vddio, vccd, open}}

test pad-2.5 {a tie of 1 instead of vccd fails} -body {
    refusal tieone "$base\ntie HLD_H_N 1 \"wrong level\"\n"
} -match glob -result {1 {*value '1' is none of*}}

test pad-2.6 {a grid axis that falls back fails} -body {
    refusal falling "$base\ngrid pad_in {transition {0.01 5.0 2.5} load {0.01 0.1}}\n"
} -match glob -result {1 {*grid pad_in: axis transition is not strictly ascending}}

test pad-2.7 {a grid axis that repeats a point fails} -body {
    refusal repeated "$base\ngrid pad_in {transition {0.01 2.5} load {0.1 0.1}}\n"
} -match glob -result {1 {*grid pad_in: axis load is not strictly ascending}}

test pad-2.8 {a grid axis with a single point fails} -body {
    refusal single "$base\ngrid pad_in {transition {0.01} load {0.01 0.1}}\n"
} -match glob -result {1 {*grid pad_in: axis transition needs two points or more}}

test pad-2.9 {a port already given as a tie fails} -body {
    refusal porttied "$base\nport VSSD input VCCD \"tied above\"\n"
} -match glob -result {1 {*VSSD*}}

test pad-3.1 {levels map ties to the corner's own supplies} -body {
    set pad [::ucpadmod::pad::load [describe base $base]]
    ::ucpadmod::pad::levels $pad {process 0 vddio 3.3 vccd 1.8 temp 25}
} -result {VDDIO 3.3 VCCD 1.8 VSSD 0.0 AMUX open}

test pad-3.2 {levels of the real description keep the domains apart} -body {
    set pad [::ucpadmod::pad::load $real]
    set levels [::ucpadmod::pad::levels $pad {process -1 vddio 2.97 vccd 1.95 temp -40}]
    list [dict get $levels ENABLE_H] [dict get $levels ENABLE_VDDIO] [dict get $levels VCCHIB] \
        [dict get $levels VDDIO_Q] [dict get $levels VSSIO] [dict get $levels IN_H]
} -result {2.97 1.95 1.95 2.97 0.0 open}

test pad-4.1 {kit ports follow the kit's subcircuit order} -body {
    puts "pad: reading the port order from the kit"
    set ports [::ucpadmod::pad::kit_ports [::ucpadmod::pad::load $real]]
    list [lindex $ports 0] [lindex $ports end] [llength $ports] \
        [expr {{DM[2]} in $ports}] [expr {"VTRIP_SEL" in $ports}] \
        [lrange $ports [lsearch -exact $ports {DM[2]}] [lsearch -exact $ports {DM[0]}]]
} -result {AMUXBUS_A VTRIP_SEL 39 1 1 {{DM[2]} {DM[1]} {DM[0]}}}

test pad-4.2 {every kit port is a signal port or a tie} -body {
    set pad [::ucpadmod::pad::load $real]
    set loose {}
    foreach port [::ucpadmod::pad::kit_ports $pad] {
        regsub {\[[0-9]+\]$} $port {} name
        if {![dict exists $pad ports $name] && ![dict exists $pad ties $port]} {
            lappend loose $port
        }
    }
    set loose
} -result {}

test pad-4.3 {kit ports fail for a kit that does not exist} -body {
    set pad [::ucpadmod::pad::load [describe nokit [string map {{kit     sky130A} {kit     nokit}} $base]]]
    ::ucpadmod::pad::kit_ports $pad
} -returnCodes error -match glob -result {kit netlist not found: *nokit*}

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

cleanupTests
