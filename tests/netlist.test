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

test netlist-4.1 {hash is that of every byte, comments too} -body {
    set copy [variant copy {}]
    set commented [variant commented [list "* NGSPICE file" "* NGSPICE  file"]]
    list [expr {[::ucpadmod::netlist::hash $cases/netlist_good.spice] eq [::ucpadmod::netlist::hash $copy]}] \
        [expr {[::ucpadmod::netlist::hash $cases/netlist_good.spice] eq [::ucpadmod::netlist::hash $commented]}]
} -result {1 0}

test netlist-4.2 {hash changes when one element changes} -body {
    set changed [variant changed {"C1 Y VSS 0.001p" "C1 Y VSS 0.002p"}]
    expr {[::ucpadmod::netlist::hash $cases/netlist_good.spice] eq [::ucpadmod::netlist::hash $changed]}
} -result 0

test netlist-4.3 {hash of a missing netlist fails} -body {
    ::ucpadmod::netlist::hash $scratch/absent.spice
} -returnCodes error -match glob -result {netlist not found: *absent.spice}

# Canonical form of the capacitors
puts "netlist: canonical capacitors"

test netlist-5.1 {two capacitors between the same nodes merge to one, in either order} -body {
    list [::ucpadmod::netlist::canonical {"C0 A Y 0.5f" "C7 Y A 0.25f" "C3 A VSS 2f"}] \
        [::ucpadmod::netlist::canonical {"C3 A VSS 2f" "C7 Y A 0.25f" "C0 A Y 0.5f"}]
} -result {{{C0 A VSS 2.00f} {C1 A Y 0.750f}} {{C0 A VSS 2.00f} {C1 A Y 0.750f}}}

test netlist-5.2 {two extractions that differ in order and in a last digit give the same lines} -body {
    # Magic wrote 20.20729f and 0.44736f in one run, 20.2073f and 0.44735f in another
    set one [::ucpadmod::netlist::canonical {"C0 DRVLO_H_N a_7799_1681# 0.44736f" "C1 VSSA VSSIO 20.20729f"
        "C2 VDDIO PAD 0.15201p"}]
    set two [::ucpadmod::netlist::canonical {"C0 PAD VDDIO 0.15201p" "C1 VSSA VSSIO 20.2073f"
        "C2 a_7799_1681# DRVLO_H_N 0.44735f"}]
    list [expr {$one eq $two}] $one
} -result {1 {{C0 DRVLO_H_N a_7799_1681# 0.447f} {C1 PAD VDDIO 152f} {C2 VSSA VSSIO 20.2f}}}

test netlist-5.3 {values are rounded to three significant digits in fF, with no exponent} -body {
    lmap value {1.2345f 0.0012355p 999.6f 0.0994999f 1234567f} {
        lindex [::ucpadmod::netlist::canonical [list "C0 A B $value"]] 0 3
    }
} -result {1.23f 1.24f 1000f 0.0995f 1230000f}

test netlist-5.4 {the rounding fraction of three digits is 0.5 %} -body {
    ::ucpadmod::netlist::fraction 3
} -result 0.005

test netlist-5.5 {a value just past the rounding fraction above the extraction fails the check} -body {
    list [format %.6f [::ucpadmod::netlist::check_canonical {"C0 A Y 1.000f"} {"C0 A Y 1.0049f"} 0.005]] \
        [catch {::ucpadmod::netlist::check_canonical {"C0 A Y 1.000f"} {"C0 A Y 1.0051f"} 0.005} message] \
        $message
} -result {0.004900 1 {canonical capacitor 0 moves 1 fF to 1.0051f by 0.0051, more than 0.005: C0 A Y 1.0051f}}

test netlist-5.6 {a value just past the rounding fraction below the extraction fails the check} -body {
    list [format %.6f [::ucpadmod::netlist::check_canonical {"C0 A Y 1.000f"} {"C0 A Y 0.9951f"} 0.005]] \
        [catch {::ucpadmod::netlist::check_canonical {"C0 A Y 1.000f"} {"C0 A Y 0.9949f"} 0.005}]
} -result {0.004900 1}

test netlist-5.7 {the check of the canonical form passes the canonical lines and gives the largest change} -body {
    set raw {"C9 Y A 0.1234f" "C3 VSS A 2f" "C4 A VSS 0.5f"}
    format %.6f [::ucpadmod::netlist::check_canonical $raw [::ucpadmod::netlist::canonical $raw] 0.005]
} -result 0.003241

test netlist-5.8 {the check fails on a missing pair, a second line of a pair, the wrong order or number} -body {
    set raw {"C0 A Y 1f" "C1 A VSS 2f"}
    lmap lines {
        {{C0 A VSS 2.00f}}
        {{C0 A VSS 2.00f} {C1 A Y 1.00f} {C2 A Y 1.00f}}
        {{C0 A Y 1.00f} {C1 A VSS 2.00f}}
        {{C0 A VSS 2.00f} {C2 A Y 1.00f}}
        {{C0 VSS A 2.00f} {C1 A Y 1.00f}}
        {{C0 A VSS 2.00f} {C1 A Z 1.00f}}
    } {
        expr {[catch {::ucpadmod::netlist::check_canonical $raw $lines 0.005}] ? "fails" : "passes"}
    }
} -result {fails fails fails fails fails fails}

test netlist-5.9 {a garbled capacitor line fails} -body {
    lmap line {"C0 A Y 1.2ff" "C0 A Y" "C0 A Y 1f 2f" "C0 A Y -1f" "C0 A A 1f"} {
        catch {::ucpadmod::netlist::canonical [list $line]} message
        set message
    }
} -result {{capacitor value '1.2ff' not understood: C0 A Y 1.2ff} {capacitor line not understood: C0 A Y} {capacitor line not understood: C0 A Y 1f 2f} {capacitor is not positive: C0 A Y -1f} {capacitor between a node and itself: C0 A A 1f}}

test netlist-5.10 {Magic's inline comment after a capacitor is left out} -body {
    ::ucpadmod::netlist::canonical {{C3789 li_10974_4971# VSSIO 1.38885f $ **FLOATING}}
} -result {{C0 VSSIO li_10974_4971# 1.39f}}

test netlist-5.11 {prepare writes the same bytes from two extractions that differ in order and digits} -body {
    set reordered [variant reordered [list "C0 A VSS 2.5f\nC1 Y VSS 0.001p" \
        "C1 VSS Y 0.00100001p\nC0 A VSS 2.50001f"]]
    ::ucpadmod::netlist::prepare [pad 2] $cases/netlist_good.spice $scratch/one.spice $ports
    ::ucpadmod::netlist::prepare [pad 2] $reordered $scratch/two.spice $ports
    list [expr {[::ucpadmod::netlist::hash $scratch/one.spice] eq [::ucpadmod::netlist::hash $scratch/two.spice]}] \
        [lmap line [split [slurp $scratch/one.spice] \n] {expr {[string match C* $line] ? $line : [continue]}}]
} -result {1 {{C0 A VSS 2.50f} {C1 VDD VSS 1.00f} {C2 VSS Y 1.00f}}}

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

cleanupTests
