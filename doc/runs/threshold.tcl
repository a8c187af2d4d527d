# Capacitance-threshold runs of the netlist document

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ucpadmod::pad
package require ucpadmod::netlist
package require ucpadmod::decks
package require ucpadmod::characterise
package require ucpadmod::measure
package require ucpadmod::run

# Thresholds of the rows, in fF
set thresholds {0.01 0.1 0.3 1}

# Drive OUT up and down once at the fastest transition into 0.01 pF, at tt, 25 C
set corner [dict create process 0 vddio 3.30 vccd 1.80 temp 25]
set transition 0.01
set external 0.01
set tmax 1e-10
set mode push_pull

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

# Write a flat netlist at each threshold from the .ext files of one extraction
proc write_netlists {pad folder thresholds} {
    set kit [dict get $pad kit]
    set rc [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    set f [open [file join $folder thresholds.tcl] w]
    puts $f "drc off"
    puts $f "crashbackups stop"
    puts $f "load [dict get $pad cell]"
    puts $f "extract path ."
    puts $f "ext2spice hierarchy off"
    puts $f "ext2spice subcircuit top on"
    puts $f "ext2spice format ngspice"
    foreach threshold $thresholds {
        puts $f "ext2spice cthresh $threshold"
        puts $f "ext2spice -o c_$threshold.spice"
    }
    puts $f "quit -noprompt"
    close $f

    # Run Magic in the extraction's folder, where it finds the .ext files
    set here [pwd]
    cd $folder
    set code [catch {exec magic -dnull -noconsole -rcfile $rc thresholds.tcl >& thresholds.log} message]
    cd $here
    if {$code} {
        error "Magic failed, see [file join $folder thresholds.log]: $message"
    }
    set paths {}
    foreach threshold $thresholds {
        set path [file join $folder c_$threshold.spice]
        if {![file exists $path]} {
            error "Magic wrote no c_$threshold.spice, see [file join $folder thresholds.log]"
        }
        dict set paths $threshold $path
    }
    return $paths
}

# Measure one run: both OUT to PAD delays and the PAD rise
proc measure_run {run edges} {
    set log [file join $run ngspice.log]
    ::ucpadmod::measure::check_log $log 0
    set stop [dict get [lindex $edges end] end]
    lassign [::ucpadmod::measure::read_wrdata [file join $run wave0.dat] 4 $stop] \
        time out pad vddio vccd
    set measured [::ucpadmod::measure::edges $time $out $pad \
        [lindex $vccd end] [lindex $vddio end] $edges]

    # Cross-check the first rise with ngspice's meas
    set meas [::ucpadmod::measure::meas_values $log ucpadmod_meas_rise]
    if {[llength $meas] != 1} {
        error "$log: [llength $meas] meas results, expected one"
    }
    ::ucpadmod::measure::cross_check [dict get [lindex $measured 0] delay] [lindex $meas 0]

    set result {}
    foreach m $measured {
        set direction [dict get $m direction]
        dict set result ${direction}_delay [dict get $m delay]
        dict set result ${direction}_transition [dict get $m transition]
    }
    foreach key {rise_delay fall_delay rise_transition} {
        if {![dict exists $result $key]} {
            error "$run: no $key measured"
        }
    }
    return $result
}

proc main {root thresholds corner transition external tmax mode} {
    cd $root
    set start [clock milliseconds]
    set pad [::ucpadmod::pad::load [file join pads sky130_fd_io__top_gpiov2.tcl]]
    set folder [file normalize [file join build doc-runs threshold]]
    file delete -force $folder
    file mkdir $folder

    # Extract the pad once, as the netlist stage does
    set magic [file join $folder magic]
    ::ucpadmod::netlist::extract $pad $magic
    set raw [write_netlists $pad $magic $thresholds]
    puts "threshold: wrote Magic's flat netlists at [join $thresholds {, }] fF"

    # Prepare each netlist; a refusal is a result of its row
    set rows [dict create]
    foreach threshold $thresholds {
        set threshold_pad [dict replace $pad cthresh $threshold]
        set netlist [file join $folder netlist_$threshold.spice]
        if {[catch {::ucpadmod::netlist::prepare $threshold_pad [dict get $raw $threshold] $netlist} report]} {
            puts "threshold: $threshold fF: the netlist stage refused the netlist: $report"
            dict set rows $threshold refused $report
            continue
        }
        dict set rows $threshold netlist $netlist
        dict set rows $threshold capacitors [dict get $report merged]
        dict set rows $threshold capacitance [dict get $report capacitance_ff]
        puts [format "threshold: %s fF: %d capacitors, %.1f fF, sha256 %s" $threshold \
            [dict get $report merged] [dict get $report capacitance_ff] \
            [string range [::ucpadmod::netlist::hash $netlist] 0 15]]
    }

    # Check the pad's own threshold against the extraction's netlist
    set own [dict get $pad cthresh]
    if {[dict exists $rows $own netlist]} {
        set reference [file join $folder netlist_reference.spice]
        ::ucpadmod::netlist::prepare $pad [file join $magic c_thresh.spice] $reference
        if {[::ucpadmod::netlist::hash $reference] ne [::ucpadmod::netlist::hash [dict get $rows $own netlist]]} {
            error "the $own fF netlist differs from the one that the extraction wrote at that threshold"
        }
        puts "threshold: the $own fF netlist is the extraction's own, byte for byte"

        # Compare it with the netlist stage's, for the record
        set stage [file join build netlist [dict get $pad cell].spice]
        if {[file readable $stage]} {
            set same [expr {[::ucpadmod::netlist::hash $stage] eq [::ucpadmod::netlist::hash $reference]}]
            puts "threshold: the $own fF netlist [expr {$same ? "is" : "differs from"}] $stage"
        }
    }

    # Write one vt.sp deck a prepared netlist, as the characterisation writes it
    set models [::ucpadmod::decks::models $pad]
    set ports [::ucpadmod::pad::kit_ports $pad]
    set signals [::ucpadmod::decks::mode_signals $pad $mode 1]
    set window [list ::ucpadmod::characterise::out_pad_window $external]
    set edges [::ucpadmod::decks::edges [list $transition] $window]
    set jobs {}
    dict for {threshold row} $rows {
        if {![dict exists $row netlist]} {
            continue
        }
        set name cthresh_$threshold
        lappend jobs [::ucpadmod::characterise::Deck $pad $ports vt.sp $folder $name \
            [list $corner] $models [file normalize [dict get $row netlist]] $signals \
            [dict create CLOAD ${external}p] $edges $tmax]
        dict set rows $threshold run [file join $folder $name]
        dict set rows $threshold job $name
    }

    # Run every deck at once, one ngspice thread each
    set failed {}
    if {[llength $jobs]} {
        set jobfile [::ucpadmod::run::write_jobs [file join $folder jobs.txt] $jobs]
        set pool [::ucpadmod::run::pool $jobfile -workers [llength $jobs]]
        set failed [dict get $pool failed]
    }

    # Measure each run; a failed run fails its row and the script
    set broken 0
    dict for {threshold row} $rows {
        if {![dict exists $row run]} {
            continue
        }
        set name [dict get $row job]
        dict set rows $threshold seconds [dict get $pool seconds $name]
        if {[catch {measure_run [dict get $row run] $edges} result]} {
            dict set rows $threshold failed $result
            incr broken
            puts "threshold: $threshold fF: $result"
            continue
        }
        if {$name in $failed} {
            dict set rows $threshold failed "ngspice exited with an error, see [dict get $row run]"
            incr broken
            continue
        }
        dict set rows $threshold result $result
        puts [format "threshold: %s fF: %.0f s, rise delay %.3f ns, fall delay %.3f ns, PAD rise %.3f ns" \
            $threshold [dict get $rows $threshold seconds] \
            [expr {[dict get $result rise_delay] * 1e9}] [expr {[dict get $result fall_delay] * 1e9}] \
            [expr {[dict get $result rise_transition] * 1e9}]]
    }

    # Print the table
    set table {}
    dict for {threshold row} $rows {
        if {[dict exists $row refused]} {
            lappend table [list $threshold "refused by the netlist stage: [dict get $row refused]" \
                "not run" "not run" "not run" "not run" "not run"]
        } elseif {[dict exists $row failed]} {
            lappend table [list $threshold [thousands [dict get $row capacitors]] \
                [thousands [format %.0f [dict get $row capacitance]]] \
                [format %.0f [dict get $row seconds]] \
                "failed: [dict get $row failed]" failed failed]
        } else {
            set result [dict get $row result]
            lappend table [list $threshold [thousands [dict get $row capacitors]] \
                [thousands [format %.0f [dict get $row capacitance]]] \
                [format %.0f [dict get $row seconds]] \
                [format %.3f [expr {[dict get $result rise_delay] * 1e9}]] \
                [format %.3f [expr {[dict get $result fall_delay] * 1e9}]] \
                [format %.3f [expr {[dict get $result rise_transition] * 1e9}]]]
        }
    }
    puts ""
    list_table {{Threshold (fF)} Capacitors {Capacitance (fF)} {Run time (s)}
        {Rise delay (ns)} {Fall delay (ns)} {PAD rise, 20 % to 80 % (ns)}} $table
    puts ""
    puts [format "threshold: done in %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {$broken} {
        error "$broken of [llength $jobs] runs failed"
    }
}

if {[catch {main $root $thresholds $corner $transition $external $tmax $mode} message]} {
    puts stderr "threshold: $message"
    exit 1
}
exit 0
