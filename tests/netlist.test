# Netlist preparation tests

lappend auto_path [file join [file dirname [info script]] .. lib]
package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require ucpadmod::netlist

# Make a scratch folder
set scratch build/test-tmp/netlist
file delete -force $scratch
file mkdir $scratch

set cases tests/cases
set ports {A Y VDD VSS}

# Make a pad that expects a given count of ESD instances
proc pad {count} {
    dict create cell demo_cell cthresh 0.1 esd_map [dict create \
        from sky130_fd_pr__esd_nfet_g5v0d10v5 to sky130_fd_pr__nfet_g5v0d10v5 count $count]
}

# Read a file
proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Copy the good netlist with its text changed by a string map
proc variant {name map} {
    set path [file join $::scratch $name.spice]
    set f [open $path w]
    puts -nonewline $f [string map $map [slurp $::cases/netlist_good.spice]]
    close $f
    return $path
}

# Prepare a netlist and return the error message
proc refusal {in {count 2} {ports {}}} {
    if {$ports eq ""} {
        set ports $::ports
    }
    set code [catch {::ucpadmod::netlist::prepare [pad $count] $in \
        [file join $::scratch out.spice] $ports} message]
    list $code $message
}

test netlist-1.1 {prepare wraps the elements in the kit's ports} -body {
    puts "netlist: preparing netlist_good.spice"
    ::ucpadmod::netlist::prepare [pad 2] $cases/netlist_good.spice $scratch/good.spice $ports
    set lines [lmap line [split [string trim [slurp $scratch/good.spice]] \n] {
        expr {[string match {\**} $line] ? [continue] : $line}
    }]
    list [lindex $lines 0] [lindex $lines end] [llength $lines]
} -result {{.subckt demo_cell A Y VDD VSS} {.ends demo_cell} 11}

test netlist-1.2 {prepare maps every ESD instance and keeps the rest} -body {
    set result [::ucpadmod::netlist::prepare [pad 2] $cases/netlist_good.spice $scratch/good.spice $ports]
    set text [slurp $scratch/good.spice]
    list [dict get $result mapped] [regexp -all {sky130_fd_pr__nfet_g5v0d10v5 } $text] \
        [regexp -all {esd_nfet} $text] [dict get $result devices] \
        [expr {[string first "X1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15" $text] >= 0}]
} -result {2 2 0 {sky130_fd_pr__nfet_01v8 2 sky130_fd_pr__pfet_01v8_hvt 1 sky130_fd_pr__nfet_g5v0d10v5 2 sky130_fd_pr__res_generic_po 1} 1}

test netlist-1.3 {one ESD instance more than expected fails} -body {
    refusal $cases/netlist_good.spice 1
} -result {1 {mapped 2 sky130_fd_pr__esd_nfet_g5v0d10v5 instances, expected 1}}

test netlist-1.4 {one ESD instance fewer than expected fails} -body {
    refusal $cases/netlist_good.spice 3
} -result {1 {mapped 2 sky130_fd_pr__esd_nfet_g5v0d10v5 instances, expected 3}}

test netlist-2.1 {a node only capacitors touch is dropped with its capacitors} -body {
    # a_30_40# holds C2 0.4 fF to VSS and C3 0.2 fF to Y
    set result [::ucpadmod::netlist::prepare [pad 2] $cases/netlist_good.spice $scratch/good.spice $ports]
    set text [slurp $scratch/good.spice]
    list [dict get $result islands] [format %.6f [dict get $result dropped_ff]] \
        [format %.6f [dict get $result capacitance_ff]] [dict get $result elements] \
        [regexp -all {a_30_40#} $text] [regexp -all {(?n)^C[234] } $text]
} -result {a_30_40# 0.600000 4.500000 9 0 1}

test netlist-2.2 {a node only gates and capacitors touch fails as floating} -body {
    refusal $cases/netlist_floating.spice
} -result {1 {floating nodes with no DC path: a_50_60#}}

test netlist-2.3 {a kit port missing from the extracted cell fails} -body {
    refusal $cases/netlist_good.spice 2 {A Y VDD VSS EN}
} -match glob -result {1 {*netlist_good.spice: kit port EN missing from the extracted cell}}

test netlist-2.4 {a garbled element line fails} -body {
    refusal [variant garbled {"C4 VDD VSS 1e-15" "C4 VDD VSS 1e-15\nQ0 Y A VSS npn"}]
} -match glob -result {1 {*garbled.spice: element not understood: Q0 Y A VSS npn}}

test netlist-2.5 {an instance without a kit model fails} -body {
    refusal [variant nomodel {"C4 VDD VSS 1e-15" "C4 VDD VSS 1e-15\nX9 Y A VSS VSS nfet w=1"}]
} -match glob -result {1 {*nomodel.spice: instance without a kit model: X9 Y A VSS VSS nfet w=1}}

test netlist-2.6 {a transistor with three terminals fails} -body {
    refusal [variant three {"X4 a_n10_20# Y VSS VSS" "X4 a_n10_20# Y VSS"}]
} -match glob -result {1 {*three.spice: transistor without four terminals: *}}

test netlist-2.7 {another cell's subcircuit fails} -body {
    refusal [variant other {".subckt demo_cell" ".subckt other_cell"}]
} -match glob -result {1 {*other.spice: subcircuit other_cell is not demo_cell}}

test netlist-3.1 {capacitance sums f, p, n and bare values in fF} -body {
    set total [::ucpadmod::netlist::capacitance {
        "C0 A VSS 2.5f" "C1 Y VSS 0.001p" "C2 Y VSS 1e-15" "C3 A Y 0.000002n"
        "R0 A Y 1000" "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8"}]
    format %.9f $total
} -result 6.500000000

test netlist-3.2 {capacitance fails on a garbled value} -body {
    ::ucpadmod::netlist::capacitance {"C0 A VSS 2.5f" "C1 Y VSS 2.5ff"}
} -returnCodes error -result {capacitor value '2.5ff' not understood: C1 Y VSS 2.5ff}

test netlist-4.1 {hash ignores comment lines} -body {
    set commented [variant commented [list "* NGSPICE file" "* Another header\n* NGSPICE file" \
        "C0 A VSS" "* a note\n  * an indented note\nC0 A VSS"]]
    expr {[::ucpadmod::netlist::hash $cases/netlist_good.spice] eq [::ucpadmod::netlist::hash $commented]}
} -result 1

test netlist-4.2 {hash changes when one element changes} -body {
    set changed [variant changed {"C1 Y VSS 0.001p" "C1 Y VSS 0.002p"}]
    expr {[::ucpadmod::netlist::hash $cases/netlist_good.spice] eq [::ucpadmod::netlist::hash $changed]}
} -result 0

# Fingerprints of an extraction
puts "netlist: fingerprints"
set flat [file join $scratch flat.spice]
set f [open $flat w]
puts $f ".subckt demo A Y VDD VSS\nX0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 A VSS 2.00000f\nC1 Y VSS 1.00000f\nC2 A Y 0.50000f\n.ends"
close $f

proc fingerprint_of {name text} {
    set path [file join $::scratch $name.spice]
    set f [open $path w]
    puts $f $text
    close $f
    return [::ucpadmod::netlist::fingerprint $path]
}

test netlist-5.1 {a fingerprint ignores the order of the capacitors} -body {
    set other [fingerprint_of reordered ".subckt demo A Y VDD VSS\nX0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 A Y 0.50000f\nC1 A VSS 2.00000f\nC2 Y VSS 1.00000f\n.ends"]
    ::ucpadmod::netlist::same [::ucpadmod::netlist::fingerprint $flat] $other
} -result 1

test netlist-5.2 {a change in the seventh digit of one capacitor is the same extraction} -body {
    set other [fingerprint_of digit ".subckt demo A Y VDD VSS\nX0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 A VSS 2.000001f\nC1 Y VSS 1.00000f\nC2 A Y 0.50000f\n.ends"]
    ::ucpadmod::netlist::same [::ucpadmod::netlist::fingerprint $flat] $other
} -result 1

test netlist-5.3 {a capacitance change just past one part in a million is another extraction} -body {
    set other [fingerprint_of total ".subckt demo A Y VDD VSS\nX0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 A VSS 2.00001f\nC1 Y VSS 1.00000f\nC2 A Y 0.50000f\n.ends"]
    ::ucpadmod::netlist::same [::ucpadmod::netlist::fingerprint $flat] $other
} -result 0

test netlist-5.4 {a changed transistor is another extraction} -body {
    set other [fingerprint_of device ".subckt demo A Y VDD VSS\nX0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3\nC0 A VSS 2.00000f\nC1 Y VSS 1.00000f\nC2 A Y 0.50000f\n.ends"]
    ::ucpadmod::netlist::same [::ucpadmod::netlist::fingerprint $flat] $other
} -result 0

test netlist-5.5 {one capacitor more is another extraction} -body {
    set other [fingerprint_of count ".subckt demo A Y VDD VSS\nX0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 A VSS 2.00000f\nC1 Y VSS 1.00000f\nC2 A Y 0.50000f\nC3 A Y 0f\n.ends"]
    ::ucpadmod::netlist::same [::ucpadmod::netlist::fingerprint $flat] $other
} -result 0

test netlist-5.6 {a fingerprint without its capacitance fails} -body {
    ::ucpadmod::netlist::same [::ucpadmod::netlist::fingerprint $flat] {devices x capacitors 3}
} -returnCodes error -result {fingerprint lacks 'capacitance_ff'}

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

cleanupTests
