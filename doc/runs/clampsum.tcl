# Clamp tables' sum at every row of the held-out runs, own side or not

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
cd $root
package require ucpadmod::flow
set ::ucpadmod::flow::root $root

set pad [::ucpadmod::flow::Pad]
set netlist [file normalize [::ucpadmod::flow::NetlistPath $pad]]
puts "Worst ratio of the clamp tables' sum to the bound, as a simulator reads the other table"
puts [format "%-30s %-10s %s" point rows worst]
foreach i {1 2} {
    set plan [::ucpadmod::flow::HeldoutPlan $pad $i $netlist]
    set cache [dict get $plan cache]
    if {![file exists [dict get $plan results_file]]} {
        error "no direct runs of held-out triple $i in $cache; run bin/ucpadmod heldout -triples all"
    }

    # Parse each point's two jobs again for the tables and PAD's current
    set points [dict create]
    foreach job [::ucpadmod::characterise::manifest $cache] {
        set corner [lindex [dict get $job corners] 0]
        set id [::ucpadmod::characterise::corner_id $corner]
        set run [file join $cache [dict get $job name]]
        set text [::ucpadmod::measure::ReadLog [file join $run ngspice.log]]
        set start [string first "ucpadmod started" $text]
        lassign [::ucpadmod::characterise::IvTables $run [dict get $job grid] [dict get $job rail] \
            $corner [dict get $job devices] [::ucpadmod::characterise::iv_shunt_points $text $start]] \
            entries sweeps
        dict set points $id corner $corner
        dict set points $id grid [dict get $job grid]
        dict set points $id [dict get $job rail] [dict get $sweeps off pin]
        dict for {key value} $entries {
            dict set points $id entries $key $value
        }
    }

    # Judge every row, then only the rows on each table's own side
    dict for {id point} $points {
        set grid [dict get $point grid]
        set vddio [dict get $point corner vddio]
        set tables {}
        foreach table {gnd_clamp power_clamp} {
            set values {}
            for {set k 0} {$k < [llength $grid]} {incr k} {
                lappend values [dict get $point entries iv.$table.$k]
            }
            lappend tables $values
        }
        lassign $tables ground power
        set worst {0.0 {}}
        foreach own [list $ground $power] other [list $power $ground] sweep \
                [list [dict get $point vssio] [dict get $point vddio]] label {VSSIO VDDIO} {
            foreach v $grid mine $own current $sweep {
                set u [expr {$vddio - $v}]
                if {$u < [lindex $grid 0] || $u > [lindex $grid end]} {
                    continue
                }
                set sum [expr {$mine + [::ucpadmod::measure::value_at $grid $other $u]}]
                set ratio [expr {abs($sum - $current) / max(0.05 * abs($current), 2e-4)}]
                if {$ratio > [lindex $worst 0]} {
                    set worst [list $ratio [format "%s V against %s: tables %.4g A, PAD %.4g A" \
                        $v $label $sum $current]]
                }
            }
        }
        lassign [::ucpadmod::measure::clamp_sum $grid $vddio $ground $power \
            [dict get $point vssio] [dict get $point vddio]] own
        puts [format "%-30s every      %.3f at %s" $id {*}$worst]
        puts [format "%-30s own side   %.3f" $id $own]
    }
}
