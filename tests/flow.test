# Command flow tests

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

# Committed data with a second load column, and a repeat of column 1 alone
set two_loads [dict create $first_id [dict create corner {process 0 vddio 3.3 vccd 1.8 temp 25} \
    entries {out_pad.cell_rise.0.01.0 2.5 out_pad.cell_rise.0.01.1 4.5 cap.PAD.first 1.25}]]
set column_1 [dict create $first_id [dict create corner {process 0 vddio 3.3 vccd 1.8 temp 25} \
    entries {out_pad.cell_rise.0.01.1 4.5 cap.PAD.first 1.25}]]

test flow-1.9 {Compare passes a repeat of the capacitances and one load column} -body {
    ::ucpadmod::flow::Compare [training_file two_loads $two_loads] [training_file column_1 $column_1] {1}
} -result {} -output "train: 2 entries of 1 corners repeat the committed data (worst relative difference 0)\n"

test flow-1.10 {Compare fails on a repeat of one load column that lacks an entry} -body {
    set short $column_1
    dict unset short $first_id entries cap.PAD.first
    ::ucpadmod::flow::Compare [training_file two_loads $two_loads] [training_file short_1 $short] {1}
} -returnCodes error -result "corner $first_id: the repeated run has other entries than the committed one"

test flow-1.11 {Compare fails on a repeat of one load column with an entry of another} -body {
    ::ucpadmod::flow::Compare [training_file two_loads $two_loads] [training_file whole $two_loads] {1}
} -returnCodes error -result "corner $first_id: the repeated run has other entries than the committed one"

test flow-1.12 {the check repeats OUT to PAD into the lightest and the heaviest written load} -body {
    list $::ucpadmod::flow::check_corners $::ucpadmod::flow::check_loads \
        $::ucpadmod::flow::out_pad_max_external
} -result {11 {0.01 14.46} 14.46}

test flow-1.8 {Compare runs with only ucpadmod::flow loaded} -body {
    # Load the flow as bin/ucpadmod does, in a process of its own
    set script [list set auto_path $auto_path]
    append script \n {package require ucpadmod::flow} \n
    append script [list ::ucpadmod::flow::Compare $committed $committed]
    exec [info nameofexecutable] << $script
} -match glob -result {train: 6 entries*}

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

test flow-4.1 {Options sets a flag to 1} -body {
    ::ucpadmod::flow::Options {-check -workers 2} {-check 0 -commit 0 -workers 0}
} -result {-check 1 -commit 0 -workers 2}

test flow-4.2 {Options keeps the defaults of options not given} -body {
    ::ucpadmod::flow::Options {} {-check 0 -commit 0 -workers 0}
} -result {-check 0 -commit 0 -workers 0}

test flow-4.3 {Options fails on an unknown option} -body {
    ::ucpadmod::flow::Options {-fast} {-check 0 -commit 0 -workers 0}
} -returnCodes error -result {unknown option -fast, expected one of -check, -commit, -workers}

test flow-4.4 {Options fails on an option without its value} -body {
    ::ucpadmod::flow::Options {-check -workers} {-check 0 -commit 0 -workers 0}
} -returnCodes error -result {option -workers needs a value}

test flow-4.5 {Options collects -corner given twice} -body {
    ::ucpadmod::flow::Options {-corner tt_tt_025C_1v80_3v30 -out lib -corner ss_ss_100C_1v60_3v00} \
        {-training t.tcl -corner {} -out build/lib}
} -result {-training t.tcl -corner {tt_tt_025C_1v80_3v30 ss_ss_100C_1v60_3v00} -out lib}

# Load the pad and a kit corner for the library tests
set pad [::ucpadmod::pad::load pads/sky130_fd_io__top_gpiov2.tcl]
set corner [::ucpadmod::band::kit_corner tt_tt_025C_1v80_3v30]
set tables {cell_rise cell_fall rise_transition fall_transition}

# Give each table entry its own value: arc, table, transition, load
#   out_pad 1, pad_in 2; table 0.1 to 0.4; transition 0.01 each; load 0.001 each
proc entry {arc table i j} {
    set base [expr {$arc eq "out_pad" ? 1 : 2}]
    set t [expr {[lsearch -exact $::tables $table] + 1}]
    expr {$base + 0.1 * $t + 0.01 * $i + 0.001 * $j}
}

# Set input capacitances in pF, the DM bits unequal so that each one counts
set input_caps {
    OUT {0.011 0.013} OE_N {0.021 0.025} DM[2] {0.031 0.033} DM[1] {0.061 0.063}
    DM[0] {0.051 0.053} SLOW {0.071 0.072} INP_DIS {0.081 0.085}
}

# Set C_PAD halves whose mean rounds up to 2.111112 pF at six decimals
set pad_caps {2.1111114 2.1111122}

# Build the values dict of the pad's grids
proc library_values {} {
    set values [dict create]
    foreach arc {out_pad pad_in} {
        set grid [dict get $::pad grids $arc]
        set loads [dict get $grid [expr {$arc eq "out_pad" ? "external" : "load"}]]
        set i 0
        foreach transition [dict get $grid transition] {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                foreach table $::tables {
                    dict set values $arc.$table.$transition.$j [entry $arc $table $i $j]
                }
            }
            incr i
        }
    }
    dict for {pin pair} [concat $::input_caps [list PAD $::pad_caps]] {
        dict set values cap.$pin.first [lindex $pair 0]
        dict set values cap.$pin.second [lindex $pair 1]
    }
    return $values
}

# Write a library and read it back
proc library_round_trip {values} {
    set path [file join $::scratch library.lib]
    ::ucpadmod::liberty::write $path [::ucpadmod::flow::Library $::pad push_pull $::corner $values]
    return [::ucpadmod::libread::read $path]
}

# Find an attribute of a pin, inside a bus too
proc pin_attribute {tree name key} {
    set queue {}
    foreach cell [dict get $tree groups] {
        if {[dict get $cell type] eq "cell"} {
            lappend queue {*}[dict get $cell groups]
        }
    }
    while {[llength $queue]} {
        set queue [lassign $queue group]
        if {[dict get $group type] eq "bus"} {
            lappend queue {*}[dict get $group groups]
        }
        if {[dict get $group type] eq "pin" && $name in [dict get $group names]} {
            return [dict get [dict get $group attributes] $key]
        }
    }
    error "no pin $name"
}

# Find the arc of a pin pair
proc arc_of {tree pin related} {
    foreach arc [::ucpadmod::libread::arcs $tree] {
        if {[dict get $arc pin] eq $pin && [dict get $arc related_pin] eq $related} {
            return $arc
        }
    }
    error "no arc from $related to $pin"
}

# List every table entry that differs from the value given for it
proc table_misses {arc name transitions count values} {
    set misses {}
    set tables [dict get $arc tables]
    foreach table $::tables {
        set rows [dict get $tables $table values]
        set i 0
        foreach transition $transitions {
            for {set j 0} {$j < $count} {incr j} {
                set expected [dict get $values $name.$table.$transition.$j]
                set written [lindex $rows $i $j]
                if {$written eq "" || abs($written - $expected) > 1e-9} {
                    lappend misses "$table $transition $j: $written, not $expected"
                }
            }
            incr i
        }
    }
    return $misses
}

puts "flow: writing the library of tt_tt_025C_1v80_3v30 from made-up values"
set values [library_values]
set tree [library_round_trip $values]

test flow-5.1 {Library gives PAD the mean of its two capacitances, rounded as Cpad} -body {
    list [::ucpadmod::flow::Cpad $values] [pin_attribute $tree PAD capacitance]
} -result {2.111112 2.111112}

test flow-5.2 {Library indexes OUT to PAD by the transitions and C_PAD plus each load} -body {
    set arc [arc_of $tree PAD OUT]
    set table [dict get $arc tables cell_rise]
    set grid [dict get $pad grids out_pad]
    set loads {}
    set written [lrange [dict get $grid external] 0 end-1]
    foreach index [dict get $table index_2] external $written {
        lappend loads [near $index [expr {2.111112 + $external}] 1e-6]
    }
    list [dict get $table index_1] $loads [lsort -unique [lmap table $tables {
        expr {[dict get $arc tables $table index_2] eq [dict get $arc tables cell_rise index_2]}
    }]]
} -result {{0.01 0.76 1.5} {1 1 1 1 1 1} 1}

test flow-5.3 {Library writes every OUT to PAD entry where it belongs} -body {
    set grid [dict get $pad grids out_pad]
    # Leave out the 50 pF column, which the Liberty files do not hold
    table_misses [arc_of $tree PAD OUT] out_pad [dict get $grid transition] \
        [expr {[llength [dict get $grid external]] - 1}] $values
} -result {}

test flow-5.3a {Library states the decks' raised-cosine edge at every transition of both grids} -body {
    # At 1.5 ns the edge lasts 1.5 / 0.409666 = 3.661524 ns; its 20 % point
    # lies at 0.295167 of that, 1.080762 ns, and its 80 % point 1.5 ns later
    set wf_text [read [set wf_f [open [file join $scratch library.lib]]]][close $wf_f]
    regexp {normalized_driver_waveform \(driver_waveform_template\) \{(.*?)\}} $wf_text -> wf_group
    regexp {index_1 \("([^"]*)"\)} $wf_group -> wf_index_1
    regexp {index_2 \("([^"]*)"\)} $wf_group -> wf_index_2
    regexp {values \((.*)\) ;} $wf_group -> wf_values
    set wf_rows [regexp -all -inline {"[^"]*"} $wf_values]
    set wf_shares [split [string map {" " ""} $wf_index_2] ,]
    set wf_last [split [string map {" " "" \" ""} [lindex $wf_rows 2]] ,]
    list $wf_index_1 [llength $wf_shares] [llength $wf_rows] \
        [lindex $wf_last [lsearch -exact $wf_shares 0.2]] [lindex $wf_last [lsearch -exact $wf_shares 0.8]] \
        [lindex $wf_last end] [regexp {driver_waveform_rise : "raised_cosine"} $wf_text]
} -result {{0.01, 0.76, 1.5, 2.5, 5, 10} 17 6 1.080762 2.580762 3.661524 1}

test flow-5.4 {Library indexes PAD to IN by the pad's transitions and loads} -body {
    set table [dict get [arc_of $tree IN PAD] tables cell_fall]
    list [dict get $table index_1] [dict get $table index_2]
} -result {{0.01 2.5 5.0 10.0} {0.01 0.1 0.4}}

test flow-5.5 {Library writes every PAD to IN entry where it belongs} -body {
    set grid [dict get $pad grids pad_in]
    table_misses [arc_of $tree IN PAD] pad_in [dict get $grid transition] \
        [llength [dict get $grid load]] $values
} -result {}

test flow-5.6 {Library gives PAD the largest load and transition of the grids} -body {
    list [near [pin_attribute $tree PAD max_capacitance] 16.571112 1e-6] \
        [pin_attribute $tree PAD max_transition] [pin_attribute $tree IN max_capacitance]
} -result {1 10 0.4}

test flow-5.7 {Library gives each input the mean of its two capacitances} -body {
    lmap pin {OUT OE_N SLOW INP_DIS} {
        format %.4f [pin_attribute $tree $pin capacitance]
    }
} -result {0.0120 0.0230 0.0715 0.0830}

test flow-5.8 {Library gives every bit of DM the mean over all three bits} -body {
    # By hand: (0.031 + 0.033 + 0.061 + 0.063 + 0.051 + 0.053) / 6 = 0.048667 pF
    lmap pin {DM[2] DM[1] DM[0]} {
        format %.6f [pin_attribute $tree $pin capacitance]
    }
} -result {0.048667 0.048667 0.048667}

test flow-5.9 {Library fails on a missing OUT to PAD entry} -body {
    ::ucpadmod::flow::Library $pad push_pull $corner \
        [dict remove $values out_pad.fall_transition.0.76.3]
} -returnCodes error -result {no prediction for out_pad.fall_transition.0.76.3}

test flow-5.10 {Library fails on a missing PAD to IN entry} -body {
    ::ucpadmod::flow::Library $pad push_pull $corner [dict remove $values pad_in.cell_rise.5.0.0]
} -returnCodes error -result {no prediction for pad_in.cell_rise.5.0.0}

test flow-5.11 {Library fails on a missing load of every transition} -body {
    set short $values
    foreach transition {0.01 0.76 1.5} {
        foreach table $tables {
            dict unset short out_pad.$table.$transition.3
        }
    }
    ::ucpadmod::flow::Library $pad push_pull $corner $short
} -returnCodes error -result {no prediction for out_pad.cell_rise.0.01.3}

test flow-5.14 {Library leaves out the load columns above the written range} -body {
    set short $values
    foreach transition {0.01 0.76 1.5} {
        foreach table $tables {
            dict unset short out_pad.$table.$transition.6
        }
    }
    set lib [::ucpadmod::flow::Library $pad push_pull $corner $short]
    llength [dict get [lindex [dict get $lib arcs] 0] index_2]
} -result 6

test flow-5.12 {Library fails on a missing capacitance of PAD} -body {
    ::ucpadmod::flow::Library $pad push_pull $corner [dict remove $values cap.PAD.second]
} -returnCodes error -match glob -result {*cap.PAD.second*}

test flow-5.13 {Library fails on a missing capacitance of a middle DM bit} -body {
    ::ucpadmod::flow::Library $pad push_pull $corner [dict remove $values cap.DM\[1\].first]
} -returnCodes error -match glob -result {*cap.DM\[1\].first*}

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

# Check the pending list against the built benches
puts "flow: checking the pending list rule"
set config {[[bench]]
name = "kit"
command = "bin/ucpadmod kit"

[[bench]]
name = "padin"
command = "bin/ucpadmod padin"
}

test flow-6.1 {a built accuracy gate on the pending list fails} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:spec:pad_to_in  missed by 1.2\n" $config
} -returnCodes error -match glob -result {*accuracy gate pad_to_in stands on the list*}

test flow-6.2 {an accuracy gate whose bench is not built may stand on the list} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:spec:heldout_iv  not built yet\n" $config
} -result {}

test flow-6.3 {the kit median on the list fails while the kit bench is built} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:spec:kit_median  10.4 %\n" $config
} -returnCodes error -match glob -result {*kit_median*}

test flow-6.4 {a row without a reason fails} -body {
    ::ucpadmod::flow::CheckPending "ucpadmod:band:1v8\n" $config
} -returnCodes error -match glob -result {*needs a key and a reason*}

test flow-6.5 {a key without a check fails} -body {
    ::ucpadmod::flow::CheckPending "ucpadmod  not built yet\n" $config
} -returnCodes error -match glob -result {*neither NAME:CHECK*}

# Configuration with the outpad bench and its spec row at a given bound
proc outpad_config {bound} {
    return "$::config\n\[\[bench\]\]\nname = \"outpad\"\ncommand = \"bin/ucpadmod outpad\"\n\n\[\[spec\]\]\nname = \"out_to_pad\"\nfigure = \"outpad.error_ratio\"\nmax = $bound\n"
}

test flow-6.6 {a row on signoff's arcs run may stand while outpad stands in at 1} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:arcs:cell/tt/run  tool: did not finish\n" [outpad_config 1.0]
} -result {}

test flow-6.10 {a row on signoff's arcs run fails without the outpad bench} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:arcs:cell/tt/run  tool: did not finish\n" $config
} -returnCodes error -match glob -result {*needs the outpad bench and the spec row out_to_pad*}

test flow-6.11 {a row on signoff's arcs run fails with out_to_pad just above 1} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:arcs:cell/tt/run  tool: did not finish\n" [outpad_config 1.01]
} -returnCodes error -match glob -result {*spec row out_to_pad with max = 1.0*}

test flow-6.12 {a row on signoff's arcs run fails with a garbled bound} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:arcs:cell/tt/run  tool: did not finish\n" [outpad_config 1.0x]
} -returnCodes error -match glob -result {*spec row out_to_pad*}

test flow-6.13 {SpecMax reads the bound of the named row only} -body {
    list [::ucpadmod::flow::SpecMax [outpad_config 0.5] out_to_pad] \
        [::ucpadmod::flow::SpecMax [outpad_config 0.5] pad_to_in]
} -result {0.5 -1}

test flow-6.7 {a row on signoff's arcs check that names a table item fails} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:arcs:*capacitance/PAD*  tool: reads low\n" $config
} -returnCodes error -match glob -result {*arcs row * names no run item*}

test flow-6.8 {a row on signoff's whole arcs check fails} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:arcs  tool: slow\n" $config
} -returnCodes error -match glob -result {*arcs row gpiov2:arcs names no run item*}

test flow-6.9 {the OUT to PAD gate on the list fails while its bench is built} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:spec:out_to_pad  1.3\n" \
        "$config\n\[\[bench\]\]\nname = \"outpad\"\n"
} -returnCodes error -match glob -result {*accuracy gate out_to_pad stands on the list*}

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

# Read the C_PAD of signoff's fixture
set toml [file join $scratch gpiov2.toml]
set f [open $toml w]
puts $f {[[corner]]
name = "tt_tt_025C_1v80_3v30"
params = {vddio = 3.30, cpad = 1.105e-12}

[[corner]]
name = "ss_ss_100C_1v60_3v00"
params = {vddio = 3.00, cpad = 1.151e-12}

[[corner]]
name = "ff_ff_n40C_1v95_5v50"
params = {vddio = 5.50}
}
close $f

test flow-7.1 {SignoffCpad reads each corner's own value} -body {
    list [::ucpadmod::flow::SignoffCpad $toml ss_ss_100C_1v60_3v00] \
        [::ucpadmod::flow::SignoffCpad $toml tt_tt_025C_1v80_3v30]
} -result {1.151e-12 1.105e-12}

test flow-7.2 {SignoffCpad fails on a corner without cpad} -body {
    ::ucpadmod::flow::SignoffCpad $toml ff_ff_n40C_1v95_5v50
} -returnCodes error -match glob -result {*has no cpad*}

test flow-7.3 {SignoffCpad fails on an unknown corner} -body {
    ::ucpadmod::flow::SignoffCpad $toml nokit
} -returnCodes error -match glob -result {*no corner nokit}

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
