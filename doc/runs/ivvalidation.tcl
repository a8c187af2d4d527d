# I-V model at the validation corners

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
cd $root
package require ucpadmod::flow
set ::ucpadmod::flow::root $root

# Fit the committed model and read the validation runs
set training [::ucpadmod::model::read_training $::ucpadmod::flow::training_file]
set fits [::ucpadmod::model::fit 3v3 $training]
set grid [dict get $training header iv_grid]
set path build/doc-runs/ivsets/validation/results.tcl
if {![file exists $path]} {
    error "no validation runs in $path; run tclsh doc/runs/ivsets.tcl validation"
}
set runs [dict get [::ucpadmod::model::read_training $path] corners]
set drawn [::ucpadmod::band::validation 3v3 12 $::ucpadmod::band::validation_seed \
    [::ucpadmod::band::candidate_levels 3v3]]
set levels [::ucpadmod::band::training_temperatures 3v3]
set tables {pulldown gnd_clamp pullup power_clamp}

# Interval between training temperatures that holds a temperature
proc interval {levels t} {
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        if {$t > $low && $t < $high} {
            return [list $low $high]
        }
    }
    return {}
}

# Judge every row of every table at every drawn corner
puts "| corner | process | VDDIO (V) | VCCD (V) | T (C) | [join [lmap t $tables {string cat "\[$t\]"}] { | }] |"
puts "|---|---|---|---|---|[string repeat ---| [llength $tables]]"
set worst [dict create]
set misses {}
set missing {}
foreach corner $drawn {
    set name [dict get $corner name]
    set id [::ucpadmod::characterise::corner_id $corner]
    if {![dict exists $runs $id]} {
        lappend missing $name
        puts "| $name | [dict get $corner process] | [dict get $corner vddio] | [dict get $corner vccd] | [dict get $corner temp] | [join [lrepeat [llength $tables] {no run}] { | }] |"
        continue
    }
    set entries [dict get $runs $id entries]
    set predicted [::ucpadmod::model::predict $fits [dict remove $corner name]]
    set cells {}
    foreach table $tables {
        set result {0.0 {}}
        for {set k 0} {$k < [llength $grid]} {incr k} {
            if {![dict exists $entries iv.$table.$k]} {
                error "validation corner $name has no direct entry iv.$table.$k"
            }
            set direct [dict get $entries iv.$table.$k]
            set ratio [expr {abs([dict get $predicted iv.$table.$k] - $direct) / [::ucpadmod::model::iv_bound $direct]}]
            if {$ratio > [lindex $result 0]} {
                set result [list $ratio [lindex $grid $k] [dict get $predicted iv.$table.$k] $direct]
            }
        }
        lassign $result ratio voltage
        lappend cells [format "%.3f at %s V" $ratio $voltage]
        if {![dict exists $worst $table] || $ratio > [lindex [dict get $worst $table] 0]} {
            dict set worst $table [concat $result $name]
        }
        if {$ratio > 1.0} {
            lappend misses [list $table $name $corner {*}$result [interval $levels [dict get $corner temp]]]
        }
    }
    puts [format "| %s | %.3f | %.3f | %.3f | %.1f | %s |" $name [dict get $corner process] \
        [dict get $corner vddio] [dict get $corner vccd] [dict get $corner temp] [join $cells { | }]]
}
puts ""
puts "Worst of each table:"
foreach table $tables {
    if {[dict exists $worst $table]} {
        lassign [dict get $worst $table] ratio voltage written direct name
        puts [format "  %-12s %.3f at %s V at %s (written %.6g A, ngspice %.6g A)" $table $ratio $voltage $name $written $direct]
    }
}
puts ""
puts "Misses (ratio above 1), with the interval between training temperatures that holds each:"
foreach miss $misses {
    lassign $miss table name corner ratio voltage written direct interval
    puts [format "  %s %s (p %.3f, %.3f V, %.3f V, %.1f C) %.3f at %s V, written %.6g A, ngspice %.6g A, interval %s" \
        $table $name [dict get $corner process] [dict get $corner vddio] [dict get $corner vccd] \
        [dict get $corner temp] $ratio $voltage $written $direct $interval]
}
if {[llength $missing]} {
    puts "Corners without a run of both jobs: [join $missing {, }]"
}
