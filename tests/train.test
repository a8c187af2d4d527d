# Training stage tests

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

# Set two corners of committed training data
set first_id p+0.00_v3.30_c1.800_t+25.0
set second_id p-1.00_v3.00_c1.600_t+100.0
set committed_results [dict create \
    $first_id [dict create corner {process 0 vddio 3.3 vccd 1.8 temp 25} \
        entries {out_pad.cell_rise.0.01.0 2.5 out_pad.cell_fall.0.01.0 1.75 cap.PAD.first 1.25}] \
    $second_id [dict create corner {process -1 vddio 3.0 vccd 1.6 temp 100} \
        entries {out_pad.cell_rise.0.01.0 3.125 out_pad.cell_fall.0.01.0 2.0625 cap.PAD.first 1.5}]]
set header {netlist_hash 0123abcd band 3v3 mode push_pull corners 2}

# Write training results under a name in the scratch folder
proc training_file {name results} {
    set path [file join $::scratch $name.tcl]
    ::ucpadmod::model::write_training $path $::header $results
    return $path
}

# Scale one committed entry
proc repeated {id key factor} {
    set results $::committed_results
    set value [dict get $results $id entries $key]
    dict set results $id entries $key [expr {$value * $factor}]
    return $results
}

set committed [training_file committed $committed_results]

test flow-1.1 {Compare passes identical training data} -body {
    ::ucpadmod::flow::Compare $committed [training_file same $committed_results]
} -result {} -output "train: 6 entries of 2 corners repeat the committed data (worst relative difference 0)\n"

test flow-1.2 {Compare passes an entry 0.9e-6 off} -body {
    set path [training_file inside [repeated $first_id out_pad.cell_rise.0.01.0 [expr {1 + 0.9e-6}]]]
    ::ucpadmod::flow::Compare $committed $path
} -result {} -match glob -output "train: 6 entries of 2 corners repeat * (worst relative difference 9e-07)\n"

test flow-1.3 {Compare fails on an entry 1.1e-6 off} -body {
    set path [training_file outside [repeated $second_id cap.PAD.first [expr {1 - 1.1e-6}]]]
    ::ucpadmod::flow::Compare $committed $path
} -returnCodes error -result "corner $second_id entry cap.PAD.first: repeated 1.49999835 against committed 1.5"

test flow-1.4 {the repeat tolerance is 1e-6} -body {
    set ::ucpadmod::flow::repeat_tolerance
} -result 1e-6

test flow-1.5 {Compare fails on a corner missing from the committed data} -body {
    set results $committed_results
    dict set results p+1.00_v3.63_c1.950_t-40.0 [dict create \
        corner {process 1 vddio 3.63 vccd 1.95 temp -40} \
        entries [dict get $committed_results $first_id entries]]
    ::ucpadmod::flow::Compare $committed [training_file extra $results]
} -returnCodes error -result {corner p+1.00_v3.63_c1.950_t-40.0 is not in the committed training data}

test flow-1.6 {Compare fails on a repeated corner that lacks an entry} -body {
    set results $committed_results
    dict unset results $second_id entries out_pad.cell_fall.0.01.0
    ::ucpadmod::flow::Compare $committed [training_file short $results]
} -returnCodes error -result "corner $second_id: the repeated run has other entries than the committed one"

test flow-1.7 {Compare passes a repeat of one corner of two} -body {
    ::ucpadmod::flow::Compare $committed \
        [training_file one [dict filter $committed_results key $second_id]]
} -result {} -output "train: 3 entries of 1 corners repeat the committed data (worst relative difference 0)\n"

# Committed data with I-V entries of both rails, and a repeat of the
# sweeps against VSSIO alone
set both_rails [dict create $first_id [dict create corner {process 0 vddio 3.3 vccd 1.8 temp 25} \
    entries {iv.pulldown.0 -0.05 iv.gnd_clamp.0 -0.2 iv.pullup.0 0.03 iv.power_clamp.0 1e-6
        input.vinh 1.2 input.vinl 1.16 cap_ac.drive_low 1.85 cap_ac.off_low 1.97
        cap_ac.drive_high 1.97 cap_ac.off_high 2.06 cap.PAD.first 1.25}]]
set vssio_only [dict create $first_id [dict create corner {process 0 vddio 3.3 vccd 1.8 temp 25} \
    entries {iv.pulldown.0 -0.05 iv.gnd_clamp.0 -0.2 input.vinh 1.2 input.vinl 1.16
        cap_ac.drive_low 1.85 cap_ac.off_low 1.97 cap.PAD.first 1.25}]]

test flow-1.19 {Compare passes a repeat of the I-V sweeps against VSSIO alone} -body {
    ::ucpadmod::flow::Compare [training_file both_rails $both_rails] [training_file vssio_only $vssio_only] \
        {} {vssio}
} -result {} -output "train: 7 entries of 1 corners repeat the committed data (worst relative difference 0)\n"

test flow-1.20 {Compare fails on a repeat against VSSIO that lacks the VDDIO sweeps' entries when both rails are asked} -body {
    ::ucpadmod::flow::Compare [training_file both_rails $both_rails] [training_file vssio_only $vssio_only]
} -returnCodes error -result "corner $first_id: the repeated run has other entries than the committed one"

test flow-1.21 {each I-V entry belongs to the rail of its job} -body {
    lmap key {iv.pulldown.7 iv.gnd_clamp.0 iv.pullup.99 iv.power_clamp.3 input.vinh input.vinl
            cap_ac.off_low cap_ac.drive_high out_pad.cell_rise.0.01.0 cap.PAD.first} {
        ::ucpadmod::flow::IvRail $key
    }
} -result {vssio vssio vddio vddio vssio vssio vssio vddio {} {}}

test flow-1.22 {an I-V entry of no rail fails} -body {
    ::ucpadmod::flow::IvRail iv.ramp.0
} -returnCodes error -result {entry iv.ramp.0 belongs to no I-V table rail}

# Committed data with a second load column, and a repeat of column 1 alone
set two_loads [dict create $first_id [dict create corner {process 0 vddio 3.3 vccd 1.8 temp 25} \
    entries {out_pad.cell_rise.0.01.0 2.5 out_pad.cell_rise.0.01.1 4.5 cap.PAD.first 1.25}]]
set column_1 [dict create $first_id [dict create corner {process 0 vddio 3.3 vccd 1.8 temp 25} \
    entries {out_pad.cell_rise.0.01.1 4.5 cap.PAD.first 1.25}]]

test flow-1.9 {Compare passes a repeat of the capacitances and one load column} -body {
    ::ucpadmod::flow::Compare [training_file two_loads $two_loads] [training_file column_1 $column_1] {out_pad 1}
} -result {} -output "train: 2 entries of 1 corners repeat the committed data (worst relative difference 0)\n"

test flow-1.10 {Compare fails on a repeat of one load column that lacks an entry} -body {
    set short $column_1
    dict unset short $first_id entries cap.PAD.first
    ::ucpadmod::flow::Compare [training_file two_loads $two_loads] [training_file short_1 $short] {out_pad 1}
} -returnCodes error -result "corner $first_id: the repeated run has other entries than the committed one"

test flow-1.11 {Compare fails on a repeat of one load column with an entry of another} -body {
    ::ucpadmod::flow::Compare [training_file two_loads $two_loads] [training_file whole $two_loads] {out_pad 1}
} -returnCodes error -result "corner $first_id: the repeated run has other entries than the committed one"

# Committed data with PAD to IN into two loads, and a repeat of load 0 of
# PAD to IN with one OUT to PAD column
set both_arcs [dict create $first_id [dict create corner {process 0 vddio 3.3 vccd 1.8 temp 25} \
    entries {out_pad.cell_rise.0.01.0 2.5 out_pad.cell_rise.0.01.1 4.5 \
        pad_in.cell_rise.0.01.0 1.29 pad_in.cell_rise.0.01.1 1.31 cap.PAD.first 1.25}]]
set pad_in_0 [dict create $first_id [dict create corner {process 0 vddio 3.3 vccd 1.8 temp 25} \
    entries {out_pad.cell_rise.0.01.1 4.5 pad_in.cell_rise.0.01.0 1.29 cap.PAD.first 1.25}]]

test flow-1.13 {Compare passes a repeat of one PAD to IN column and one OUT to PAD column} -body {
    ::ucpadmod::flow::Compare [training_file both_arcs $both_arcs] [training_file pad_in_0 $pad_in_0] \
        {out_pad 1 pad_in 0}
} -result {} -output "train: 3 entries of 1 corners repeat the committed data (worst relative difference 0)\n"

test flow-1.14 {Compare fails on a repeat that lacks the PAD to IN column it names} -body {
    set short $pad_in_0
    dict unset short $first_id entries pad_in.cell_rise.0.01.0
    ::ucpadmod::flow::Compare [training_file both_arcs $both_arcs] [training_file pad_in_short $short] \
        {out_pad 1 pad_in 0}
} -returnCodes error -result "corner $first_id: the repeated run has other entries than the committed one"

test flow-1.15 {Compare fails on a PAD to IN entry 1.1e-6 off} -body {
    set off $pad_in_0
    dict set off $first_id entries pad_in.cell_rise.0.01.0 [expr {1.29 * (1 + 1.1e-6)}]
    ::ucpadmod::flow::Compare [training_file both_arcs $both_arcs] [training_file pad_in_off $off] \
        {out_pad 1 pad_in 0}
} -returnCodes error -match glob -result "corner $first_id entry pad_in.cell_rise.0.01.0: repeated*"

test flow-1.12 {the check repeats OUT to PAD into the lightest and the heaviest written load} -body {
    list $::ucpadmod::flow::check_corners $::ucpadmod::flow::check_loads \
        $::ucpadmod::flow::out_pad_max_external
} -result {11 {0.01 14.46} 14.46}

test flow-1.16 {the check repeats PAD to IN into the lightest load, and training makes every kind} -body {
    list $::ucpadmod::flow::check_pad_in_loads $::ucpadmod::flow::kinds
} -result {0.01 {out_pad pad_in pincap iv clamp}}

test flow-1.17 {train refuses an unknown kind of run} -body {
    ::ucpadmod::flow::train {-kinds pad_out}
} -returnCodes error -result {-kinds: 'pad_out' is no kind of run (out_pad pad_in pincap iv clamp)}

test flow-1.18 {train refuses -kinds with -check} -body {
    ::ucpadmod::flow::train {-kinds pad_in -check}
} -returnCodes error -result {-kinds adds kinds of run to the committed data and cannot be checked}

test flow-1.8 {Compare runs with only ucpadmod::flow loaded} -body {
    # Load the flow as bin/ucpadmod does, in a process of its own
    set script [list set auto_path $auto_path]
    append script \n {package require ucpadmod::flow} \n
    append script [list ::ucpadmod::flow::Compare $committed $committed]
    exec [info nameofexecutable] << $script
} -match glob -result {train: 6 entries*}

# Add loads to committed training data
set two_corners [dict create \
    a [dict create corner {process 0} entries {out_pad.cell_rise.0.01.0 1.0 out_pad.cell_rise.0.01.1 2.0 out_pad.cell_rise.0.01.2 3.0 cap.PAD.first 1.5}] \
    b [dict create corner {process 1} entries {out_pad.cell_rise.0.01.0 1.1 out_pad.cell_rise.0.01.1 2.1 out_pad.cell_rise.0.01.2 3.1 cap.PAD.first 1.6}]]

test flow-10.1 {Reindex moves each load to its place in the larger grid} -body {
    set moved [::ucpadmod::flow::Reindex $two_corners {0.01 2.345 14.46} {0.01 2.345 6 10 14.46}]
    dict get $moved b entries
} -result {out_pad.cell_rise.0.01.0 1.1 out_pad.cell_rise.0.01.1 2.1 out_pad.cell_rise.0.01.4 3.1 cap.PAD.first 1.6}

test flow-10.2 {Reindex fails on a load that the larger grid lacks} -body {
    ::ucpadmod::flow::Reindex $two_corners {0.01 2.345 14.46} {0.01 2.345 6 10}
} -returnCodes error -result {load 14.46 of the committed data is not in the grid 0.01 2.345 6 10}

test flow-10.3 {Reindex fails on an entry beyond the old grid} -body {
    ::ucpadmod::flow::Reindex $two_corners {0.01 2.345} {0.01 2.345 6}
} -returnCodes error -result {corner a: entry out_pad.cell_rise.0.01.2 has no load 2 in the grid 0.01 2.345}

test flow-10.4 {Merge adds the entries of new loads} -body {
    set added [dict create \
        a [dict create corner {process 0} entries {out_pad.cell_rise.0.01.3 5.0}] \
        b [dict create corner {process 1} entries {out_pad.cell_rise.0.01.3 5.1}]]
    dict get [::ucpadmod::flow::Merge $two_corners $added] a entries out_pad.cell_rise.0.01.3
} -result 5.0

test flow-10.8 {Drop takes out the entries of the kinds of run simulated again, and keeps the rest} -body {
    set corners [dict create a [dict create corner {process 0 vddio 3.3 vccd 1.8 temp 25} \
        entries {iv.pulldown.0 -0.05 input.vinh 1.2 cap_ac.off_low 1.97 cap.PAD.first 1.25
            out_pad.cell_rise.0.01.0 2.5 pad_in.cell_rise.0.01.0 1.6}]]
    list [dict keys [dict get [::ucpadmod::flow::Drop $corners iv] a entries]] \
        [dict keys [dict get [::ucpadmod::flow::Drop $corners {pincap pad_in}] a entries]]
} -result {{cap.PAD.first out_pad.cell_rise.0.01.0 pad_in.cell_rise.0.01.0} {iv.pulldown.0 input.vinh cap_ac.off_low out_pad.cell_rise.0.01.0}}

test flow-10.9 {a kind's runs simulated again replace its committed entries} -body {
    set corners [dict create a [dict create corner {process 0 vddio 3.3 vccd 1.8 temp 25} \
        entries {iv.pulldown.0 -0.05 input.vinh 1.2 cap.PAD.first 1.25}]]
    set added [dict create a [dict create corner {process 0 vddio 3.3 vccd 1.8 temp 25} \
        entries {iv.pulldown.0 -0.06 input.vinh 1.9}]]
    dict get [::ucpadmod::flow::Merge [::ucpadmod::flow::Drop $corners iv] $added] a entries
} -result {cap.PAD.first 1.25 iv.pulldown.0 -0.06 input.vinh 1.9}

test flow-10.10 {an entry of no kind of run fails} -body {
    ::ucpadmod::flow::KindOf ramp.0
} -returnCodes error -result {entry ramp.0 belongs to no kind of run}

test flow-10.5 {Merge fails on an entry that is committed already} -body {
    set added [dict create \
        a [dict create corner {process 0} entries {out_pad.cell_rise.0.01.1 5.0}] \
        b [dict create corner {process 1} entries {out_pad.cell_rise.0.01.3 5.1}]]
    ::ucpadmod::flow::Merge $two_corners $added
} -returnCodes error -result {corner a: entry out_pad.cell_rise.0.01.1 is committed already}

test flow-10.6 {Merge fails on a missing corner} -body {
    ::ucpadmod::flow::Merge $two_corners [dict create \
        a [dict create corner {process 0} entries {out_pad.cell_rise.0.01.3 5.0}]]
} -returnCodes error -result {the added runs have other corners than the committed data}

test flow-10.7 {Merge fails on a corner with other coordinates} -body {
    ::ucpadmod::flow::Merge $two_corners [dict create \
        a [dict create corner {process 0.5} entries {out_pad.cell_rise.0.01.3 5.0}] \
        b [dict create corner {process 1} entries {out_pad.cell_rise.0.01.3 5.1}]]
} -returnCodes error -result {corner a: the added run has other coordinates}

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

test flow-11.1 {the clamp design holds a box centre and opposite halves of the box corners at 1.25 C and 83.75 C, and no training corner} -body {
    set design [::ucpadmod::band::design 3v3 20 130 [lmap name $::ucpadmod::flow::liberty_corners {
        ::ucpadmod::band::kit_corner $name}]]
    set result {}
    foreach temp {1.25 83.75} {
        set products {}
        foreach corner [::ucpadmod::band::clamp_design 3v3] {
            if {abs([dict get $corner temp] - $temp) > 1e-9} {
                continue
            }
            set x [::ucpadmod::band::normalise 3v3 $corner]
            lappend products [expr {round([lindex $x 0] * [lindex $x 1] * [lindex $x 2])}]
        }
        lappend result $temp [lsort -integer $products]
    }
    set shared 0
    foreach corner [::ucpadmod::band::clamp_design 3v3] {
        foreach other $design {
            incr shared [::ucpadmod::band::Same $corner $other]
        }
    }
    lappend result $shared
} -result {1.25 {-1 -1 -1 -1 0} 83.75 {0 1 1 1 1} 0}

test flow-11.2 {SplitClamp parts the clamp design's corners from the others} -body {
    set corners {}
    foreach corner [list {process 0 vddio 3.3 vccd 1.775 temp 1.25} {process 0 vddio 3.3 vccd 1.775 temp 42.5}] {
        dict set corners [::ucpadmod::characterise::corner_id $corner] [dict create corner $corner entries {}]
    }
    lmap part [::ucpadmod::flow::SplitClamp $corners] {dict keys $part}
} -result {p+0.00_v3.30_c1.775_t+42.5 p+0.00_v3.30_c1.775_t+1.2}

test flow-11.3 {OpenJobs gives every job with its prefix, and on resume only the unfinished ones not skipped} -body {
    set folder [file join $::scratch openjobs]
    file delete -force $folder
    file mkdir [file join $folder done] [file join $folder open] [file join $folder left]
    set f [open [file join $folder manifest.tcl] w]
    foreach name {done open left} {
        puts $f [list job [dict create name $name kind iv corners {{process 0 vddio 3.3 vccd 1.8 temp 25}}]]
    }
    close $f
    set f [open [file join $folder done ngspice.log] w]
    puts $f "ucpadmod done 0"
    close $f
    set jobs [lmap name {done open left} {list $name [file join $folder $name] "ngspice -b deck.sp"}]
    list [lmap job [::ucpadmod::flow::OpenJobs $folder $jobs {} 0 clamp/] {lindex $job 0}] \
        [lmap job [::ucpadmod::flow::OpenJobs $folder $jobs {clamp/left} 1 clamp/] {lindex $job 0}] \
        [::ucpadmod::flow::OpenJobs $folder {} {} 1]
} -result {{clamp/done clamp/open clamp/left} clamp/open {}}

cleanupTests
