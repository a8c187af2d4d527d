# The rails' missing current of the earlier deck, with every signal input sensed

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ucpadmod::pad
package require ucpadmod::band
package require ucpadmod::decks
package require ucpadmod::characterise
package require ucpadmod::measure
package require ucpadmod::run

set mode push_pull
set pad [::ucpadmod::pad::load [file join $root pads sky130_fd_io__top_gpiov2.tcl]]
set ports [::ucpadmod::pad::kit_ports $pad]
set models [::ucpadmod::decks::models $pad]
set netlist [file join $root build netlist sky130_fd_io__top_gpiov2.spice]
set grid [::ucpadmod::band::iv_grid 3v3]
set folder [file join $root build doc-runs rails]
set run [file join $folder vddio]
# With -reuse, measure the run already in the folder again
if {[lindex $argv 0] ne "-reuse"} {
    file delete -force $folder
    file mkdir $run

    # The job against VDDIO at the corner whose rails returned 2.8 uA less
    # than PAD took, as decks/iv.sp of commit 349a3c9 writes it, with the
    # signal inputs on sense sources whose currents are written beside
    set corner {process 1 vddio 2.97 vccd 1.6 temp -40}
    set f [open [file join $run .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck"
    close $f
    set template [exec git -C $root show 349a3c9:decks/iv.sp]
    set points {}
    set k 0
    foreach v $grid {
        lappend points $k $v
        incr k
    }
    lassign [::ucpadmod::decks::corner_fields [list $corner] "" iv] direction fields
    set vddio [dict get $corner vddio]
    set fields [lmap item $fields {
        dict set item WAVE iv0
        dict set item OUT_LEVEL [dict get $corner vccd]
        dict set item FINE_START [::ucpadmod::characterise::grid_index $grid [expr {$vddio - 2.6}]]
        dict set item FINE_STOP [::ucpadmod::characterise::grid_index $grid [expr {$vddio - 0.4}]]
        dict set item FINE_STEP 0.2
    }]
    set signals [::ucpadmod::decks::mode_signals $pad $mode 1]
    dict set signals OE_N oen
    set sources {}
    foreach port {{DM[0]} SLOW INP_DIS} {
        set node s_[string tolower [string map {[ "" ] ""} $port]]
        dict set signals $port $node
        lappend sources "v$node $node 0 dc 0"
    }
    set common [dict create MODELS ".lib \"$models\" $direction" NETLIST $netlist \
        VDDIO $vddio VCCD [dict get $corner vccd] REFERENCE "v(vddio) - " \
        GRID [join $points ", "] OPTIONS reltol=3e-3 \
        ZERO [lsearch -exact -real $grid 0.0] LAST [expr {[llength $grid] - 1}] \
        OP_INDEX [lsearch -exact -real $grid 1.0] \
        INSTANCE [join [concat $sources [list [::ucpadmod::decks::instance $pad $signals $ports vss]]] \n]]
    set path [file join $run template.sp]
    set f [open $path w]
    puts $f $template
    close $f
    set text [::ucpadmod::decks::fill $path $common $fields]
    file delete $path
    set sensed "i(vout) i(voen) i(vs_dm0) i(vs_slow) i(vs_inp_dis)"
    regsub {(?n)^(wrdata iv0_off_up\.dat .*)$} $text "\\1\nwrdata iv0_off_up_inputs.dat $sensed" text
    set f [open [file join $run deck.sp] w]
    puts -nonewline $f $text
    close $f
    ::ucpadmod::run::write_jobs [file join $folder jobs.txt] [list [list vddio $run "ngspice -b deck.sp > ngspice.log 2>&1"]]
    ::ucpadmod::run::pool_or_die [file join $folder jobs.txt] -workers 1
}

# Report the fallbacks and, at each point of the disabled sweep, what the
# rails miss and what the signal inputs take
set f [open [file join $run ngspice.log]]
set log [read $f]
close $f
puts "rails: [regexp -all {Starting dynamic gmin stepping} $log] operating points by gmin stepping,\
    [regexp -all {Transient op started} $log] by the transient operating point"
lassign [::ucpadmod::measure::read_wrdata [file join $run iv0_off_up.dat] 6] index pad pin ground supply vccd in
set inputs [lrange [::ucpadmod::measure::read_wrdata [file join $run iv0_off_up_inputs.dat] 5] 1 end]
puts "rails: disabled sweep up the index (PAD down from VDDIO), points where the rails miss more than 10 nA"
foreach i $index v $pad j $pin g $ground a $supply b $vccd k [lsearch -all [lindex $inputs 0] *] {
    set missing [expr {$j - ($g + $a + $b)}]
    set taken 0.0
    foreach column $inputs {
        set taken [expr {$taken + [lindex $column $k]}]
    }
    if {abs($missing) > 1e-8} {
        puts [format "  PAD %.4f V: PAD %.4g A, rails %.4g A, missing %.3g A, signal inputs %.3g A" \
            $v $j [expr {$g + $a + $b}] $missing $taken]
    }
}
