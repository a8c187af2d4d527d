# Clamp knees along the axes through tt, and the clamp tables off the training corners

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
cd $root
package require ucpadmod::flow
set ::ucpadmod::flow::root $root

# Corners along the process and temperature axes through tt, 3.30 V,
# 1.775 V, 42.5 C; the midpoints between the five temperatures of the
# clamp fit at that supply; and the midpoint of the coldest interval at
# two opposite corners of the box
set corners {}
foreach p {-1 -0.5 0 0.5 1} {
    lappend corners [dict create process $p vddio 3.30 vccd 1.775 temp 42.5]
}
foreach t {-40 1.25 83.75 125 -19.375 21.875 63.125 104.375} {
    lappend corners [dict create process 0 vddio 3.30 vccd 1.775 temp $t]
}
lappend corners {process -1 vddio 2.97 vccd 1.60 temp -19.375} {process 1 vddio 3.63 vccd 1.95 temp -19.375}

# Sweep both rails at every corner
set pad [::ucpadmod::flow::Pad]
set netlist [file normalize [::ucpadmod::flow::NetlistPath $pad]]
set grid [::ucpadmod::band::iv_grid 3v3]
set folder build/doc-runs/clampaxes
file delete -force $folder
file mkdir $folder
set jobs [::ucpadmod::characterise::jobs $pad push_pull $corners $folder $netlist iv {} {} $grid]
puts stderr "clampaxes: [llength $jobs] ngspice jobs in $folder"
set start [clock seconds]
::ucpadmod::run::pool_or_die [file join $folder jobs.txt] -workers [::ucpadmod::run::DefaultWorkers]
puts stderr "clampaxes: the runs took [expr {[clock seconds] - $start}] s"
set results [::ucpadmod::characterise::collect $folder]

# Print PAD's depth past its rail at fixed currents on the two axes
set levels {1e-4 1e-3 3e-3 1e-2 3e-2 1e-1}
foreach table {gnd_clamp power_clamp} {
    lassign [::ucpadmod::model::ClampRows 3v3 $table $grid] rows sign
    puts "$table: depth past the rail (V) at fixed currents (A), at 3.30 V and 1.775 V"
    puts [format "%-8s %-8s %s" process T [join [lmap level $levels {format %8s $level}] ""]]
    foreach corner [lrange $corners 0 8] {
        set id [::ucpadmod::characterise::corner_id $corner]
        set depths [::ucpadmod::model::ClampDepths [dict get $results $id entries] $table $rows $sign \
            $grid [lmap level $levels {expr {log($level)}}] $id]
        puts [format "%-8g %-8g %s" [dict get $corner process] [dict get $corner temp] \
            [join [lmap depth $depths {format %8.4f $depth}] ""]]
    }
}

# Compare the clamp tables of the committed training data with the runs
# at every corner that is not a training corner
set training [::ucpadmod::model::read_training $::ucpadmod::flow::training_file]
set fits [::ucpadmod::model::fit 3v3 $training]
puts ""
puts "Worst error of each clamp table's rows, as a ratio to the bound, off the training corners"
puts [format "%-30s %12s %12s" corner {[GND Clamp]} {[POWER Clamp]}]
foreach corner $corners {
    set id [::ucpadmod::characterise::corner_id $corner]
    if {[dict exists $training corners $id]} {
        continue
    }
    set predicted [::ucpadmod::model::predict $fits $corner]
    set line [format "%-30s" $id]
    foreach table {gnd_clamp power_clamp} {
        set worst 0.0
        set at ""
        for {set k 0} {$k < [llength $grid]} {incr k} {
            set direct [dict get $results $id entries iv.$table.$k]
            set ratio [expr {abs([dict get $predicted iv.$table.$k] - $direct) / [::ucpadmod::model::iv_bound $direct]}]
            if {$ratio > $worst} {
                set worst $ratio
                set at [lindex $grid $k]
            }
        }
        append line [format " %6.3f at %5s" $worst $at]
    }
    puts $line
}
