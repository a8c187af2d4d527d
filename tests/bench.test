# Bench stage tests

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

# Make a scratch folder
set scratch build/test-tmp/flow
file delete -force $scratch
file mkdir $scratch

# Compare two numbers within a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test flow-2.1 {PadinPoints gives the grid and the middle of every interval} -body {
    ::ucpadmod::flow::PadinPoints {transition {0.01 2.5 5 10} load {0.01 0.1 0.4 1.4}}
} -result {{0.01 2.5 5 10} {0.01 0.1 0.4 1.4} {1.255 3.75 7.5} {0.055 0.25 0.9}}

test flow-3.1 {Ties maps the pad's ties to logic levels and leaves out open ports} -body {
    set pad [::ucpadmod::pad::load pads/sky130_fd_io__top_gpiov2.tcl]
    lsort -stride 2 [::ucpadmod::flow::Ties $pad]
} -result [lsort -stride 2 {
    VTRIP_SEL 0 IB_MODE_SEL 0 ENABLE_H 1 HLD_H_N 1 ENABLE_VDDA_H 1 ENABLE_INP_H 0
    ENABLE_VSWITCH_H 0 HLD_OVR 0 ANALOG_EN 0 ANALOG_SEL 0 ANALOG_POL 0 ENABLE_VDDIO 1
    VDDIO 1 VDDIO_Q 1 VDDA 1 VSWITCH 1 VCCD 1 VCCHIB 1 VSSIO 0 VSSIO_Q 0 VSSD 0 VSSA 0}]

test flow-3.2 {Ties maps each tie value of a small pad} -body {
    ::ucpadmod::flow::Ties {ties {A {value 0} B {value vddio} C {value vccd} D {value open}}}
} -result {A 0 B 1 C 1}

# Direct bench: the table against direct values. The table's corners all
# differ; its load index is offset by 2 pF, as C_PAD offsets OUT to PAD.
set direct_arc [dict create tables [dict create cell_rise [dict create \
    index_1 {0.1 1.0 2.0} index_2 {2.01 2.4 4.0} \
    values {{1.0 1.2 2.0} {1.3 1.6 2.6} {1.7 2.1 3.4}}]]]

test flow-9.1 {Compare_direct looks up the table at the load plus the offset} -body {
    # 0.4 pF plus 2 pF lies at the grid point 2.4 of the second row
    ::ucpadmod::flow::Compare_direct $direct_arc {{1.0 0.4} {cell_rise 1.6}} 2.0
} -result {1 0.0 {cell_rise at 1.0 ns, 0.4 pF: table 1.60000 ns, ngspice 1.60000 ns}}

test flow-9.2 {Compare_direct interpolates off the grid in both axes in the last interval} -body {
    # 1.5 ns and 3.2 pF (1.2 + 2): halfway in the last row interval and
    # halfway in the last column interval: mean of 1.6 2.6 2.1 3.4 = 2.425
    lassign [::ucpadmod::flow::Compare_direct $direct_arc {{1.5 1.2} {cell_rise 2.425}} 2.0] \
        count ratio where
    list $count [expr {$ratio < 1e-9}]
} -result {1 1}

test flow-9.3 {Compare_direct divides by 5 % of the direct value} -body {
    # table 1.6 against ngspice 1.5: 0.1 / 0.075
    near [lindex [::ucpadmod::flow::Compare_direct $direct_arc {{1.0 0.4} {cell_rise 1.5}} 2.0] 1] \
        [expr {0.1 / 0.075}] 1e-9
} -result 1

test flow-9.4 {Compare_direct takes 2 ps where 5 % is less} -body {
    # a 0.01 ns table entry: 5 % is 0.5 ps, so 2 ps bounds the 1 ps error
    set arc [dict create tables [dict create cell_rise [dict create \
        index_1 {0.1 1.0} index_2 {1.0 2.0} values {{0.010 0.020} {0.030 0.040}}]]]
    near [lindex [::ucpadmod::flow::Compare_direct $arc {{0.1 1.0} {cell_rise 0.011}} 0.0] 1] 0.5 1e-9
} -result 1

test flow-9.5 {Compare_direct keeps the worst point, the larger first} -body {
    lindex [::ucpadmod::flow::Compare_direct $direct_arc \
        {{0.1 0.01} {cell_rise 0.8} {1.0 0.4} {cell_rise 1.58}} 2.0] 2
} -result {cell_rise at 0.1 ns, 0.01 pF: table 1.00000 ns, ngspice 0.80000 ns}

test flow-9.6 {Compare_direct keeps the worst point, the larger last} -body {
    lindex [::ucpadmod::flow::Compare_direct $direct_arc \
        {{1.0 0.4} {cell_rise 1.58} {0.1 0.01} {cell_rise 0.8}} 2.0] 2
} -result {cell_rise at 0.1 ns, 0.01 pF: table 1.00000 ns, ngspice 0.80000 ns}

# The same table as a second one, for the worst across tables
set two_tables [dict create tables [dict create \
    cell_rise [dict get $direct_arc tables cell_rise] \
    cell_fall [dict get $direct_arc tables cell_rise]]]

test flow-9.6a {Compare_tables keeps the worst of each table and Compare_direct the worst of all, in both orders} -body {
    set one {{1.0 0.4} {cell_rise 1.58 cell_fall 0.8} {0.1 0.01} {cell_rise 0.8 cell_fall 1.58}}
    set two {{0.1 0.01} {cell_fall 1.58 cell_rise 0.8} {1.0 0.4} {cell_fall 0.8 cell_rise 1.58}}
    lmap direct [list $one $two] {
        set tables [::ucpadmod::flow::Compare_tables $two_tables $direct 2.0]
        list [lindex [dict get $tables cell_rise] 2] [lindex [dict get $tables cell_fall] 2] \
            [lindex [::ucpadmod::flow::Compare_direct $two_tables $direct 2.0] 2]
    }
} -result {{{cell_rise at 0.1 ns, 0.01 pF: table 1.00000 ns, ngspice 0.80000 ns} {cell_fall at 1.0 ns, 0.4 pF: table 1.60000 ns, ngspice 0.80000 ns} {cell_fall at 1.0 ns, 0.4 pF: table 1.60000 ns, ngspice 0.80000 ns}} {{cell_rise at 0.1 ns, 0.01 pF: table 1.00000 ns, ngspice 0.80000 ns} {cell_fall at 1.0 ns, 0.4 pF: table 1.60000 ns, ngspice 0.80000 ns} {cell_fall at 1.0 ns, 0.4 pF: table 1.60000 ns, ngspice 0.80000 ns}}}

test flow-9.6b {DirectReport writes a row a table, the worst of all, the commit and a reuse} -body {
    set report [file join $scratch report.md]
    ::ucpadmod::flow::DirectReport $report outpad out_pad tt_tt_025C_1v80_3v30 \
        tests/cases/netlist_good.spice 2 \
        [::ucpadmod::flow::Compare_tables $two_tables {{1.0 0.4} {cell_rise 1.58 cell_fall 0.8}} 2.0] \
        2 8.0 {cell_fall at 1.0 ns} abc123 build/outpad/x
    set f [open $report]
    set text [read $f]
    close $f
    list [regexp {at commit abc123,} $text] [regexp {reused from `build/outpad/x`} $text] \
        [regexp -all -line {^\| cell_(rise|fall) \| 1 \|} $text] \
        [regexp -line {^\| all \| 2 \| 8.0000 \| cell_fall at 1.0 ns \|$} $text]
} -result {1 1 2 1} -output "outpad: wrote build/test-tmp/flow/report.md\n"

# A PAD to IN table of the pad's grid whose entries all differ
set padin_arc [dict create tables [dict create cell_rise [dict create \
    index_1 {0.01 2.5 5.0 10.0} index_2 {0.01 0.1 0.4} \
    values {{1.30 1.36 1.52} {1.50 1.57 1.74} {1.70 1.78 1.97} {2.10 2.20 2.41}}]]]

test flow-9.11 {a PAD to IN entry 5.2 % off the direct value is past the bound} -body {
    # table 1.30 against ngspice 1.2355: 0.0645 / 0.061775 = 1.0441
    lassign [::ucpadmod::flow::Compare_direct $padin_arc {{0.01 0.01} {cell_rise 1.2355}} 0.0] count ratio
    list $count [format %.4f $ratio]
} -result {1 1.0441}

test flow-9.12 {a PAD to IN entry 4.8 % off the direct value is inside the bound} -body {
    # table 1.30 against ngspice 1.2405: 0.0595 / 0.062025 = 0.9593
    format %.4f [lindex [::ucpadmod::flow::Compare_direct $padin_arc {{0.01 0.01} {cell_rise 1.2405}} 0.0] 1]
} -result 0.9593

test flow-9.13 {a PAD to IN lookup between grid points in both axes, in the last interval} -body {
    # 7.5 ns and 0.25 pF: halfway between 5.0 and 10.0 and between 0.1 and
    # 0.4, the mean of 1.78 1.97 2.20 2.41 = 2.09
    lassign [::ucpadmod::flow::Compare_direct $padin_arc {{7.5 0.25} {cell_rise 2.09}} 0.0] count ratio
    list $count [expr {$ratio < 1e-9}]
} -result {1 1}

test flow-9.14 {the worst of two unequal PAD to IN errors is kept in both orders} -body {
    # 1.30 against 1.2 (ratio 1.667) and 2.41 against 2.30 (ratio 0.957)
    set one {{0.01 0.01} {cell_rise 1.2} {10.0 0.4} {cell_rise 2.30}}
    set two {{10.0 0.4} {cell_rise 2.30} {0.01 0.01} {cell_rise 1.2}}
    lmap direct [list $one $two] {lindex [::ucpadmod::flow::Compare_direct $padin_arc $direct 0.0] 2}
} -result {{cell_rise at 0.01 ns, 0.01 pF: table 1.30000 ns, ngspice 1.20000 ns} {cell_rise at 0.01 ns, 0.01 pF: table 1.30000 ns, ngspice 1.20000 ns}}

test flow-9.7 {Compare_direct fails on a garbled direct value} -body {
    ::ucpadmod::flow::Compare_direct $direct_arc {{1.0 0.4} {cell_rise 1.6x}} 2.0
} -returnCodes error -match glob -result {*no positive number: '1.6x'}

test flow-9.8 {Compare_direct fails with nothing to compare} -body {
    ::ucpadmod::flow::Compare_direct $direct_arc {} 2.0
} -returnCodes error -result {no direct value to compare}

test flow-9.9 {Compare_direct fails on a table the arc lacks} -body {
    ::ucpadmod::flow::Compare_direct $direct_arc {{1.0 0.4} {fall_transition 1.6}} 2.0
} -returnCodes error -match glob -result {*fall_transition*}

test flow-9.16 {Compare_direct reads a grid column whose sum falls below it by rounding} -body {
    # 0.01 + 2.025111 is 2.0351109999999997, below the written 2.035111
    set arc [dict create tables [dict create cell_rise [dict create \
        index_1 {0.01 1.5} index_2 {2.035111 16.48511} values {{3.0 5.0} {3.5 6.0}}]]]
    lindex [::ucpadmod::flow::Compare_direct $arc {{0.01 0.01} {cell_rise 3.0}} 2.025111] 1
} -result 0.0

test flow-9.18 {Compare_direct reads the last column written to seven digits} -body {
    # 14.46 + 2.025111 is 16.485111, written as 16.48511
    lindex [::ucpadmod::flow::Compare_direct $arc {{1.5 14.46} {cell_rise 6.0}} 2.025111] 1
} -result 0.0

test flow-9.17 {Compare_direct still refuses a load below the grid by more than rounding} -body {
    ::ucpadmod::flow::Compare_direct $arc {{0.01 0.005} {cell_rise 3.0}} 2.025111
} -returnCodes error -match glob -result {*outside the table grid*}

# signoff's corner values against the kit corner's
set ss_corner [::ucpadmod::band::kit_corner ss_ss_100C_1v60_3v00]
set ss_told {SIGNOFF_PROCESS ss SIGNOFF_VDD 1.6 SIGNOFF_VDDIO 3.0 SIGNOFF_TEMP 100 SIGNOFF_CORNER ss_ss_100C_1v60_3v00}

test flow-9.19 {SameCorner passes signoff's values of the same corner} -body {
    ::ucpadmod::flow::SameCorner $ss_corner $ss_told
} -result {}

test flow-9.20 {SameCorner fails on a supply just off} -body {
    ::ucpadmod::flow::SameCorner $ss_corner [dict replace $ss_told SIGNOFF_VDD 1.601]
} -returnCodes error -result {signoff's SIGNOFF_VDD is '1.601', the kit corner ss_ss_100C_1v60_3v00 has 1.6}

test flow-9.21 {SameCorner fails on another process} -body {
    ::ucpadmod::flow::SameCorner $ss_corner [dict replace $ss_told SIGNOFF_PROCESS tt]
} -returnCodes error -match glob -result {signoff's SIGNOFF_PROCESS is 'tt'*}

test flow-9.22 {SameCorner fails on a missing value} -body {
    ::ucpadmod::flow::SameCorner $ss_corner [dict remove $ss_told SIGNOFF_VDDIO]
} -returnCodes error -result {signoff gives no SIGNOFF_VDDIO}

test flow-9.23 {SameCorner fails on a garbled value} -body {
    ::ucpadmod::flow::SameCorner $ss_corner [dict replace $ss_told SIGNOFF_TEMP 100C]
} -returnCodes error -match glob -result {signoff's SIGNOFF_TEMP is '100C'*}

# Wait for the process that makes the direct runs
proc owner_file {name owner} {
    set path [file join $::scratch await $name.running]
    file mkdir [file dirname $path]
    file delete $path
    if {$owner ne ""} {
        set f [open $path w]
        puts $f $owner
        close $f
    }
    return $path
}

test flow-9.24 {AwaitRuns returns 0 without an owner file} -body {
    ::ucpadmod::flow::AwaitRuns [owner_file none {}] 10
} -result 0

test flow-9.25 {AwaitRuns returns 0 where the owner has ended} -body {
    # A process that has ended: the shell's own, once exec returns
    set ended [exec sh -c {echo $$}]
    ::ucpadmod::flow::AwaitRuns [owner_file ended $ended] 10
} -result 0

test flow-9.26 {AwaitRuns returns 0 on a garbled owner} -body {
    ::ucpadmod::flow::AwaitRuns [owner_file garbled 12x] 10
} -result 0

test flow-9.27 {AwaitRuns waits until a live owner ends} -body {
    set done [file join $scratch await done]
    file delete $done
    set owner [exec sh -c "sleep 0.5; touch $done" &]
    list [::ucpadmod::flow::AwaitRuns [owner_file live $owner] 50] [file exists $done]
} -result {1 1}

test flow-9.28 {Alive holds for this process and not for an ended one} -body {
    list [::ucpadmod::flow::Alive [pid]] [::ucpadmod::flow::Alive [exec sh -c {echo $$}]]
} -result {1 0}

test flow-9.10 {DirectArc keeps the OUT to PAD loads of the written range} -body {
    set pad [dict create grids [dict create \
        out_pad {transition {0.01 0.76 1.5} external {0.01 0.38 2.345 14.46 50}} \
        pad_in {transition {0.01 2.5} load {0.01 0.1}}]]
    set what [::ucpadmod::flow::DirectArc $pad out_pad]
    list [dict get $what grid] [dict get $what rails] [dict get $what template]
} -result {{transition {0.01 0.76 1.5} load {0.01 0.38 2.345 14.46}} {vccd vddio} vt.sp}

test flow-9.11 {DirectArc gives PAD to IN its own grid and rails} -body {
    set what [::ucpadmod::flow::DirectArc $pad pad_in]
    list [dict get $what grid] [dict get $what rails] [dict get $what pin]
} -result {{transition {0.01 2.5} load {0.01 0.1}} {vddio vccd} IN}

test flow-9.12 {DirectArc fails on an unknown arc kind} -body {
    ::ucpadmod::flow::DirectArc $pad in_out
} -returnCodes error -result {no direct bench for the arc kind in_out}

set cap_lib {library (l) {
  cell (c) {
    pin (OUT) { direction : input; capacitance : 0.004; }
    pin (PAD) { direction : inout; capacitance : 2.025111; }
    pin (IN) { direction : output; }
  }
}}

test flow-9.13 {PinCapacitance reads the written capacitance of a pin} -body {
    ::ucpadmod::flow::PinCapacitance [::ucpadmod::libread::parse $cap_lib] PAD
} -result 2.025111

test flow-9.14 {PinCapacitance fails on a pin without a capacitance} -body {
    ::ucpadmod::flow::PinCapacitance [::ucpadmod::libread::parse $cap_lib] IN
} -returnCodes error -result {pin IN has no positive capacitance: ''}

test flow-9.15 {PinCapacitance fails on a missing pin} -body {
    ::ucpadmod::flow::PinCapacitance [::ucpadmod::libread::parse $cap_lib] OE_N
} -returnCodes error -result {the Liberty file has no pin OE_N}

# Follow the include line of signoff's netlist file
test flow-8.1 {IncludedNetlist follows one include line} -body {
    set path [file join $scratch cells.spice]
    set f [open $path w]
    puts $f "* The cells of bench padin\n.include \"build/netlist/pad.spice\""
    close $f
    ::ucpadmod::flow::IncludedNetlist $path
} -result build/netlist/pad.spice

test flow-8.2 {IncludedNetlist keeps a file without include lines} -body {
    set path [file join $scratch plain.spice]
    set f [open $path w]
    puts $f ".subckt demo A Y\n.ends"
    close $f
    ::ucpadmod::flow::IncludedNetlist $path
} -result [file join $scratch plain.spice]

test flow-8.3 {IncludedNetlist fails on two include lines} -body {
    set path [file join $scratch two.spice]
    set f [open $path w]
    puts $f ".include a.spice\n.include b.spice"
    close $f
    ::ucpadmod::flow::IncludedNetlist $path
} -returnCodes error -match glob -result {*includes several files}

test flow-8.4 {IncludedNetlist fails on a missing file} -body {
    ::ucpadmod::flow::IncludedNetlist [file join $scratch missing.spice]
} -returnCodes error -match glob -result {cannot read *missing.spice}

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

cleanupTests
