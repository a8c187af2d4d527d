# I-V entries against the value of gshunt

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
cd $root
package require ucpadmod::flow
set ::ucpadmod::flow::root $root

# Corners: the coldest training corner at the fast end, and the corner
# whose bias net needs the shunt
set corners {
    {process 1 vddio 3.63 vccd 1.95 temp -40}
    {process 0.5 vddio 3.63 vccd 1.95 temp 2}
}
set values {1e-13 1e-12 1e-11}
set pad [::ucpadmod::flow::Pad]
set netlist [file normalize [::ucpadmod::flow::NetlistPath $pad]]
set grid [::ucpadmod::band::iv_grid 3v3]
rename ::ucpadmod::characterise::iv_tolerances ::ucpadmod::characterise::iv_tolerances_deck
proc ::ucpadmod::characterise::iv_tolerances {} {
    return [dict replace [::ucpadmod::characterise::iv_tolerances_deck] gshunt $::gshunt]
}

# Write the jobs of every value, then run them in one pool
set all {}
foreach value $values {
    set ::gshunt $value
    set folder build/doc-runs/gshunt/$value
    file delete -force $folder
    file mkdir $folder
    foreach job [::ucpadmod::characterise::jobs $pad push_pull $corners $folder $netlist iv {} {} $grid] {
        lassign $job name run command
        lappend all [list $value/$name $run $command]
    }
}
::ucpadmod::run::write_jobs build/doc-runs/gshunt/jobs.txt $all
puts stderr "gshunt: [llength $all] ngspice jobs"
set pool [::ucpadmod::run::pool build/doc-runs/gshunt/jobs.txt \
    -workers [expr {[llength $argv] ? [lindex $argv 0] : [::ucpadmod::run::DefaultWorkers]}]]
set total 0.0
foreach {name seconds} [dict get $pool seconds] {
    set total [expr {$total + $seconds}]
}
puts stderr [format "gshunt: %.1f core-minutes" [expr {$total / 60.0}]]

# Collect each value with its own shunt allowance
set results [dict create]
foreach value $values {
    set ::gshunt $value
    foreach corner $corners {
        set id [::ucpadmod::characterise::corner_id $corner]
        set others {}
        foreach job [::ucpadmod::characterise::manifest build/doc-runs/gshunt/$value] {
            if {[::ucpadmod::characterise::corner_id [lindex [dict get $job corners] 0]] ne $id} {
                lappend others [dict get $job name]
            }
        }
        if {[catch {::ucpadmod::characterise::collect build/doc-runs/gshunt/$value $others} collected]} {
            puts stderr "gshunt: $id at $value S does not collect: [lindex [split $collected \n] 1]"
            continue
        }
        dict set results $value $id [dict get $collected $id]
    }
}

# Compare every I-V entry with that of the deck's value, as a ratio to its bound
puts "| corner | gshunt (S) | \[Pulldown\] | \[GND Clamp\] | \[Pullup\] | \[POWER Clamp\] |"
puts "|---|---|---|---|---|---|"
foreach corner $corners {
    set id [::ucpadmod::characterise::corner_id $corner]
    set reference [dict get $results 1e-12 $id entries]
    foreach value {1e-13 1e-11} {
        if {![dict exists $results $value $id]} {
            puts "| $id | $value | no convergence | | | |"
            continue
        }
        set entries [dict get $results $value $id entries]
        set cells {}
        foreach table {pulldown gnd_clamp pullup power_clamp} {
            set worst 0.0
            set at ""
            for {set k 0} {$k < [llength $grid]} {incr k} {
                set a [dict get $reference iv.$table.$k]
                set ratio [expr {abs([dict get $entries iv.$table.$k] - $a) / [::ucpadmod::model::iv_bound $a]}]
                if {$ratio > $worst} {
                    set worst $ratio
                    set at [lindex $grid $k]
                }
            }
            lappend cells [format "%.4f at %s V" $worst $at]
        }
        puts "| $id | $value | [join $cells { | }] |"
    }
}
