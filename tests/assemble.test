# Liberty assembly tests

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

test flow-5.15 {Library fails on an OUT to PAD rise transition just past the last PAD to IN transition} -body {
    ::ucpadmod::flow::Library $pad push_pull $corner [dict replace $values out_pad.rise_transition.1.5.5 10.001]
} -returnCodes error -result {the slowest OUT to PAD edge (rise_transition 10.001 ns) lies beyond the last PAD transition of PAD to IN (10 ns)}

test flow-5.16 {Library writes an OUT to PAD fall transition just inside the last PAD to IN transition} -body {
    set lib [::ucpadmod::flow::Library $pad push_pull $corner [dict replace $values out_pad.fall_transition.0.01.0 9.999]]
    llength [dict get $lib arcs]
} -result 2

test flow-5.17 {SlowestEdge picks the slower of two unequal transitions in both orders} -body {
    list [::ucpadmod::flow::SlowestEdge {rise_transition {{1 3.5}} fall_transition {{2 3.25}}} 10] \
        [::ucpadmod::flow::SlowestEdge {rise_transition {{1 3.25}} fall_transition {{2 3.5}}} 10]
} -result {{3.5 rise_transition} {3.5 fall_transition}}

test flow-5.18 {Library ignores the 50 pF column, which it does not write} -body {
    set lib [::ucpadmod::flow::Library $pad push_pull $corner [dict replace $values out_pad.rise_transition.1.5.6 20.0]]
    llength [dict get $lib arcs]
} -result 2

test flow-5.19 {SlowestEdge fails on a garbled entry} -body {
    ::ucpadmod::flow::SlowestEdge {rise_transition {{1 x}} fall_transition {{2 3}}} 10
} -returnCodes error -result {OUT to PAD rise_transition holds 'x', no number}

test flow-5.12 {Library fails on a missing capacitance of PAD} -body {
    ::ucpadmod::flow::Library $pad push_pull $corner [dict remove $values cap.PAD.second]
} -returnCodes error -match glob -result {*cap.PAD.second*}

test flow-5.13 {Library fails on a missing capacitance of a middle DM bit} -body {
    ::ucpadmod::flow::Library $pad push_pull $corner [dict remove $values cap.DM\[1\].first]
} -returnCodes error -match glob -result {*cap.DM\[1\].first*}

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

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

# The padin fault as signoff plants it, in a copy of the Liberty assembly
test flow-5.20 {the padin fault writes PAD to IN 8 % high and leaves OUT to PAD alone} -body {
    set copy [file join $scratch fault]
    file delete -force $copy
    file mkdir [file join $copy lib ucpadmod]
    file copy lib/ucpadmod/assemble.tcl [file join $copy lib ucpadmod assemble.tcl]
    exec patch -s -p1 -d $copy < tests/faults/padin_scaled.patch
    set before [::ucpadmod::flow::Library $pad push_pull $corner $values]
    namespace eval ::ucpadmod::flow [list source [file join $copy lib ucpadmod assemble.tcl]]
    set after [::ucpadmod::flow::Library $pad push_pull $corner $values]
    namespace eval ::ucpadmod::flow [list source lib/ucpadmod/assemble.tcl]
    lmap k {0 1} {
        set a [lindex [dict get [lindex [dict get $before arcs] $k] cell_rise] 1 2]
        set b [lindex [dict get [lindex [dict get $after arcs] $k] cell_rise] 1 2]
        format %.6f [expr {$b / $a}]
    }
} -result {1.000000 1.080000}

cleanupTests
