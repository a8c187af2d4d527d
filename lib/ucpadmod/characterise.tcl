# Characterisation runs: jobs and results

package provide ucpadmod::characterise 1.0
package require ucpadmod::pad
package require ucpadmod::decks
package require ucpadmod::measure
package require ucpadmod::run

namespace eval ::ucpadmod::characterise {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # Corners per ngspice process, so that the models load once for several
    variable chunk 3
}

# Name of a corner, usable as a folder name
proc ::ucpadmod::characterise::corner_id {corner} {
    return [format "p%+.2f_v%.2f_c%.3f_t%+.1f" [dict get $corner process] \
        [dict get $corner vddio] [dict get $corner vccd] [dict get $corner temp]]
}

# Expected settling window of an OUT to PAD edge, in seconds
proc ::ucpadmod::characterise::out_pad_window {external transition} {
    # Take a delay and a 20-80 % time above those of the slowest corner of
    # the band, and wait three such transition times after the delay, so
    # that PAD is within 1 % of its rail before the next edge. The
    # measurement checks the settling and fails where this is too short.
    set delay [expr {6e-9 + 0.2e-9 * $external}]
    set slew [expr {2.3e-9 + 0.14e-9 * $external}]
    return [expr {$delay + 3.0 * $slew}]
}

# Expected settling window of a PAD to IN edge after its ramp, in seconds
proc ::ucpadmod::characterise::pad_in_window {load transition} {
    return [expr {5e-9 + 3e-9 * $load}]
}

proc ::ucpadmod::characterise::pincap_window {transition} {
    return 4e-9
}

# Largest time step for an edge set
proc ::ucpadmod::characterise::tmax {kind value} {
    switch -- $kind {
        out_pad { return [expr {min(4e-10, max(1e-10, 3e-11 * (1.0 + 0.14 * $value)))}] }
        pad_in { return 1e-10 }
        pincap { return 5e-11 }
    }
    error "unknown run kind $kind"
}

# Split corners by process direction and into chunks
proc ::ucpadmod::characterise::groups {corners} {
    variable chunk
    set by [dict create]
    foreach corner $corners {
        lassign [::ucpadmod::decks::section [dict get $corner process]] direction
        dict lappend by $direction $corner
    }
    set result {}
    dict for {direction list} $by {
        for {set i 0} {$i < [llength $list]} {incr i $chunk} {
            lappend result [lrange $list $i [expr {$i + $chunk - 1}]]
        }
    }
    return $result
}

# Write every deck of a set of corners and return the jobs
proc ::ucpadmod::characterise::jobs {pad mode corners folder netlist {kinds {out_pad pad_in pincap}}
        {out_pad_loads {}} {pad_in_loads {}} {iv_grid {}} {iv_rails {vssio vddio}}} {
    variable root
    set netlist [file normalize $netlist]
    set models [::ucpadmod::decks::models $pad]
    set ports [::ucpadmod::pad::kit_ports $pad]
    set jobs {}
    set manifest {}
    set grid [dict get $pad grids out_pad]
    set group 0
    foreach chunk [groups $corners] {
        incr group

        # Current-voltage sweeps, one corner and one table rail a job, first,
        # because the cold corners' sweeps take the longest
        if {"iv" in $kinds} {
            if {![info exists devices]} {
                set devices [device_count $netlist]
            }
            set k 0
            foreach corner $chunk {
                foreach rail $iv_rails {
                    set name iv_g${group}_c${k}_$rail
                    lappend jobs [IvDeck $pad $ports $mode $folder $name $corner $models $netlist \
                        $iv_grid $rail]
                    lappend manifest [dict create name $name kind iv rail $rail grid $iv_grid \
                        devices $devices corners [list $corner]]
                }
                incr k
            }
        }

        # OUT to PAD into each external load
        set index 0
        foreach external [expr {"out_pad" in $kinds ? [dict get $grid external] : {}}] {
            if {[llength $out_pad_loads] && $index ni $out_pad_loads} {
                incr index
                continue
            }
            set name vt_g${group}_l$index
            set window [list ::ucpadmod::characterise::out_pad_window $external]
            set edges [::ucpadmod::decks::edges [dict get $grid transition] $window]
            lappend jobs [Deck $pad $ports vt.sp $folder $name $chunk $models $netlist \
                [::ucpadmod::decks::mode_signals $pad $mode] \
                [dict create CLOAD ${external}p] $edges [tmax out_pad $external]]
            lappend manifest [dict create name $name kind out_pad load $external \
                load_index $index edges $edges corners $chunk]
            incr index
        }

        # PAD to IN into each load on IN, one corner a job, because one
        # such run takes several times as long as one of OUT to PAD
        set padin [dict get $pad grids pad_in]
        set index 0
        foreach load [expr {"pad_in" in $kinds ? [dict get $padin load] : {}}] {
            if {[llength $pad_in_loads] && $index ni $pad_in_loads} {
                incr index
                continue
            }
            set window [list ::ucpadmod::characterise::pad_in_window $load]
            set edges [::ucpadmod::decks::edges [dict get $padin transition] $window]
            set k 0
            foreach corner $chunk {
                set name arcs_g${group}_c${k}_l$index
                lappend jobs [Deck $pad $ports arcs.sp $folder $name [list $corner] $models $netlist \
                    [::ucpadmod::decks::mode_signals $pad $mode 0] \
                    [dict create CLOAD ${load}p] $edges [tmax pad_in $load]]
                lappend manifest [dict create name $name kind pad_in load $load \
                    load_index $index edges $edges corners [list $corner]]
                incr k
            }
            incr index
        }

        # Capacitance of every input and of PAD with the driver off
        if {"pincap" ni $kinds} {
            continue
        }
        set name cap_g$group
        lassign [pincap_drivers $pad $mode] signals drivers probes windows
        lappend jobs [Deck $pad $ports pincap.sp $folder $name $chunk $models $netlist \
            $signals [dict create DRIVERS $drivers PROBES $probes] $windows [tmax pincap 0]]
        lappend manifest [dict create name $name kind pincap pins [pins $pad] \
            edges $windows corners $chunk]
    }
    set f [open [file join $folder manifest.tcl] w]
    puts $f "# Written by ucpadmod characterise: one entry a job"
    foreach entry $manifest {
        puts $f [list job $entry]
    }
    close $f
    ::ucpadmod::run::write_jobs [file join $folder jobs.txt] $jobs
    return $jobs
}

# Count of the devices of a netlist that carry DC current: every element
# line but capacitors
proc ::ucpadmod::characterise::device_count {netlist} {
    set f [open $netlist]
    set count [regexp -all -line -nocase {^[xmdqr]} [read $f]]
    close $f
    if {!$count} {
        error "$netlist holds no device"
    }
    return $count
}

# Pins whose capacitance is measured
proc ::ucpadmod::characterise::pins {pad} {
    set result {}
    dict for {name port} [dict get $pad ports] {
        set direction [dict get $port direction]
        if {$direction eq "output"} {
            continue
        }
        set bus [dict get $port bus]
        if {$bus ne ""} {
            lassign $bus high low
            for {set bit $high} {$bit >= $low} {incr bit -1} {
                lappend result $name\[$bit\]
            }
        } else {
            lappend result $name
        }
    }
    return $result
}

# Sources that toggle each pin in its own window from its tie level
proc ::ucpadmod::characterise::pincap_drivers {pad mode} {
    set signals [::ucpadmod::decks::mode_signals $pad $mode 0]
    set drivers {}
    set probes {v(vddio) v(vccd)}
    set windows {}
    set start 1e-9
    # Toggle each pin with raised-cosine edges of 0.6 ns from 20 % to 80 %
    set transition 0.6
    set ramp [expr {[::ucpadmod::decks::edge_length $transition] * 1e-9}]
    set length [expr {$ramp + [pincap_window $transition]}]
    foreach pin [pins $pad] {
        set node p_[string tolower [string map {[ "" ] ""} $pin]]
        set rest [dict get $signals $pin]
        set rail [expr {$pin eq "PAD" ? "vddio" : "vccd"}]
        set base [expr {$rest in {0 pad out in} ? 0 : 1}]
        set points [::ucpadmod::decks::pwl [list \
            [dict create direction rise start $start ramp $ramp] \
            [dict create direction fall start [expr {$start + $length}] ramp $ramp]]]
        append drivers "vr_$node r_$node 0 pwl($points)\n"
        append drivers "bd_$node d_$node 0 v = v($rail) * ($base + [expr {1 - 2 * $base}] * v(r_$node))\n"
        append drivers "vs_$node d_$node $node dc 0\n"
        lappend probes i(vs_$node)
        lappend windows [dict create pin $pin start $start end [expr {$start + $length}] rail $rail] \
            [dict create pin $pin start [expr {$start + $length}] end [expr {$start + 2 * $length}] rail $rail]
        dict set signals $pin $node
        set start [expr {$start + 2 * $length}]
    }
    return [list $signals [string trimright $drivers] [join $probes] $windows]
}

proc ::ucpadmod::characterise::Deck {pad ports template folder name chunk models netlist signals extra edges tmax} {
    variable root
    set run [file join $folder $name]
    file mkdir $run
    ::ucpadmod::decks::spiceinit $run
    lassign [::ucpadmod::decks::corner_fields $chunk "" "wave"] direction fields
    set stop [dict get [lindex $edges end] end]
    set common [dict merge [dict create MODELS ".lib \"$models\" $direction" NETLIST $netlist \
        VDDIO [dict get [lindex $chunk 0] vddio] VCCD [dict get [lindex $chunk 0] vccd] \
        RAMP [expr {[dict exists [lindex $edges 0] ramp] ? [::ucpadmod::decks::pwl $edges] : ""}] \
        INSTANCE [::ucpadmod::decks::instance $pad $signals $ports] \
        TSTEP [format %.3g [expr {$tmax / 5}]] TSTOP [format %.12g $stop] \
        TMAX [format %.3g $tmax]] $extra]
    set text [::ucpadmod::decks::fill [file join $root decks $template] $common $fields]
    set f [open [file join $run deck.sp] w]
    puts -nonewline $f $text
    close $f
    return [list $name $run "ngspice -b deck.sp > ngspice.log 2>&1"]
}

# Solver tolerances of the I-V sweeps. reltol 3e-3 halved the time of the
# sweeps against VDDIO and moved no entry by a thousandth of a tenth of
# its bound (doc/runs/ivsweep.tcl, method document, section I-V tables);
# abstol is ngspice's own default, written out because the rails' check
# takes its limit from it. gshunt puts 1e-12 S from every equation to
# ground at every point: without it a net of the output driver's bias
# stack, tied to the rest only by junction gmin, fails Newton's iteration
# at every point of the driving sweep against VDDIO at some corners.
proc ::ucpadmod::characterise::iv_tolerances {} {
    return {reltol 3e-3 abstol 1e-12 gmin 1e-12 gshunt 1e-12}
}

proc ::ucpadmod::characterise::iv_options {} {
    set tolerances [iv_tolerances]
    return "reltol=[dict get $tolerances reltol] abstol=[dict get $tolerances abstol]\
        gshunt=[dict get $tolerances gshunt]"
}

# Conductance of the shunt from every equation of the circuit to ground:
# gshunt on each equation that the log counts
proc ::ucpadmod::characterise::ShuntConductance {text} {
    if {![regexp {Circuit Equations = (\d+)} $text -> equations]} {
        error "the log gives no count of circuit equations, which the rails' check needs"
    }
    return [expr {[dict get [iv_tolerances] gshunt] * $equations}]
}

# Sweeps of an I-V deck in the order that its log runs them
proc ::ucpadmod::characterise::iv_sweep_order {} {
    return {drive_up drive_down off_up off_down}
}

# Shunt of each sweep after the start. Every point carries gshunt on its
# diagonal, and a gmin stepping ends on it too, but the solution that a
# source stepping finds carries none: ngspice steps the sources with the
# diagonal at 0 and sets it back to gshunt afterwards. Each analysis
# starts at "Doing analysis"; the sweeps are the first analyses of more
# than one data row, in the deck's order. ngspice prints the index of a
# point after solving it, and of some points only, so the point that a
# source stepping solved lies after the last index printed before its
# note and at or before the first printed after it. Every point of that
# span is allowed no shunt, so that no point gets the shunt that it may
# lack. Returns the shunt's conductance and, for each sweep, its state at
# the first point and its changes, each an index, the new state and
# whether it holds at or after that index.
proc ::ucpadmod::characterise::iv_shunt_points {text start} {
    set sweeps [iv_sweep_order]
    set result [dict create conductance [ShuntConductance $text]]
    set body [string range $text $start end]
    set starts [regexp -all -indices -inline {Doing analysis at TEMP} $body]
    set n 0
    set pattern {Reference value :\s*([-+0-9.eE]+)}
    foreach range $starts next [lrange $starts 1 end] {
        set from [lindex $range 0]
        set to [expr {$next eq "" ? [string length $body] : [lindex $next 0] - 1}]
        set segment [string range $body $from $to]
        if {![regexp {No\. of Data Rows : (\d+)} $segment -> rows] || $rows <= 1
                || $n >= [llength $sweeps]} {
            continue
        }
        set sweep [lindex $sweeps $n]
        incr n
        set first 1
        set changes {}

        # Take the shunt off the span of each source stepping
        foreach event [regexp -all -indices -inline {Starting source stepping} $segment] {
            set before ""
            foreach {- value} [regexp -all -inline $pattern [string range $segment 0 [lindex $event 0]]] {
                set before $value
            }
            if {$before eq ""} {
                set first 0
            } else {
                lappend changes [list [expr {double($before)}] 0 after]
            }
            if {[regexp $pattern [string range $segment [lindex $event 1] end] -> after]} {
                lappend changes [list [expr {double($after)}] 1 after]
            }
        }
        dict set result $sweep [list $first $changes]
    }
    if {$n < [llength $sweeps]} {
        error "the log shows $n sweeps after the start, the deck runs [llength $sweeps]"
    }
    return $result
}

# Compatibility mode of the I-V decks: the Spectre mode, which bins the
# kit's transistors as the HSPICE mode does, because the HSPICE mode solves
# every DC sweep point from scratch, stepping gmin at most points of the
# cold corners and losing the receiver's state
proc ::ucpadmod::characterise::iv_behaviour {} {
    return spe
}

# Sub-step of the sweep index: a power of two, so that the index lands on
# every grid point exactly
proc ::ucpadmod::characterise::iv_step {} {
    return 0.25
}

# Slow ramp of the disabled pad against VSSIO for the input thresholds:
# its top grid voltage, its slew in V/s and its largest time step
proc ::ucpadmod::characterise::iv_ramp {} {
    return {top 2.7 rate 1.8e5 tmax 2e-8}
}

# Fractional index of a voltage in an ascending grid, as the sweep
# index's PWL maps it
proc ::ucpadmod::characterise::grid_index {grid v} {
    set last [expr {[llength $grid] - 1}]
    if {$v < [lindex $grid 0] || $v > [lindex $grid end]} {
        error "$v V lies outside the I-V grid"
    }
    for {set k 0} {$k < $last} {incr k} {
        set a [lindex $grid $k]
        set b [lindex $grid [expr {$k + 1}]]
        if {$v <= $b} {
            return [format %.6f [expr {$k + ($v - $a) / ($b - $a)}]]
        }
    }
    return $last
}

# Grid voltage at which a driving sweep is checked by a second solution.
# With the input buffer disabled the pad has two DC states between the
# receiver's thresholds, whose driving currents differ by up to 0.1 mA
# (at 1.0 V at p = 0, 3.30 V, 1.80 V, 0 C); at 3.0 V, beyond every
# threshold against either rail, both give the same current.
proc ::ucpadmod::characterise::iv_op_voltage {} {
    return 3.0
}

# Time and index points of the slow ramp, PAD at a fixed slew from the
# grid's 0 V up to the ramp's top grid voltage and back, and its end time
proc ::ucpadmod::characterise::ramp_points {grid} {
    set ramp [iv_ramp]
    set zero [lsearch -exact -real $grid 0.0]
    set top [lsearch -exact -real $grid [dict get $ramp top]]
    if {$zero < 0 || $top <= $zero} {
        error "the I-V grid lacks 0 V or the ramp's top [dict get $ramp top] V above it"
    }
    set path {}
    for {set k $zero} {$k <= $top} {incr k} {
        lappend path $k
    }
    for {set k [expr {$top - 1}]} {$k >= $zero} {incr k -1} {
        lappend path $k
    }
    set t 0.0
    set points [list 0 $zero]
    foreach a [lrange $path 0 end-1] b [lrange $path 1 end] {
        set t [expr {$t + abs([lindex $grid $b] - [lindex $grid $a]) / [dict get $ramp rate]}]
        lappend points [format %.9g $t] $b
    }
    return [list $points [format %.9g $t]]
}

# Deck of the I-V sweeps of one corner against one rail: the output
# driving low against VSSIO or high against VDDIO, then disabled; the job
# against VSSIO also ramps the disabled pad slowly through the input
# thresholds
proc ::ucpadmod::characterise::IvDeck {pad ports mode folder name corner models netlist grid rail} {
    variable root
    if {[llength $grid] < 3} {
        error "an I-V sweep needs a grid of three voltages or more"
    }
    set zero [lsearch -exact -real $grid 0.0]
    set op [lsearch -exact -real $grid [iv_op_voltage]]
    if {$zero < 0 || $op < 0} {
        error "the I-V grid lacks 0 V or the check point [iv_op_voltage] V"
    }
    set points {}
    set k 0
    foreach v $grid {
        lappend points $k $v
        incr k
    }
    set run [file join $folder $name]
    file mkdir $run
    ::ucpadmod::decks::spiceinit $run [iv_behaviour]
    lassign [::ucpadmod::decks::corner_fields [list $corner] "" "iv"] direction fields
    set fields [lmap item $fields {
        dict set item WAVE iv0
        dict set item OUT_LEVEL [expr {$rail eq "vddio" ? [dict get $corner vccd] : 0}]
    }]

    # Ramp against VSSIO only, up and down in one transient
    set source ""
    set ramp ""
    if {$rail eq "vssio"} {
        lassign [ramp_points $grid] path stop
        set source [::ucpadmod::decks::Fold "+ pwl([join $path])"]
        set ramp [join [list "* Ramp the disabled pad slowly from 0 V through the input thresholds and back" \
            "tran 10n $stop 0 [dict get [iv_ramp] tmax]" "wrdata iv0_ramp.dat v(pad) v(in)"] \n]
    }
    set signals [::ucpadmod::decks::mode_signals $pad $mode 1]
    dict set signals OE_N oen
    dict set signals INP_DIS inpdis
    dict for {port node} $signals {
        if {$node eq "0"} {
            dict set signals $port sig
        }
    }
    set common [dict create MODELS ".lib \"$models\" $direction" NETLIST $netlist \
        VDDIO [dict get $corner vddio] VCCD [dict get $corner vccd] \
        REFERENCE [expr {$rail eq "vddio" ? "v(vddio) - " : ""}] \
        GRID [join $points ", "] OPTIONS [iv_options] STEP [iv_step] \
        ZERO $zero LAST [expr {[llength $grid] - 1}] OP_INDEX $op \
        RAMP_SOURCE $source RAMP $ramp \
        INSTANCE [::ucpadmod::decks::instance $pad $signals $ports vss]]
    set text [::ucpadmod::decks::fill [file join $root decks iv.sp] $common $fields]
    set f [open [file join $run deck.sp] w]
    puts -nonewline $f $text
    close $f
    return [list $name $run "ngspice -b deck.sp > ngspice.log 2>&1"]
}

# Whether a job's log shows every one of its runs finished
proc ::ucpadmod::characterise::finished {run count} {
    set log [file join $run ngspice.log]
    if {![file readable $log]} {
        return 0
    }
    set tags {}
    for {set i 0} {$i < $count} {incr i} {
        lappend tags $i
    }
    return [expr {![catch {::ucpadmod::measure::check_log $log $tags}]}]
}

# Read the manifest of a run folder
proc ::ucpadmod::characterise::manifest {folder} {
    set path [file join $folder manifest.tcl]
    if {![file readable $path]} {
        error "no manifest in $folder"
    }
    set f [open $path]
    set result {}
    foreach line [split [read $f] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        if {[lindex $line 0] ne "job" || [llength $line] != 2} {
            error "$path: line not understood: $line"
        }
        lappend result [lindex $line 1]
    }
    close $f
    return $result
}

# Measure every job of a run folder into table entries per corner
proc ::ucpadmod::characterise::collect {folder {skip {}}} {
    set results [dict create]
    set disabled [dict create]
    set failures {}
    foreach job [manifest $folder] {
        set name [dict get $job name]
        if {$name in $skip} {
            continue
        }
        set run [file join $folder $name]
        set corners [dict get $job corners]
        set tags {}
        for {set i 0} {$i < [llength $corners]} {incr i} {
            lappend tags $i
        }
        set log [file join $run ngspice.log]
        if {[catch {::ucpadmod::measure::check_log $log $tags} message]} {
            lappend failures "[Locate $job $log]: $message"
            continue
        }
        if {[dict get $job kind] eq "iv"} {
            if {[catch {CollectIv results disabled $job $run} message]} {
                lappend failures "[Locate $job $log]: $message"
            }
            continue
        }
        set stop [dict get [lindex [dict get $job edges] end] end]
        set meas [::ucpadmod::measure::first_meas $log \
            [meas_directions [dict get $job kind]] [llength $corners]]
        set i 0
        foreach corner $corners {
            set id [corner_id $corner]
            dict set results $id corner $corner
            set wave [file join $run wave$i.dat]
            if {[dict get $job kind] ne "pincap"} {
                lassign [::ucpadmod::measure::read_wrdata $wave 4 $stop] time first second vddio vccd
                set vddio [lindex $vddio end]
                set vccd [lindex $vccd end]
            }
            switch -- [dict get $job kind] {
                out_pad - pad_in {
                    # Take OUT in VCCD and PAD in VDDIO, or PAD in and IN out
                    set arc [dict get $job kind]
                    set rails [expr {$arc eq "out_pad" ? [list $vccd $vddio] : [list $vddio $vccd]}]
                    set measured [::ucpadmod::measure::edges $time $first $second {*}$rails \
                        [dict get $job edges]]
                    ::ucpadmod::measure::cross_check_first $measured \
                        [dict map {direction values} $meas {lindex $values $i}]
                    foreach m $measured {
                        Store results $id $arc $m [dict get $job load_index]
                    }
                }
                pincap {
                    set pins [dict get $job pins]
                    set data [::ucpadmod::measure::read_wrdata $wave [expr {2 + [llength $pins]}] $stop]
                    lassign $data time vddio vccd
                    set columns [lrange $data 3 end]
                    set vddio [lindex $vddio end]
                    set vccd [lindex $vccd end]
                    set k 0
                    foreach window [dict get $job edges] {
                        set pin [dict get $window pin]
                        set current [lindex $columns [lsearch -exact $pins $pin]]
                        set swing [expr {[dict get $window rail] eq "vddio" ? $vddio : $vccd}]
                        set q [::ucpadmod::measure::charge $time $current \
                            [dict get $window start] [dict get $window end]]
                        set edge [expr {$k % 2 ? "second" : "first"}]
                        dict set results $id entries cap.$pin.$edge [expr {abs($q) / $swing * 1e12}]
                        incr k
                    }
                }
            }
            incr i
        }
    }

    # Check that the clamp tables of each corner swept against both rails
    # add up to the disabled pad's current
    dict for {id sweeps} $disabled {
        if {[dict exists $sweeps vssio] && [dict exists $sweeps vddio]
                && [catch {ClampSum [dict get $results $id] $sweeps} message]} {
            lappend failures "corner $id: $message"
        }
    }

    # Name every run that failed, and give no result for any
    if {[llength $failures]} {
        error "[llength $failures] job(s) failed:\n[join $failures \n]"
    }
    return $results
}

# Table entries of one I-V job, with the checks of its operating point,
# of the disabled input buffer and of its capacitances with the driver on
# and off
proc ::ucpadmod::characterise::CollectIv {var disabled_var job run} {
    upvar 1 $var results $disabled_var disabled
    set corner [lindex [dict get $job corners] 0]
    set id [corner_id $corner]
    set grid [dict get $job grid]
    set rail [dict get $job rail]
    set log [file join $run ngspice.log]

    # Refuse a point from the transient operating point, which ngspice takes
    # when gmin and source stepping fail, and which is no DC solution; only
    # the starting state before the first sweep may come from it
    set text [::ucpadmod::measure::ReadLog $log]
    set start [string first "ucpadmod started" $text]
    if {$start < 0} {
        error "the log does not show the starting state found"
    }
    if {[string first "Transient op started" $text $start] >= 0} {
        error "an operating point came from ngspice's transient operating point, which is no DC solution"
    }
    if {![dict exists $job devices]} {
        error "the manifest gives no device count, which the rails' check needs"
    }
    lassign [IvTables $run $grid $rail $corner [dict get $job devices] [iv_shunt_points $text $start]] \
        entries sweeps

    # Check that the input buffer stayed disabled at every point
    foreach state {drive off} {
        foreach part {up down} {
            if {[catch {::ucpadmod::measure::iv_receiver_off [dict get $sweeps $state ${part}_in] \
                    [dict get $sweeps $state ${part}_pad] [expr {0.5 * [dict get $corner vccd]}]} message]} {
                error "the $state sweep $part against $rail: $message"
            }
        }
    }

    # Check the driving sweep against its check point
    set op [::ucpadmod::measure::meas_values $log ucpadmod_op_current]
    if {[llength $op] != 1} {
        error "[llength $op] check-point currents in the log, expected 1"
    }
    set k [lsearch -exact -real $grid [iv_op_voltage]]
    ::ucpadmod::measure::iv_cross_check [lindex [dict get $sweeps drive pin] $k] [lindex $op 0]

    # Take PAD's capacitance at its rail from the AC runs, in pF
    set level [expr {$rail eq "vssio" ? "low" : "high"}]
    foreach state {drive off} {
        set values [::ucpadmod::measure::meas_values $log ucpadmod_cap_$state]
        if {[llength $values] != 1} {
            error "[llength $values] AC capacitances of the $state state in the log, expected 1"
        }
        set c [expr {[lindex $values 0] * 1e12}]
        if {$c <= 0} {
            error "the AC capacitance of PAD $state at its $level rail is not positive: $c pF"
        }
        dict set entries cap_ac.${state}_$level $c
    }
    dict set results $id corner $corner
    dict for {key value} $entries {
        dict set results $id entries $key $value
    }

    # Keep PAD's disabled current for the check of the clamp tables' sum
    dict set disabled $id $rail [dict get $sweeps off pin]
    dict set disabled $id grid $grid
}

# Check a corner's clamp tables against PAD's disabled current of its
# sweeps against VSSIO and VDDIO
proc ::ucpadmod::characterise::ClampSum {item sweeps} {
    set entries [dict get $item entries]
    set grid [dict get $sweeps grid]
    set tables {}
    foreach table {gnd_clamp power_clamp} {
        set values {}
        for {set i 0} {$i < [llength $grid]} {incr i} {
            if {![dict exists $entries iv.$table.$i]} {
                error "no entry iv.$table.$i for the check of the clamp tables' sum"
            }
            lappend values [dict get $entries iv.$table.$i]
        }
        lappend tables $values
    }
    return [::ucpadmod::measure::clamp_sum $grid [dict get $item corner vddio] \
        {*}$tables [dict get $sweeps vssio] [dict get $sweeps vddio]]
}

# Table entries of one I-V run folder: the driver's table with the
# disabled pad's current taken off, the clamp table of the rail from the
# disabled pad's current on that rail's side of VDDIO, and, against VSSIO,
# the input thresholds of the slow ramp. Returns the entries and the two
# parsed sweeps.
proc ::ucpadmod::characterise::IvTables {run grid rail corner devices {shunts {conductance 0.0}}} {
    set vddio [dict get $corner vddio]
    set vccd [dict get $corner vccd]
    set tolerances [iv_tolerances]
    set sweeps [dict create]
    foreach state {drive off} {
        set points {}
        foreach part {up down} {
            if {[dict exists $shunts ${state}_$part]} {
                dict set points $part [dict get $shunts ${state}_$part]
            }
        }
        dict set sweeps $state [::ucpadmod::measure::iv_sweep \
            [file join $run iv0_${state}_up.dat] [file join $run iv0_${state}_down.dat] \
            $grid [expr {$rail eq "vddio" ? $vddio : 0.0}] [expr {$rail eq "vddio" ? -1 : 1}] \
            [dict get $tolerances reltol] [dict get $tolerances abstol] $devices \
            [dict get $shunts conductance] $vddio $points]
    }

    # Driver and clamp tables of the rail, from PAD's own current. The
    # receiver's current from the supplies to the grounds never flows
    # through PAD, so it stands in neither table.
    lassign [dict get {vssio {pulldown gnd_clamp} vddio {pullup power_clamp}} $rail] driver clamp
    set entries [dict create]
    set k 0
    foreach v $grid on [dict get $sweeps drive pin] off [dict get $sweeps off pin] {
        dict set entries iv.$driver.$k [expr {$on - $off}]
        dict set entries iv.$clamp.$k [clamp_share $rail $v $vddio $off]
        incr k
    }

    # Take Vinh and Vinl where IN passes half of VCCD on the ramp up and down
    if {$rail eq "vssio"} {
        lassign [ramp_points $grid] path stop
        lassign [::ucpadmod::measure::read_wrdata [file join $run iv0_ramp.dat] 2 $stop] time pad in
        lassign [::ucpadmod::measure::ramp_thresholds $time $pad $in [expr {0.5 * $vccd}]] vinh vinl
        dict set entries input.vinh $vinh
        dict set entries input.vinl $vinl
    }
    return [list $entries $sweeps]
}

# Share of the disabled pad's current that a clamp table holds at one
# grid voltage: [GND Clamp] holds it where PAD is at or below VDDIO, and
# [POWER Clamp], whose voltage is VDDIO less PAD's, where PAD is above
# VDDIO, so that the two tables add up to PAD's current
proc ::ucpadmod::characterise::clamp_share {rail voltage vddio current} {
    foreach value [list $voltage $vddio $current] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "clamp share: '$value' is no number"
        }
    }
    switch -- $rail {
        vssio { set above [expr {$voltage > $vddio}] }
        vddio { set above [expr {$voltage < 0.0}] }
        default { error "clamp share: no rail '$rail' (vssio or vddio)" }
    }
    set gnd [expr {$rail eq "vssio"}]
    return [expr {$above == $gnd ? 0.0 : double($current)}]
}

# Corner and edge of a job's first failed run, from the order of its log.
# ngspice runs the corners in turn and prints each one's tag when done, so
# the first failed corner is the first whose tag is missing or which an
# error line precedes; the simulated time of the error names the edge.
proc ::ucpadmod::characterise::Locate {job log} {
    set corners [dict get $job corners]
    set text ""
    if {[file readable $log]} {
        set f [open $log]
        set text [read $f]
        close $f
    }

    # Count the tags before the first error line, and take its time
    set done 0
    set time ""
    foreach line [split $text \n] {
        if {[regexp {^ucpadmod done \d+\s*$} $line]} {
            incr done
            continue
        }
        if {[::ucpadmod::measure::error_line $line] ne ""} {
            regexp {(?i)\mtime\s*=\s*([0-9.eE+-]+)} $line -> time
            break
        }
    }
    set index [expr {min($done, [llength $corners] - 1)}]
    set corner [lindex $corners $index]
    set where [format "job %s, corner %s (process %g, VDDIO %g V, VCCD %g V, %g C)" \
        [dict get $job name] [corner_id $corner] [dict get $corner process] \
        [dict get $corner vddio] [dict get $corner vccd] [dict get $corner temp]]

    # Name the edge whose window holds the time
    if {![string is double -strict $time]} {
        return "$where, edge not known"
    }
    foreach edge [dict get $job edges] {
        if {$time >= [dict get $edge start] && $time < [dict get $edge end]} {
            if {[dict exists $edge pin]} {
                return [format "%s, %s window from %g s" $where [dict get $edge pin] [dict get $edge start]]
            }
            set input [expr {[dict get $job kind] eq "out_pad" ? "OUT" : "PAD"}]
            return [format "%s, %s %s edge of %g ns at %g s" $where $input \
                [dict get $edge direction] [dict get $edge transition] $time]
        }
    }
    return [format "%s, at %g s outside every edge" $where $time]
}

# Directions whose first edge a deck of each kind measures with meas
proc ::ucpadmod::characterise::meas_directions {kind} {
    return [dict get {out_pad {rise} pad_in {rise fall} pincap {}} $kind]
}

# Name the table entry of one measured edge
proc ::ucpadmod::characterise::Store {var id arc m j} {
    upvar 1 $var results
    set transition [dict get $m transition_in]
    set direction [dict get $m direction]
    set key $arc.$transition.$j
    dict set results $id entries $arc.cell_$direction.$transition.$j [expr {[dict get $m delay] * 1e9}]
    dict set results $id entries $arc.${direction}_transition.$transition.$j [expr {[dict get $m transition] * 1e9}]
}
