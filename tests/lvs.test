# LVS step tests

package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
lappend auto_path [file join [file dirname [info script]] .. lib]
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require ucpadmod::lvs

set cases tests/cases/lvs
set setup $cases/setup.tcl

# Make a scratch folder
set scratch build/test-tmp/lvs
file delete -force $scratch
file mkdir $scratch

# Check netgen, which compares the netlists
source [file join $root tests tools.tcl]

test lvs-0.1 {netgen is on PATH} -body {
    need_program netgen
} -result {}

# Swallow stdout while a script runs
namespace eval capture {
    variable text ""
    proc initialize {channel mode} {
        return {initialize finalize write}
    }
    proc finalize {channel} {}
    proc write {channel data} {
        variable text
        append text $data
        return ""
    }
    namespace export *
    namespace ensemble create
}

proc capture_stdout {script} {
    set ::capture::text ""
    chan push stdout ::capture
    try {
        uplevel 1 $script
    } finally {
        chan pop stdout
    }
    return $::capture::text
}

proc read_text {path} {
    set channel [open $path r]
    set text [read -nonewline $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Prepare a layout case and compare it with the schematic
proc compare {layout} {
    set prepared $::scratch/$layout.spice
    ::ucpadmod::lvs::prepare $::cases/$layout.spice $prepared
    capture_stdout {
        set result [::ucpadmod::lvs::run $prepared \
            $::cases/branch_schematic.spice branch $::setup \
            $::scratch/$layout.report]
    }
    return $result
}

# Pick the names of one side from a mismatch list
proc names {entries side} {
    set result {}
    foreach entry $entries {
        if {[lindex $entry 0] eq $side} {
            lappend result [lindex $entry 1]
        }
    }
    return [lsort -unique $result]
}

# Put a stand-in for netgen first on the search path
proc with_fake_netgen {script body} {
    set folder [file normalize $::scratch/fake]
    write_text $folder/netgen "#!/bin/sh\n$script\n"
    file attributes $folder/netgen -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    auto_reset
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $saved
        auto_reset
    }
}

test lvs-1.1 {prepare shorts every metal resistor and counts them} -body {
    ::ucpadmod::lvs::prepare $cases/chain_metal.spice $scratch/chain.spice
} -result 2

test lvs-1.2 {prepare leaves no metal resistor and keeps the poly one} -body {
    set text [read_text $scratch/chain.spice]
    list [regexp -line {^[RX]\S* .*res_generic_m} $text] \
        [regexp -line {^R1 IN in_r sky130_fd_pr__res_generic_po } $text]
} -result {0 1}

test lvs-1.3 {prepare merges across a continuation line} -body {
    set text [read_text $scratch/chain.spice]
    list [regexp {a_120_40#} [join [regexp -all -inline -line {^X.*$} $text]]] \
        [regexp -line {^X3 \S+ a VSSD VSSD } $text]
} -result {0 1}

test lvs-1.4 {a short between two ports of a cell merges its nets in the parent} -body {
    set text [read_text $scratch/chain.spice]
    list [regexp -line {^X2 OUT a VCCD VCCD } $text] \
        [regexp -line {^\.subckt strap A B$} $text]
} -result {1 1}

test lvs-1.5 {prepare fails on a missing file} -body {
    catch {::ucpadmod::lvs::prepare $cases/none.spice $scratch/none.spice} message
    string match {cannot read *} $message
} -result 1

test lvs-2.1 {two equal netlists match} -body {
    set result [compare branch_layout]
    list [dict get $result match] [dict get $result devices] \
        [dict get $result nets] [dict get $result mismatched_nets]
} -result {1 {layout 10 schematic 10} {layout 9 schematic 9} {}}

test lvs-2.2 {a removed device shows in the counts} -body {
    set result [compare branch_missing]
    list [dict get $result match] [dict get $result devices] \
        [dict get $result classes sky130_fd_pr__nfet_01v8] \
        [names [dict get $result mismatched_nets] layout]
} -result {0 {layout 9 schematic 10} {layout {4 4} schematic {5 5}} {OUT VSSD b}}

test lvs-2.3 {a moved gate keeps the counts and names the nets} -body {
    set result [compare branch_gate]
    list [dict get $result match] [dict get $result devices] \
        [dict get $result nets] [names [dict get $result mismatched_nets] layout]
} -result {0 {layout 10 schematic 10} {layout 9 schematic 9} {b stage1/Y}}

test lvs-2.4 {run fails without netgen} -body {
    set saved $env(PATH)
    set env(PATH) [file normalize $scratch]
    auto_reset
    try {
        catch {::ucpadmod::lvs::run $cases/branch_layout.spice \
            $cases/branch_schematic.spice branch $setup $scratch/none.report} message
    } finally {
        set env(PATH) $saved
        auto_reset
    }
    set message
} -result {netgen not found on PATH}

test lvs-2.5 {run fails when netgen exits with an error} -body {
    with_fake_netgen {echo broken >&2; exit 3} {
        capture_stdout {
            set caught [catch {::ucpadmod::lvs::run $cases/branch_layout.spice \
                $cases/branch_schematic.spice branch $setup \
                $scratch/exit.report} message]
        }
    }
    list $caught [string match {netgen failed: *} $message]
} -result {1 1}

test lvs-2.6 {run fails on a report without its summary} -body {
    set fixture [file normalize $cases/report_nosummary.txt]
    with_fake_netgen "cp $fixture \"\$6\"" {
        capture_stdout {
            set caught [catch {::ucpadmod::lvs::run $cases/branch_layout.spice \
                $cases/branch_schematic.spice branch $setup \
                $scratch/short.report} message]
        }
    }
    list $caught $message
} -result [list 1 "report build/test-tmp/lvs/short.report has no summary\
    for cell \"branch\""]

test lvs-2.7 {parse fails on a report of unknown format} -body {
    catch {::ucpadmod::lvs::parse $cases/report_unknown.txt branch} message
    string match {*cannot read summary line*} $message
} -result 1

test lvs-3.1 {path_nets keeps the chain and drops the side branch} -body {
    ::ucpadmod::lvs::path_nets $cases/branch_layout.spice branch IN OUT
} -result {IN OUT b stage1/Y}

test lvs-3.2 {path_nets fails on an unknown port} -body {
    catch {::ucpadmod::lvs::path_nets $cases/branch_layout.spice branch IN PAD} \
        message
    set message
} -result {cell branch has no port PAD}

test lvs-4.1 {judge fails on a mismatch on the path} -body {
    set path [::ucpadmod::lvs::path_nets $cases/branch_gate.spice branch IN OUT]
    catch {::ucpadmod::lvs::judge [compare branch_gate] $path {}} message
    string match {*touches the signal path*} $message
} -result 1

test lvs-4.2 {judge passes a known difference off the path} -body {
    set path [::ucpadmod::lvs::path_nets $cases/branch_side.spice branch IN OUT]
    ::ucpadmod::lvs::judge [compare branch_side] $path {
        {EN {gate tied to VCCD in the side branch}}
        {VCCD {gate tied to VCCD in the side branch}}
    }
} -result {}

test lvs-4.3 {judge returns an unknown difference off the path} -body {
    set path [::ucpadmod::lvs::path_nets $cases/branch_side.spice branch IN OUT]
    lsort -unique [lmap entry [::ucpadmod::lvs::judge [compare branch_side] \
        $path {}] {lindex $entry 2}]
} -result {EN VCCD}

test lvs-4.4 {judge fails when counts before merging differ} -body {
    set path [::ucpadmod::lvs::path_nets $cases/branch_missing.spice branch IN OUT]
    catch {::ucpadmod::lvs::judge [compare branch_missing] $path {}} message
    set message
} -result {LVS: sky130_fd_pr__nfet_01v8 counts 4 in the layout and 5 in the schematic}

test lvs-4.5 {judge fails on a result of unknown format} -body {
    catch {::ucpadmod::lvs::judge {verdict {Circuits match uniquely.}} {} {}} message
    set message
} -result {LVS result lacks "match", cannot judge it}

test lvs-4.6 {judge fails on a failed comparison with nothing listed} -body {
    set result [dict create match 0 devices {layout 1 schematic 1} \
        nets {layout 1 schematic 1} classes {} mismatched_nets {} \
        mismatched_devices {}]
    catch {::ucpadmod::lvs::judge $result {} {}} message
    set message
} -result {LVS failed with no mismatch listed, cannot judge it}

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

cleanupTests
