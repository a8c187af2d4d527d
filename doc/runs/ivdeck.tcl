# I-V deck candidates side by side, against a slow ramp of PAD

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
set folder [file join $root build doc-runs ivdeck]
# With -reuse, measure the runs already in the folder again; with -decks,
# only write the decks
set reuse [expr {[lindex $argv 0] eq "-reuse"}]
set decks_only [expr {[lindex $argv 0] eq "-decks"}]
if {!$reuse} {
    file delete -force $folder
    file mkdir $folder
}

# The cold job is the repeat check's (design corner 11), the hot one the
# design's ff corner at the top of both supplies (design corner 19); both
# are the job against VSSIO
set corners {
    cold {process 0 vddio 3.63 vccd 1.95 temp -40}
    hot  {process 1 vddio 3.63 vccd 1.95 temp 125}
}

# Settings of each candidate: the .spiceinit lines and the index step of
# the DC sweeps, or tran for a quasi-static transient of PAD
set candidates {
    hsa     {init {{set ngbehavior=hsa}} step 1}
    plain   {init {} step 1}
    spe     {init {{set ngbehavior=spe}} step 1}
    spe_q   {init {{set ngbehavior=spe}} step 0.25}
    tran    {init {{set ngbehavior=hsa}} step tran}
}
# Slew of PAD in the quasi-static transient, V/s
set tran_rate 1e6
# Slow ramps of the disabled pad from 0 V to VDDIO and back: each way's
# time, and the largest time step
set ramps {ramp20 20e-6 ramp40 40e-6}
set ramp_tmax 20e-9

# Write a file
proc put {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Deck of the job against VSSIO as decks/iv.sp of commit 349a3c9 writes it
proc old_deck {run corner init} {
    global root pad ports models netlist grid mode
    file mkdir $run
    put [file join $run .spiceinit] [join [concat $init {{set ng_nomodcheck}}] \n]\n
    set template [exec git -C $root show 349a3c9:decks/iv.sp]
    set points {}
    set k 0
    foreach v $grid {
        lappend points $k $v
        incr k
    }
    lassign [::ucpadmod::decks::corner_fields [list $corner] "" iv] direction fields
    set fields [lmap item $fields {
        dict set item WAVE iv0
        dict set item OUT_LEVEL 0
        dict set item FINE_START [::ucpadmod::characterise::grid_index $grid 0.4]
        dict set item FINE_STOP [::ucpadmod::characterise::grid_index $grid 2.6]
        dict set item FINE_STEP 0.2
    }]
    set signals [::ucpadmod::decks::mode_signals $pad $mode 1]
    dict set signals OE_N oen
    set common [dict create MODELS ".lib \"$models\" $direction" NETLIST $netlist \
        VDDIO [dict get $corner vddio] VCCD [dict get $corner vccd] REFERENCE "" \
        GRID [join $points ", "] OPTIONS reltol=3e-3 \
        ZERO [lsearch -exact -real $grid 0.0] LAST [expr {[llength $grid] - 1}] \
        OP_INDEX [lsearch -exact -real $grid 1.0] \
        INSTANCE [::ucpadmod::decks::instance $pad $signals $ports vss]]
    set path [file join $run template.sp]
    put $path $template\n
    set text [::ucpadmod::decks::fill $path $common $fields]
    file delete $path
    return $text
}

# Replace the DC sweeps of a filled deck by sweeps in sub-steps
proc substep {text step} {
    set count [regsub -all {(?n)^(dc vindex \S+ \S+) (-?)1$} $text "\\1 \\2$step" text]
    if {$count != 4} {
        error "$count DC sweeps of PAD found, expected 4"
    }
    return $text
}

# Times of the index PWL that moves PAD at a fixed rate through grid
# points from one index to another
proc index_path {from to start} {
    global grid tran_rate
    set points [list [format %.12g $start] $from]
    set t $start
    set step [expr {$to > $from ? 1 : -1}]
    for {set k $from} {$k != $to} {incr k $step} {
        set v0 [lindex $grid $k]
        set v1 [lindex $grid [expr {$k + $step}]]
        set t [expr {$t + abs($v1 - $v0) / $tran_rate}]
        lappend points [format %.12g $t] [expr {$k + $step}]
    }
    return [list $points $t]
}

# Replace the four DC sweeps by a transient of each state: PAD from 0 V up
# to the grid's top and down to its bottom at a fixed rate
proc transient {text} {
    global grid
    set zero [lsearch -exact -real $grid 0.0]
    set last [expr {[llength $grid] - 1}]
    lassign [index_path $zero $last 1e-6] up t
    lassign [index_path $last 0 $t] down t
    set points [concat $up [lrange $down 2 end]]
    set stop [format %.12g [expr {$t + 1e-7}]]
    set tran "tran 2n $stop 0 20n"
    set pwl [::ucpadmod::decks::Fold "+ pwl([join $points])"]
    if {[regsub {(?n)^vindex index 0 dc 0$} $text "vindex index 0 dc 0\n$pwl" text] != 1} {
        error "no sweep index source found"
    }
    foreach state {drive off} {
        set pattern "(?n)^dc vindex \\S+ \\S+ 1\\nwrdata (\\S+)_${state}_up\\.dat (.*)\\ndc vindex \\S+ 0 -1\\nwrdata \\S+_${state}_down\\.dat .*$"
        set count [regsub $pattern $text "$tran\nwrdata \\1_${state}_tran.dat v(index) \\2" text]
        if {$count != 1} {
            error "no DC sweeps of the $state state found"
        }
    }
    return [list $text $points]
}

# Deck of a slow ramp of the disabled pad from 0 V to VDDIO and back
proc ramp_deck {run corner each} {
    global pad ports models netlist mode ramp_tmax
    file mkdir $run
    put [file join $run .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"
    lassign [::ucpadmod::decks::section [dict get $corner process]] direction factor
    set vddio [dict get $corner vddio]
    set signals [::ucpadmod::decks::mode_signals $pad $mode 0]
    set stop [expr {2 * $each + 1e-6}]
    put [file join $run deck.sp] [join [list \
        "Slow ramp of the disabled pad, up to VDDIO and back" \
        ".lib \"$models\" $direction" ".include \"$netlist\"" \
        "vvddio vddio 0 dc $vddio" "vvccd vccd 0 dc [dict get $corner vccd]" "vvss vss 0 dc 0" \
        "vpad_source pad_source 0 pwl(0 0 $each $vddio [expr {2 * $each}] 0)" \
        "vpad pad_source pad dc 0" "vout out 0 dc 0" \
        [::ucpadmod::decks::instance $pad $signals $ports vss] \
        ".control" "set num_threads=1" "alterparam corner_factor=$factor" "reset" \
        "option reltol=3e-3" "option temp=[dict get $corner temp]" \
        "tran 10n $stop 0 $ramp_tmax" \
        "wrdata ramp.dat v(pad) v(in) i(vpad) i(vvss) i(vvddio) i(vvccd)" \
        "rusage totiter" "echo \"ucpadmod done 0\"" ".endc" ".end"] \n]\n
    return [list ngspice -b deck.sp]
}

# Write every job
set jobs {}
set plans [dict create]
foreach {label corner} $corners {
    foreach {name settings} $candidates {
        set run [file join $folder ${name}_$label]
        set step [dict get $settings step]
        set text [old_deck $run $corner [dict get $settings init]]
        if {$step eq "tran"} {
            lassign [transient $text] text points
            dict set plans ${name}_$label $points
        } elseif {$step != 1} {
            set text [substep $text $step]
        }
        regsub -all {(?n)^(echo "ucpadmod done .*)$} $text "rusage totiter\n\\1" text
        put [file join $run deck.sp] $text
        lappend jobs [list ${name}_$label $run "ngspice -b deck.sp > ngspice.log 2>&1"]
    }
    foreach {name each} $ramps {
        set run [file join $folder ${name}_$label]
        ramp_deck $run $corner $each
        lappend jobs [list ${name}_$label $run "ngspice -b deck.sp > ngspice.log 2>&1"]
    }
}
if {$decks_only} {
    puts "ivdeck: wrote [llength $jobs] decks in $folder"
    exit 0
}
if {$reuse} {
    set result [dict create seconds {}]
    if {[file exists [file join $folder seconds.tcl]]} {
        dict set result seconds [exec cat [file join $folder seconds.tcl]]
    }
    puts "ivdeck: measuring the [llength $jobs] runs already in $folder"
} else {
    set list [::ucpadmod::run::write_jobs [file join $folder jobs.txt] $jobs]
    puts "ivdeck: [llength $jobs] ngspice jobs in $folder"
    set result [::ucpadmod::run::pool $list -workers [expr {min([llength $jobs], 7)}]]
    put [file join $folder seconds.tcl] [dict get $result seconds]
}
set seconds [dict get $result seconds]

# Count the operating-point fallbacks and iterations of a log
proc log_counts {log} {
    set f [open $log]
    set text [read $f]
    close $f
    set iterations [lindex [regexp -all -inline {Total iterations = (\d+)} $text] end]
    return [list [regexp -all {Starting dynamic gmin stepping} $text] \
        [regexp -all {Transient op started} $text] $iterations]
}

# Rows of a wrdata file at whole sweep indices, in the order simulated
proc whole_rows {path count} {
    set data [::ucpadmod::measure::read_wrdata $path $count]
    set rows {}
    foreach i [lindex $data 0] row [lrange [struct_rows $data] 0 end] {
        if {abs($i - round($i)) < 1e-6} {
            lappend rows [list [expr {round($i)}] {*}$row]
        }
    }
    return $rows
}
proc struct_rows {data} {
    set rows {}
    set n [llength [lindex $data 0]]
    for {set j 0} {$j < $n} {incr j} {
        lappend rows [lmap column [lrange $data 1 end] {lindex $column $j}]
    }
    return $rows
}

# Per grid index of one state: pin current, ground current and IN, from
# DC sweeps (whole indices kept) or from the transient's two parts
proc state_rows {run state plan} {
    global grid
    set zero [lsearch -exact -real $grid 0.0]
    set table [dict create]
    if {$plan eq ""} {
        foreach part {up down} {
            foreach row [whole_rows [file join $run iv0_${state}_$part.dat] 6] {
                lassign $row k pad pin ground vddio vccd in
                if {![dict exists $table $k]} {
                    dict set table $k [list $pad $pin $ground [expr {$vddio + $vccd}] $in]
                }
            }
        }
        return $table
    }

    # Take the row nearest each whole index: up to the top of the grid on
    # the way up, and below 0 V on the way down
    set data [::ucpadmod::measure::read_wrdata [file join $run iv0_${state}_tran.dat] 7]
    set rows [struct_rows $data]
    set last [expr {[llength $grid] - 1}]
    set top [lindex $plan [expr {2 * ($last - $zero)}]]
    set best [dict create]
    foreach t [lindex $data 0] row $rows {
        lassign $row index pad pin ground vddio vccd in
        set k [expr {round($index)}]
        set up [expr {$t <= $top * (1 + 1e-9)}]
        if {($up && $k < $zero) || (!$up && $k >= $zero)} {
            continue
        }
        set miss [expr {abs($index - $k)}]
        if {![dict exists $best $k] || $miss < [lindex [dict get $best $k] 0]} {
            dict set best $k [list $miss $pad $pin $ground [expr {$vddio + $vccd}] $in]
        }
    }
    for {set k 0} {$k <= $last} {incr k} {
        if {![dict exists $best $k] || [lindex [dict get $best $k] 0] > 1e-6} {
            error "$run: the $state transient has no point at index $k"
        }
        dict set table $k [lrange [dict get $best $k] 1 end]
    }
    return $table
}

# Thresholds and rail currents of a slow ramp: PAD where IN passes half of
# VCCD up and down, and the ground current on each branch at a PAD voltage
proc ramp_result {run vccd} {
    lassign [::ucpadmod::measure::read_wrdata [file join $run ramp.dat] 6] \
        time pad in pin ground vddio vccd_i
    set n [llength $time]
    set top 0
    for {set j 1} {$j < $n} {incr j} {
        if {[lindex $pad $j] > [lindex $pad $top]} {
            set top $j
        }
    }
    set t_top [lindex $time $top]
    set t_up [::ucpadmod::measure::crossing $time $in [expr {0.5 * $vccd}] rise 0 $t_top]
    set t_down [::ucpadmod::measure::crossing $time $in [expr {0.5 * $vccd}] fall $t_top [lindex $time end]]
    return [dict create vinh [::ucpadmod::measure::value_at $time $pad $t_up] \
        vinl [::ucpadmod::measure::value_at $time $pad $t_down] \
        up [lrange [list $time $pad $ground $pin] 0 end] top $top]
}

# Ground current of the ramp's rising part at a PAD voltage
proc ramp_ground_up {ramp v} {
    lassign [dict get $ramp up] time pad ground pin
    set top [dict get $ramp top]
    for {set j 1} {$j <= $top} {incr j} {
        set a [lindex $pad [expr {$j - 1}]]
        set b [lindex $pad $j]
        if {$a <= $v && $v <= $b && $b > $a} {
            set g0 [lindex $ground [expr {$j - 1}]]
            set g1 [lindex $ground $j]
            return [expr {$g0 + ($g1 - $g0) * ($v - $a) / ($b - $a)}]
        }
    }
    error "the ramp never passes $v V going up"
}

# Ratio of a change to a tenth of the entry's bound
proc tenth {value reference} {
    return [expr {abs($value - $reference) / (0.1 * max(0.05 * abs($reference), 2e-4))}]
}

puts "\nSlow ramps of the disabled pad, 0 V to VDDIO and back (PAD where IN passes VCCD/2)"
set ramp_data [dict create]
foreach {label corner} $corners {
    foreach {name each} $ramps {
        set run [file join $folder ${name}_$label]
        ::ucpadmod::measure::check_log [file join $run ngspice.log] 0
        set r [ramp_result $run [dict get $corner vccd]]
        dict set ramp_data ${name}_$label $r
        set s [expr {[dict exists $seconds ${name}_$label] ? round([dict get $seconds ${name}_$label]) : "-"}]
        puts [format "  %-6s %-8s up %.4f V, down %.4f V, %s s" $label $name \
            [dict get $r vinh] [dict get $r vinl] $s]
    }
}

puts "\nCandidates on the job against VSSIO ([llength $grid] grid points a sweep)"
puts [format "  %-5s %-7s %7s %6s %6s %8s %10s %10s %s" job deck seconds gmin optran iter. \
    "pin/0.1b" "ground/0.1b" "IN up at 1.8 V"]
foreach {label corner} $corners {
    set reference [dict create]
    set ramp [dict get $ramp_data ramp20_$label]
    set low [expr {[dict get $ramp vinl] - 0.05}]
    set high [expr {[dict get $ramp vinh] + 0.05}]
    foreach {name settings} $candidates {
        set job ${name}_$label
        set run [file join $folder $job]
        ::ucpadmod::measure::check_log [file join $run ngspice.log] 0
        set plan [expr {[dict exists $plans $job] ? [dict get $plans $job] : ""}]
        set drive [state_rows $run drive $plan]
        set off [state_rows $run off $plan]
        if {$name eq "hsa"} {
            set reference [list $drive $off]
        }
        lassign $reference ref_drive ref_off

        # Compare the receiver-independent entries with the present deck's:
        # the pin currents at every point, the ground current outside the
        # hysteresis window of the ramp; inside it, the ground current with
        # the ramp's rising branch
        set pin_worst 0.0
        set ground_worst 0.0
        set branch_worst 0.0
        set branch_at ""
        set in_18 ""
        for {set k 0} {$k < [llength $grid]} {incr k} {
            set v [lindex $grid $k]
            foreach {state rows ref} [list drive $drive $ref_drive off $off $ref_off] {
                set pin [lindex [dict get $rows $k] 1]
                set pin_worst [expr {max($pin_worst, [tenth $pin [lindex [dict get $ref $k] 1]])}]
            }
            set ground [lindex [dict get $off $k] 2]
            if {$v < $low || $v > $high} {
                set ground_worst [expr {max($ground_worst, [tenth $ground [lindex [dict get $ref_off $k] 2]])}]
            } elseif {abs($v - [dict get $ramp vinh]) > 0.01} {
                # Points within 10 mV of the ramp's Vinh lie where the ramp
                # is still switching
                set ratio [tenth $ground [ramp_ground_up $ramp $v]]
                if {$ratio > $branch_worst} {
                    set branch_worst $ratio
                    set branch_at $v
                }
            }
            if {abs($v - 1.8) < 1e-9} {
                set in_18 [format "%.3f V, ground %.3f mA (ramp up %.3f mA)" [lindex [dict get $off $k] 4] \
                    [expr {1e3 * $ground}] [expr {1e3 * [ramp_ground_up $ramp $v]}]]
            }
        }
        lassign [log_counts [file join $run ngspice.log]] gmin optran iterations
        set s [expr {[dict exists $seconds $job] ? round([dict get $seconds $job]) : "-"}]
        puts [format "  %-5s %-7s %7s %6d %6d %8s %10.3f %10.3f %s" $label $name $s $gmin $optran \
            $iterations $pin_worst $ground_worst $in_18]
        puts [format "  %-5s %-7s receiver's branch: ground current inside %.3f to %.3f V within %.3f tenths of the bound of the ramp's (worst at %s V)" \
            "" "" $low $high $branch_worst $branch_at]
    }
}
