# I-V jobs at a named set of corners

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
cd $root
package require ucpadmod::flow
set ::ucpadmod::flow::root $root

# Corners of each set. failing: the three corners whose jobs failed on the
# deck with the input buffer enabled. cold: twelve corners from -10 C to
# 15 C over process and both supplies, each pair of temperatures at
# opposite corners of the supply box. probes: the axes through tt and the
# midpoints between the clamp fit's temperatures (development data).
# coldlevel: a candidate temperature level in the coldest interval.
# validation: the validation draw of the band.
proc corners {set} {
    switch -- $set {
        failing {
            return {
                {process 0 vddio 3.30 vccd 1.80 temp 0}
                {process 0 vddio 3.30 vccd 1.80 temp 5}
                {process 0.5 vddio 3.63 vccd 1.95 temp 2}
            }
        }
        cold {
            set result {}
            foreach t {-10 -7.7 -5.5 -3.2 -0.9 1.4 3.6 5.9 8.2 10.5 12.7 15} \
                    p {-1 1 -0.5 0.5 0 -1 1 -0.5 0.5 0 -1 1} \
                    v {2.97 3.63 3.63 2.97 3.30 3.63 2.97 2.97 3.63 3.30 3.63 2.97} \
                    c {1.60 1.95 1.60 1.95 1.775 1.95 1.60 1.95 1.60 1.775 1.60 1.95} {
                lappend result [dict create process $p vddio $v vccd $c temp $t]
            }
            return $result
        }
        probes {
            set result {}
            foreach p {-1 -0.5 0 0.5 1} {
                lappend result [dict create process $p vddio 3.30 vccd 1.775 temp 42.5]
            }
            foreach t {-40 1.25 83.75 125 -19.375 21.875 63.125 104.375} {
                lappend result [dict create process 0 vddio 3.30 vccd 1.775 temp $t]
            }
            lappend result {process -1 vddio 2.97 vccd 1.60 temp -19.375} \
                {process 1 vddio 3.63 vccd 1.95 temp -19.375}
            return $result
        }
        coldlevel {
            # Half of the box corners and the centre at the midpoint of the
            # coldest interval of the clamp fit's temperatures
            set result {}
            foreach {p v c} {-1 2.97 1.60  1 3.63 1.60  1 2.97 1.95  -1 3.63 1.95  0 3.30 1.775} {
                lappend result [dict create process $p vddio $v vccd $c temp -19.375]
            }
            return $result
        }
        validation {
            return [lmap corner [::ucpadmod::band::validation 3v3 12 \
                    $::ucpadmod::band::validation_seed [::ucpadmod::band::candidate_levels 3v3]] {
                dict remove $corner name
            }]
        }
    }
    error "no set '$set' (failing, cold, probes, coldlevel or validation)"
}

# Run the jobs of the set, each job on its own
set set [lindex $argv 0]
set workers [expr {[llength $argv] > 1 ? [lindex $argv 1] : [::ucpadmod::run::DefaultWorkers]}]
set pad [::ucpadmod::flow::Pad]
set netlist [file normalize [::ucpadmod::flow::NetlistPath $pad]]
set grid [::ucpadmod::band::iv_grid 3v3]
set folder build/doc-runs/ivsets/$set
file delete -force $folder
file mkdir $folder
set list [corners $set]
set jobs [::ucpadmod::characterise::jobs $pad push_pull $list $folder $netlist iv {} {} $grid]
puts stderr "ivsets: [llength $list] corners, [llength $jobs] ngspice jobs in $folder"
set start [clock seconds]
set pool [::ucpadmod::run::pool [file join $folder jobs.txt] -workers $workers]
set seconds [expr {[clock seconds] - $start}]
set total 0.0
foreach {name value} [dict get $pool seconds] {
    set total [expr {$total + $value}]
}
puts stderr [format "ivsets: the runs took %d s on %d workers, %.1f core-minutes" $seconds $workers [expr {$total / 60.0}]]

# Report each job's steppings and whether it collects
puts "| job | corner | gmin steppings | transient op after the start | collects |"
puts "|---|---|---|---|---|"
set ok {}
foreach job [::ucpadmod::characterise::manifest $folder] {
    set name [dict get $job name]
    set text [::ucpadmod::measure::ReadLog [file join $folder $name ngspice.log]]
    set begin [string first "ucpadmod started" $text]
    set after [expr {$begin < 0 ? "no start" : [regexp -all {Transient op started} [string range $text $begin end]]}]
    set steppings [regexp -all {Starting dynamic gmin stepping} $text]
    set others [lmap other [::ucpadmod::characterise::manifest $folder] {
        expr {[dict get $other name] eq $name ? [continue] : [dict get $other name]}
    }]
    set collects [expr {[catch {::ucpadmod::characterise::collect $folder $others} message] ? "no: [lindex [split $message \n] 1]" : "yes"}]
    if {$collects eq "yes"} {
        lappend ok $name
    }
    puts "| $name | [::ucpadmod::characterise::corner_id [lindex [dict get $job corners] 0]] | $steppings | $after | $collects |"
}

# Keep the entries of every corner whose jobs both collect
set failed [lmap job [::ucpadmod::characterise::manifest $folder] {
    expr {[dict get $job name] in $ok ? [continue] : [dict get $job name]}
}]
set results [::ucpadmod::characterise::collect $folder $failed]
::ucpadmod::model::write_training [file join $folder results.tcl] [dict create set $set] $results
puts stderr "ivsets: [dict size $results] corners collected into [file join $folder results.tcl]"
