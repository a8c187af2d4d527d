# Time-step runs of the method document with trtol

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ucpadmod::pad
package require ucpadmod::decks
package require ucpadmod::characterise
package require ucpadmod::measure
package require ucpadmod::run
package require ucpadmod::netlist

# Take the fastest PAD edge into the lightest load on IN, at tt, 25 C
set corner [dict create process 0 vddio 3.30 vccd 1.80 temp 25]
set transition 0.01
set load 0.01
set mode push_pull

# Largest time step (s), reltol and trtol of each row
set rows {
    {2e-12 1e-4 7}
    {1e-11 1e-4 7}
    {2e-11 1e-4 7}
    {1e-10 1e-4 7}
    {1e-10 1e-4 1}
    {1e-10 1e-4 0.3}
}

# Print an RST list table
proc list_table {headings rows} {
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts ""
    foreach row [linsert $rows 0 $headings] {
        set mark "* -"
        foreach cell $row {
            puts "   $mark $cell"
            set mark "  -"
        }
    }
}

# Group digits by thousands
proc thousands {count} {
    set text $count
    while {[regsub {^(\d+)(\d{3})} $text {\1,\2} text]} {}
    return $text
}

# Set reltol in the text of a filled arcs.sp deck
proc set_reltol {path reltol} {
    set f [open $path]
    set text [read $f]
    close $f
    # The template fixes reltol on its Gear option line, and only there
    set count [regsub -all {\mreltol=1e-4\M} $text "reltol=$reltol" text]
    if {$count != 1} {
        error "$path: $count option lines with reltol=1e-4, expected one"
    }
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Measure one run: time points and the two IN edges
proc measure_run {run edges} {
    set log [file join $run ngspice.log]
    ::ucpadmod::measure::check_log $log 0
    set stop [dict get [lindex $edges end] end]
    lassign [::ucpadmod::measure::read_wrdata [file join $run wave0.dat] 4 $stop] \
        time pad in vddio vccd
    set measured [::ucpadmod::measure::edges $time $pad $in \
        [lindex $vddio end] [lindex $vccd end] $edges]

    # Cross-check the first rise with ngspice's meas
    set meas [::ucpadmod::measure::meas_values $log ucpadmod_meas_rise]
    if {[llength $meas] != 1} {
        error "$log: [llength $meas] meas results, expected one"
    }
    ::ucpadmod::measure::cross_check [dict get [lindex $measured 0] delay] [lindex $meas 0]

    set result [dict create points [llength $time]]
    foreach m $measured {
        set direction [dict get $m direction]
        dict set result ${direction}_delay [dict get $m delay]
        dict set result ${direction}_transition [dict get $m transition]
    }
    foreach key {rise_delay rise_transition fall_transition} {
        if {![dict exists $result $key]} {
            error "$run: no $key measured"
        }
    }
    return $result
}

proc main {root corner transition load mode rows} {
    cd $root
    set start [clock milliseconds]

    # Load the pad and the netlist of the netlist stage
    set pad [::ucpadmod::pad::load [file join pads sky130_fd_io__top_gpiov2.tcl]]
    set netlist [file normalize [file join build netlist [dict get $pad cell].spice]]
    if {![file readable $netlist]} {
        error "netlist not found: $netlist (run bin/ucpadmod netlist)"
    }
    set models [::ucpadmod::decks::models $pad]
    set ports [::ucpadmod::pad::kit_ports $pad]
    set folder [file normalize [file join build doc-runs trtol]]
    file delete -force $folder
    file mkdir $folder
    puts "timestep: netlist $netlist, sha256 [::ucpadmod::netlist::hash $netlist]"

    # Write one arcs.sp deck a row, as the characterisation writes it
    set signals [::ucpadmod::decks::mode_signals $pad $mode 0]
    set window [list ::ucpadmod::characterise::pad_in_window $load]
    set edges [::ucpadmod::decks::edges [list $transition] $window]
    set jobs {}
    set names {}
    foreach row $rows {
        lassign $row tmax reltol trtol
        set name [format "tmax_%gps_reltol_%s_trtol_%s" [expr {$tmax * 1e12}] $reltol $trtol]
        lappend jobs [::ucpadmod::characterise::Deck $pad $ports arcs.sp $folder $name \
            [list $corner] $models $netlist $signals [dict create CLOAD ${load}p] $edges $tmax]
        set_reltol [file join $folder $name deck.sp] "$reltol trtol=$trtol"
        lappend names $name
        puts "timestep: wrote $name/deck.sp (largest step [format %g $tmax] s, reltol $reltol)"
    }
    set jobfile [::ucpadmod::run::write_jobs [file join $folder jobs.txt] $jobs]

    # Run every deck at once, one ngspice thread each
    ::ucpadmod::run::pool_or_die $jobfile -workers [llength $jobs]

    # Measure each run
    set results {}
    foreach name $names {
        set result [measure_run [file join $folder $name] $edges]
        puts [format "timestep: %s: %d time points, IN rise delay %.5f ns, rise %.2f ps, fall %.2f ps" \
            $name [dict get $result points] [expr {[dict get $result rise_delay] * 1e9}] \
            [expr {[dict get $result rise_transition] * 1e12}] \
            [expr {[dict get $result fall_transition] * 1e12}]]
        lappend results $result
    }

    # Print the table
    set table {}
    foreach row $rows result $results {
        lassign $row tmax reltol trtol
        lappend table [list [format "%g ps" [expr {$tmax * 1e12}]] $reltol \
            [thousands [dict get $result points]] \
            [format %.5f [expr {[dict get $result rise_delay] * 1e9}]] \
            [format %.2f [expr {[dict get $result rise_transition] * 1e12}]] \
            [format %.2f [expr {[dict get $result fall_transition] * 1e12}]]]
    }
    puts ""
    list_table {{Largest step} reltol {Time points} {IN rise delay (ns)}
        {IN rise transition (ps)} {IN fall transition (ps)}} $table
    puts ""
    puts [format "timestep: done in %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[catch {main $root $corner $transition $load $mode $rows} message]} {
    puts stderr "timestep: $message"
    exit 1
}
exit 0
