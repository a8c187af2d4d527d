# IBIS stage tests: columns, I-V rows and the held-out comparison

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

# Make a scratch folder
set scratch build/test-tmp/models
file delete -force $scratch
file mkdir $scratch

set pad [::ucpadmod::flow::Pad]
set grid {-1.0 0.0 1.0}

# Direct entries of one table on the three-point grid
proc direct {table currents} {
    set entries {}
    set k 0
    foreach i $currents {
        dict set entries iv.$table.$k $i
        incr k
    }
    return $entries
}

test models-1.1 {a current 5 % off a 10 mA direct current is just within the bound} -body {
    # Bound max(0.05 * 10 mA, 0.2 mA) = 0.5 mA; 0.4999 mA off reads 0.9998
    set rows {{-1.0 0 0 0} {0.0 0 0 0} {1.0 0.0104999 0 0}}
    lassign [::ucpadmod::flow::IvErrors $::grid $rows 1 [direct pulldown {0 0 0.01}] pulldown] \
        count ratio
    list $count [format %.4f $ratio]
} -result {3 0.9998}

test models-1.2 {a current just past 5 % of the direct current fails the bound} -body {
    set rows {{-1.0 0 0 0} {0.0 0 0 0} {1.0 0.0105001 0 0}}
    lassign [::ucpadmod::flow::IvErrors $::grid $rows 1 [direct pulldown {0 0 0.01}] pulldown] \
        count ratio
    format %.4f $ratio
} -result 1.0002

test models-1.3 {a small current is held to 0.2 mA, on both sides of the bound} -body {
    # 0.1 mA direct: 0.1999 mA off reads 0.9995 and 0.2001 mA off 1.0005
    set within {{-1.0 -0.0000999 0 0} {0.0 0 0 0} {1.0 0 0 0}}
    set past {{-1.0 -0.0001001 0 0} {0.0 0 0 0} {1.0 0 0 0}}
    set entries [direct gnd_clamp {0.0001 0 0}]
    list [format %.4f [lindex [::ucpadmod::flow::IvErrors $::grid $within 1 $entries gnd_clamp] 1]] \
        [format %.4f [lindex [::ucpadmod::flow::IvErrors $::grid $past 1 $entries gnd_clamp] 1]]
} -result {0.9995 1.0005}

test models-1.4 {the worst row is found with unequal errors in both orders} -body {
    # Ratios 0.3 and 0.6 at -1 V and 1 V, then the other way round
    set entries [direct pullup {-0.01 0 0.01}]
    set first {{-1.0 -0.01015 0 0} {0.0 0 0 0} {1.0 0.0103 0 0}}
    set second {{-1.0 -0.0103 0 0} {0.0 0 0 0} {1.0 0.01015 0 0}}
    lmap rows [list $first $second] {
        lassign [::ucpadmod::flow::IvErrors $::grid $rows 1 $entries pullup] count ratio where
        list [format %.2f $ratio] [lindex $where 0]
    }
} -result {{0.60 1.0} {0.60 -1.0}}

test models-1.5 {each column is compared with its own entries} -body {
    # Column 3 holds 2 mA where the direct run has 1 mA
    set rows {{-1.0 0 0 0} {0.0 0 0 0} {1.0 0.001 0.001 0.002}}
    set entries [direct pulldown {0 0 0.001}]
    lmap column {1 2 3} {
        format %.2f [lindex [::ucpadmod::flow::IvErrors $::grid $rows $column $entries pulldown] 1]
    }
} -result {0.00 0.00 5.00}

test models-1.6 {a table with a row too few fails} -body {
    ::ucpadmod::flow::IvErrors $::grid {{-1.0 0 0 0} {0.0 0 0 0}} 1 [direct pulldown {0 0 0}] pulldown
} -returnCodes error -result {the written pulldown table has 2 rows, the grid 3}

test models-1.7 {a row off the grid fails} -body {
    ::ucpadmod::flow::IvErrors $::grid {{-1.0 0 0 0} {0.01 0 0 0} {1.0 0 0 0}} 1 \
        [direct pulldown {0 0 0}] pulldown
} -returnCodes error -result {row 1 of the written pulldown table is at 0.01 V, the grid's at 0.0 V}

test models-1.8 {a missing direct entry fails} -body {
    ::ucpadmod::flow::IvErrors $::grid {{-1.0 0 0 0} {0.0 0 0 0} {1.0 0 0 0}} 1 \
        [direct pulldown {0 0}] pulldown
} -returnCodes error -result {no direct iv.pulldown.2}

test models-1.9 {a garbled written current fails} -body {
    ::ucpadmod::flow::IvErrors $::grid {{-1.0 0 0 0} {0.0 x 0 0} {1.0 0 0 0}} 1 \
        [direct pulldown {0 0 0}] pulldown
} -returnCodes error -result {row 1 of the written pulldown table has no number in column 1}

# Fits whose OUT to PAD delays fall with the process coordinate: the
# logarithm of each delay is 0.5 - 0.2 p, so p = -0.5 is the weak corner
proc delay_fits {} {
    set surface [dict create terms {{0 0 0 0} {1 0 0 0}} coef {0.5 -0.2} d 4]
    set transition [lindex [dict get $::pad grids out_pad transition] 0]
    dict create band 3v3 models [dict create \
        out_pad.cell_rise.$transition.0 $surface out_pad.cell_fall.$transition.0 $surface]
}

set weak {process -0.5 vddio 2.97 vccd 1.60 temp 125}
set typical {process 0.1 vddio 3.30 vccd 1.775 temp 84}
set strong {process 0.5 vddio 3.63 vccd 1.95 temp -40}

test models-2.1 {the weak corner goes to min and the strong to max, in either order} -body {
    lmap {min max} [list $::weak $::strong $::strong $::weak] {
        set request [dict create typ $::typical min $min max $max]
        lassign [::ucpadmod::flow::Columns $::pad $request [delay_fits]] columns swapped
        list $swapped {*}[lmap column $columns {dict get $column corner process}]
    }
} -result {{0 0.1 -0.5 0.5} {1 0.1 -0.5 0.5}}

test models-2.2 {min and max of equal predicted delay are refused} -body {
    set request [dict create typ $::typical min $::weak max [dict replace $::weak vddio 3.0]]
    ::ucpadmod::flow::Columns $::pad $request [delay_fits]
} -returnCodes error -match glob -result {the min and max corners have the same predicted delay*}

test models-2.3 {a corner without a predicted delay is refused} -body {
    set request [dict create typ $::typical min $::weak max $::strong]
    ::ucpadmod::flow::Columns $::pad $request [dict create band 3v3 models {}]
} -returnCodes error -match glob -result {no predicted out_pad.cell_rise.*}

test models-3.1 {I-V rows hold each column's own entry at every grid voltage} -body {
    set columns {}
    foreach scale {1.0 2.0 3.0} {
        set values {}
        foreach k {0 1 2} {
            dict set values iv.pullup.$k [expr {$scale * $k}]
        }
        lappend columns [dict create values $values]
    }
    ::ucpadmod::flow::IvRows $::grid $columns pullup
} -result {{-1.0 0.0 0.0 0.0} {0.0 1.0 2.0 3.0} {1.0 2.0 4.0 6.0}}

test models-3.2 {I-V rows with an entry missing fail} -body {
    ::ucpadmod::flow::IvRows $::grid [list [dict create values {iv.pullup.0 0.0}]] pullup
} -returnCodes error -result {no predicted entry iv.pullup.1}

# Columns whose AC capacitances are all given
proc ac_columns {} {
    set columns {}
    foreach base {1.8 1.9 2.0} {
        set values {}
        foreach key {off_low off_high drive_low drive_high} step {0.0 0.1 0.2 0.3} {
            dict set values cap_ac.$key [expr {$base + $step}]
        }
        lappend columns [dict create values $values]
    }
    return $columns
}

test models-4.1 {C_comp is checked with the pad as input and as output in every column} -body {
    ::ucpadmod::flow::CcompModes [ac_columns]
} -result {{  driver off, PAD at VSSIO: 1.8000 1.9000 2.0000} {  driver off, PAD at VDDIO: 1.9000 2.0000 2.1000} {  driving low: 2.0000 2.1000 2.2000} {  driving high: 2.1000 2.2000 2.3000}}

test models-4.2 {a column without the output-mode capacitance fails} -body {
    set columns [ac_columns]
    lset columns 2 [dict create values [dict remove [dict get [lindex $columns 2] values] cap_ac.drive_high]]
    ::ucpadmod::flow::CcompModes $columns
} -returnCodes error -result {no predicted cap_ac.drive_high, so C_comp is not checked with the pad driving high}

test models-4.3 {a capacitance that is not positive fails} -body {
    set columns [ac_columns]
    lset columns 0 [dict create values [dict replace [dict get [lindex $columns 0] values] cap_ac.off_low -0.1]]
    ::ucpadmod::flow::CcompModes $columns
} -returnCodes error -result {the predicted cap_ac.off_low is not a positive capacitance: '-0.1'}

# Currents of each table as known functions of the table voltage g and
# the corner's VDDIO, made up for the test: a driver's tanh whose strength
# grows with VDDIO, and a clamp knee at 0.6 V below the table's 0 V
proc known {table g vddio} {
    set knee [expr {$g < -0.6 ? ($g + 0.6) / 2.0 : 0.0}]
    switch -- $table {
        pulldown { return [expr {0.02 * $vddio * tanh($g / 0.9) + $knee}] }
        pullup { return [expr {-0.015 * $vddio * tanh($g / 1.1) - $knee}] }
        gnd_clamp { return [expr {$knee - 1e-9 * $g}] }
        power_clamp { return [expr {-$knee + 2e-9 * $g}] }
    }
}

test models-5.1 {three corners of different VDDIO come back at every row of every column} -body {
    # Write the band's grid for VDDIO of 3.30, 2.97 and 3.63 V in typ, min
    # and max, read the file back and compare each row with the function
    # at that column's own VDDIO, to the writer's seven digits
    package require ucpadmod::ibis
    source tests/cases/ibis_sample.tcl
    set grid [::ucpadmod::band::iv_grid 3v3]
    set supplies {3.30 2.97 3.63}
    set columns {}
    foreach vddio $supplies {
        set values {}
        foreach table {pulldown pullup gnd_clamp power_clamp} {
            set k 0
            foreach g $grid {
                dict set values iv.$table.$k [known $table $g $vddio]
                incr k
            }
        }
        lappend columns [dict create values $values]
    }
    set data [sample_data]
    set model [lindex [dict get $data models] 0]
    dict set model voltage $supplies
    foreach table {pulldown pullup gnd_clamp power_clamp} {
        dict set model $table [::ucpadmod::flow::IvRows $grid $columns $table]
    }
    dict set data models [list $model]
    dict set data selector {name gpiov2_output models {{gpiov2_push_pull {push-pull, SLOW low}}}}
    set path [file join $::scratch heldout_1.ibs]
    ::ucpadmod::ibis::write $path $data
    set back [lindex [dict get [::ucpadmod::ibis::read $path] models] 0]
    set checked 0
    set wrong {}
    foreach table {pulldown pullup gnd_clamp power_clamp} {
        foreach row [dict get $back $table] g $grid {
            if {abs([lindex $row 0] - $g) > 1e-12} {
                lappend wrong "$table row at [lindex $row 0] V, grid $g V"
            }
            foreach column {1 2 3} vddio $supplies {
                set expected [known $table $g $vddio]
                set got [lindex $row $column]
                if {abs($got - $expected) > 1e-6 * abs($expected) + 1e-15} {
                    lappend wrong "$table $g V column $column: $got, expected $expected"
                }
                incr checked
            }
        }
    }
    list $checked $wrong
} -result {1200 {}}

# Write the sample file with the writer of a patched copy, and read it
# back with the unpatched reader
proc patched_sample {patch} {
    set copy [file join $::scratch fault_$patch]
    file delete -force $copy
    file mkdir [file join $copy lib ucpadmod]
    foreach part [glob -directory lib/ucpadmod ibis*.tcl] {
        file copy $part [file join $copy lib ucpadmod [file tail $part]]
    }
    exec patch -s -p1 -d $copy < tests/faults/$patch.patch
    set data [sample_data]
    set path [file join $copy heldout_1.ibs]
    namespace eval ::ucpadmod::ibis [list source [file join $copy lib ucpadmod ibis.tcl]]
    try {
        ::ucpadmod::ibis::write $path $data
    } finally {
        namespace eval ::ucpadmod::ibis [list source lib/ucpadmod/ibis.tcl]
    }
    list [lindex [dict get $data models] 0] [lindex [dict get [::ucpadmod::ibis::read $path] models] 0]
}

test models-6.1 {the current-units fault writes every current a thousand times too large} -body {
    lassign [patched_sample current_units] given back
    lmap table {pulldown pullup gnd_clamp power_clamp} {
        set row 20
        format %.3f [expr {[lindex [dict get $back $table] $row 2] / [lindex [dict get $given $table] $row 2]}]
    }
} -result {1000.000 1000.000 1000.000 1000.000}

test models-6.2 {the swap fault writes the pull-down table under [Pullup] and the pull-up table under [Pulldown]} -body {
    lassign [patched_sample pullup_pulldown_swapped] given back
    lmap {written source} {pullup pulldown pulldown pullup gnd_clamp gnd_clamp} {
        set a [lindex [dict get $back $written] 20 1]
        set b [lindex [dict get $given $source] 20 1]
        expr {abs($a - $b) <= 1e-6 * abs($b)}
    }
} -result {1 1 1}

test models-7.1 {a request 1 mV outside the band is refused and writes no file} -body {
    set out [file join $::scratch refused]
    file delete -force $out
    set code [catch {::ucpadmod::flow::ibis [list -request tests/cases/request_outside.tcl -out $out]} message]
    list $code [string match {*vddio 3.631 lies outside the 3v3 band's range 2.97 to 3.63*} $message] \
        [file exists $out]
} -result {1 1 0}

test models-7.2 {a request for a band not built or a mode not built is refused} -body {
    set request [dict replace [::ucpadmod::request::read requests/default_3v3.tcl] band 1v8 modes all]
    set band [catch {::ucpadmod::flow::CheckRequest $::pad $request} first]
    dict set request band 3v3
    dict set request modes {push_pull weak}
    set mode [catch {::ucpadmod::flow::CheckRequest $::pad $request} second]
    dict set request modes {push_pull}
    list $band $first $mode $second [::ucpadmod::flow::CheckRequest $::pad $request]
} -result {1 {the request names the 1v8 band; only the 3v3 band is built} 1 {the request names the mode weak, which is not built (push_pull)} {}}

# Refuse the temperatures between the two coldest training temperatures
set cold_refused {3v3 {{-40 1.25 ucpadmod:ibis:iv_cold}}}

test models-7.3 {a request with a corner in a refused interval is refused by its row and writes no file} -setup {
    set saved $::ucpadmod::band::refused
    set ::ucpadmod::band::refused $::cold_refused
} -body {
    puts "models: asking for a corner at -20 C with -40 C to 1.25 C refused"
    set out [file join $::scratch refused_cold]
    file delete -force $out
    set code [catch {::ucpadmod::flow::ibis [list -request tests/cases/request_cold.tcl -out $out]} message]
    list $code $message [file exists $out]
} -cleanup {
    set ::ucpadmod::band::refused $saved
} -result {1 {the request's max corner at -20 C lies in the temperature interval from -40 C to 1.25 C, where the I-V model misses and is not written (pending row ucpadmod:ibis:iv_cold)} 0}

test models-7.4 {a corner just inside a refused interval is refused, one at its end or just outside passes} -setup {
    set saved $::ucpadmod::band::refused
    set ::ucpadmod::band::refused $::cold_refused
} -body {
    set default [::ucpadmod::request::read requests/default_3v3.tcl]
    set results {}
    foreach {role temp} {typ 1.2 min -39.9 max 1.25 max 1.3 max -40} {
        set request [dict replace $default $role [dict replace [dict get $default $role] temp $temp]]
        if {[catch {::ucpadmod::flow::CheckRequest $::pad $request} message]} {
            lappend results $message
        } else {
            lappend results "$role at $temp C passes"
        }
    }
    join $results \n
} -cleanup {
    set ::ucpadmod::band::refused $saved
} -result {the request's typ corner at 1.2 C lies in the temperature interval from -40 C to 1.25 C, where the I-V model misses and is not written (pending row ucpadmod:ibis:iv_cold)
the request's min corner at -39.9 C lies in the temperature interval from -40 C to 1.25 C, where the I-V model misses and is not written (pending row ucpadmod:ibis:iv_cold)
max at 1.25 C passes
max at 1.3 C passes
max at -40 C passes}

test models-7.6 {a corner inside an interval with a process range is refused above its low end, and passes at it} -setup {
    set saved $::ucpadmod::band::refused
    set ::ucpadmod::band::refused {3v3 {{1.25 83.75 ucpadmod:ibis:iv_process_end {0.5 1}}}}
} -body {
    set default [::ucpadmod::request::read requests/default_3v3.tcl]
    set results {}
    foreach process {1 0.501 0.5} {
        set request [dict replace $default max [dict replace [dict get $default max] process $process temp 42.5]]
        if {[catch {::ucpadmod::flow::CheckRequest $::pad $request} message]} {
            lappend results $message
        } else {
            lappend results "p = $process passes"
        }
    }
    join $results \n
} -cleanup {
    set ::ucpadmod::band::refused $saved
} -result {the request's max corner at p = 1, 42.5 C lies in the temperature interval from 1.25 C to 83.75 C with the process coordinate above 0.5 and up to 1, where the I-V model misses and is not written (pending row ucpadmod:ibis:iv_process_end)
the request's max corner at p = 0.501, 42.5 C lies in the temperature interval from 1.25 C to 83.75 C with the process coordinate above 0.5 and up to 1, where the I-V model misses and is not written (pending row ucpadmod:ibis:iv_process_end)
p = 0.5 passes}

test models-7.7 {with the committed refused intervals the default request passes, and one with its typ corner at 12.7 C is refused by its row} -body {
    set default [::ucpadmod::request::read requests/default_3v3.tcl]
    set request [dict replace $default typ [dict replace [dict get $default typ] temp 12.7]]
    list [::ucpadmod::flow::CheckRequest $::pad $default] \
        [catch {::ucpadmod::flow::CheckRequest $::pad $request} message] $message
} -result {{} 1 {the request's typ corner at 12.7 C lies in the temperature interval from 1.25 C to 21.875 C, where the I-V model misses and is not written (pending row ucpadmod:ibis:iv_cool)}}

test models-7.5 {a garbled refused interval fails the request check} -setup {
    set saved $::ucpadmod::band::refused
    set ::ucpadmod::band::refused {3v3 {{1.25 -40 ucpadmod:ibis:iv_cold}}}
} -body {
    ::ucpadmod::flow::CheckRequest $::pad [::ucpadmod::request::read requests/default_3v3.tcl]
} -cleanup {
    set ::ucpadmod::band::refused $saved
} -returnCodes error -result {refused interval 1 of the 3v3 band runs from 1.25 C to -40 C, so its low end is not below its high end}

# A held-out triple and the notes that the writer gives its columns
set triple [dict create weak {process -0.304 vddio 3.401 vccd 1.682 temp 17.2} \
    typical {process 0.056 vddio 3.433 vccd 1.924 temp 33.6} \
    strong {process 0.561 vddio 3.243 vccd 1.942 temp 60.9}]
proc notes {typ min max} {
    set lines {}
    foreach label {typ min max} corner [list $typ $min $max] {
        lappend lines [format "%s: process %g, VDDIO %g V, VCCD %g V, %g C, delay 3.3 ns." $label \
            [dict get $corner process] [dict get $corner vddio] [dict get $corner vccd] [dict get $corner temp]]
    }
    join $lines \n
}

test models-8.1 {a file that the writer reordered gives each column the point that its notes name} -body {
    set t $::triple
    list [::ucpadmod::flow::WrittenColumns [notes [dict get $t typical] [dict get $t strong] [dict get $t weak]] $t] \
        [::ucpadmod::flow::WrittenColumns [notes [dict get $t typical] [dict get $t weak] [dict get $t strong]] $t]
} -result {{typical strong weak} {typical weak strong}}

test models-8.2 {each column of a reordered file is compared with the run at its own point, and with the request's roles it fails on a value} -body {
    # Direct pulldown currents of 1, 2 and 3 mA at 1 V at the three points
    set direct {}
    foreach role {weak typical strong} current {0.001 0.002 0.003} {
        dict set direct [::ucpadmod::characterise::corner_id [dict get $::triple $role]] \
            entries [direct pulldown [list 0 0 $current]]
    }
    # The writer put the strong point in min and the weak one in max
    set rows {{-1.0 0 0 0} {0.0 0 0 0} {1.0 0.002 0.003 0.001}}
    set t $::triple
    set written [::ucpadmod::flow::WrittenColumns [notes [dict get $t typical] [dict get $t strong] [dict get $t weak]] $t]
    lmap roles [list $written {typical weak strong}] {
        set ratios {}
        foreach column {1 2 3} entries [::ucpadmod::flow::ColumnEntries $roles $t $direct 1] {
            lappend ratios [format %.2f [lindex [::ucpadmod::flow::IvErrors {-1.0 0.0 1.0} $rows $column $entries pulldown] 1]]
        }
        set ratios
    }
} -result {{0.00 0.00 0.00} {0.00 10.00 10.00}}

test models-8.3 {notes without a column's corner, or with a point outside the triple, fail} -body {
    set t $::triple
    set moved [dict replace [dict get $t weak] temp 17.3]
    list [catch {::ucpadmod::flow::WrittenColumns "typ: process 0.056" $t} a] $a \
        [catch {::ucpadmod::flow::WrittenColumns [notes [dict get $t typical] $moved [dict get $t strong]] $t} b] $b \
        [catch {::ucpadmod::flow::WrittenColumns [notes [dict get $t typical] [dict get $t weak] [dict get $t weak]] $t} c] $c
} -result {1 {the written file's notes give no corner of its typ column} 1 {the min column of the written file is at process -0.304, VDDIO 3.401 V, VCCD 1.682 V, 17.3 C, which is not one point of the triple} 1 {the written file puts one point of the triple in two columns (typical, weak, weak)}}

test models-8.4 {a column whose point has no direct run fails} -body {
    ::ucpadmod::flow::ColumnEntries {typical weak strong} $::triple {} 2
} -returnCodes error -result {no direct run at the typical point of triple 2 (p+0.06_v3.43_c1.924_t+33.6)}

cleanupTests
