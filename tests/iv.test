# I-V sweep measurement tests

lappend auto_path [file join [file dirname [info script]] .. lib]
package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require ucpadmod::measure
package require ucpadmod::characterise

# Make a scratch folder
set scratch build/test-tmp/iv
file delete -force $scratch
file mkdir $scratch
source [file join $root tests tools.tcl]

# Grid of five voltages whose 0 V is the third
set grid {-1.0 -0.5 0.0 0.5 1.0}

# Current into PAD at a grid voltage: a resistor of 100 ohm
proc current {v} {
    return [expr {$v / 100.0}]
}

# Write one wrdata file of a sweep: index, PAD, i(vpad), grounds,
# VDDIO, VCCD and signal inputs' currents, and IN, each after the index
# column. The grounds return 70 % of the current, VDDIO 30 % and VCCD and
# the signal inputs none, unless a change is given for one index.
proc sweep_file {name indices base sign {change {}}} {
    set path [file join $::scratch $name.dat]
    set f [open $path w]
    foreach k $indices {
        set g [grid_voltage $k]
        set v [expr {$base + $sign * $g}]
        set i [current $g]
        set row [dict create pad $v vpad $i vss [expr {0.7 * $i}] \
            vddio [expr {0.3 * $i}] vccd 0.0 sig 0.0 in [expr {$v > 0.2 ? 1.8 : 0.0}]]
        if {[dict exists $change $k]} {
            set row [dict merge $row [dict get $change $k]]
        }
        set line {}
        foreach column {pad vpad vss vddio vccd sig in} {
            set value [dict get $row $column]
            if {[string is double -strict $value]} {
                set value [format %.8e $value]
            }
            lappend line [format %.8e $k] $value
        }
        puts $f " [join $line {  }]"
    }
    close $f
    return $path
}

# Grid voltage at a sweep index, between grid points as the index's PWL
# maps it
proc grid_voltage {index} {
    set k [expr {int(floor($index))}]
    if {$k >= [llength $::grid] - 1} {
        return [lindex $::grid end]
    }
    set a [lindex $::grid $k]
    set b [lindex $::grid [expr {$k + 1}]]
    return [expr {$a + ($b - $a) * ($index - $k)}]
}

# Write a matching pair of up and down sweeps
proc sweep_pair {name {base 0.0} {sign 1} {up_change {}} {down_change {}}} {
    list [sweep_file ${name}_up {2 3 4} $base $sign $up_change] \
        [sweep_file ${name}_down {2 1 0} $base $sign $down_change]
}

test iv-1.1 {a sweep comes back in grid order with each rail's current} -body {
    lassign [sweep_pair good] up down
    set sweep [::ucpadmod::measure::iv_sweep $up $down $::grid 0.0 1]
    lmap name {pad pin vss supplies} {
        lmap value [dict get $sweep $name] {format %.4g $value}
    }
} -result {{-1 -0.5 0 0.5 1} {-0.01 -0.005 0 0.005 0.01} {-0.007 -0.0035 0 0.0035 0.007} {-0.003 -0.0015 0 0.0015 0.003}}

test iv-1.2 {a sweep against VDDIO puts PAD at VDDIO less the grid voltage} -body {
    lassign [sweep_pair vddio 3.3 -1] up down
    set sweep [::ucpadmod::measure::iv_sweep $up $down $::grid 3.3 -1]
    lmap name {pad up_pad} {
        lmap value [dict get $sweep $name] {format %.4g $value}
    }
} -result {{4.3 3.8 3.3 2.8 2.3} {3.3 2.8 2.3}}

test iv-1.3 {a sweep checked against the other rail fails} -body {
    lassign [sweep_pair wrong 3.3 -1] up down
    ::ucpadmod::measure::iv_sweep $up $down $::grid 0.0 1
} -returnCodes error -match glob -result {*PAD at 3.3 V where the grid puts it at 0 V}

test iv-1.4 {rails within the solver's tolerances pass} -body {
    # At 1.0 V: 10 mA into PAD, 7 mA less d out of the grounds, 3 mA out
    # of VDDIO; the limit is 3e-3 of 10 mA plus 969 devices' 1 pA, 30.001 uA
    lassign [sweep_pair within 0.0 1 {4 {vss 0.00697}}] up down
    ::ucpadmod::measure::iv_sweep $up $down $::grid 0.0 1 3e-3 1e-12 969
    expr 1
} -result 1

test iv-1.5 {rails just past the tolerances fail, at a large current and at none} -body {
    lassign [sweep_pair past 0.0 1 {4 {vss 0.0069699}}] up down
    set large [catch {::ucpadmod::measure::iv_sweep $up $down $::grid 0.0 1 3e-3 1e-12 969} message]
    # No current at 0 V but x out of the grounds: the limit is 969 pA and 3e-3 of x
    lassign [sweep_pair small 0.0 1 {2 {vss 9.8e-10}}] up down
    set small [catch {::ucpadmod::measure::iv_sweep $up $down $::grid 0.0 1 3e-3 1e-12 969} other]
    lassign [sweep_pair small_within 0.0 1 {2 {vss 9.7e-10}}] up down
    set within [catch {::ucpadmod::measure::iv_sweep $up $down $::grid 0.0 1 3e-3 1e-12 969}]
    list $large [string match {*at PAD 1 V the rails return*} $message] $small \
        [string match {*at PAD 0 V the rails return*} $other] $within
} -result {1 1 1 1 0}

test iv-1.11 {a transient operating point balances only with its signal inputs' current} -body {
    # A point that ngspice took from its transient operating point, the
    # disabled pad at p = +1, 2.97 V, 1.60 V, -40 C and 1.17 V: without the
    # signal inputs' 1.396 uA of charging current, 1.41 uA is missing where
    # the limit is 3e-3 of 157.6 uA plus 2,048 devices' 1 pA, 0.475 uA
    set without [catch {::ucpadmod::measure::iv_rails point 1.17 4.087086e-07 9.718151e-05 -1.57604e-04 \
        5.942257e-05 0.0 3e-3 1e-12 2048} message]
    set with [catch {::ucpadmod::measure::iv_rails point 1.17 4.087086e-07 9.718151e-05 -1.57604e-04 \
        5.942257e-05 1.396325e-06 3e-3 1e-12 2048}]
    list $without [string match {*1.41e-06 A apart where the solver's tolerances allow 4.75e-07 A} $message] $with
} -result {1 1 0}

test iv-1.17 {the signal inputs' current counts in the sum and in the limit} -body {
    # 11.6 nA returned through the signal inputs, as at the second held-out
    # triple's typical point; left out, the rails miss by more than 2.05 nA
    list [::ucpadmod::measure::iv_rails point 0.0 -2.50694e-10 1.96850e-09 -1.22315e-08 -1.56606e-09 \
            1.16e-08 3e-3 1e-12 2048] \
        [catch {::ucpadmod::measure::iv_rails point 0.0 -2.50694e-10 1.96850e-09 -1.22315e-08 -1.56606e-09 \
            0.0 3e-3 1e-12 2048}]
} -result {{} 1}

test iv-1.18 {a shunt left by a failed gmin stepping widens the limit by its current, and no more} -body {
    # The second held-out triple's typical point: 11.6 nA missing at PAD
    # 0 V; gmin on 9,717 equations at VDDIO 3.073 V allows 29.9 nA more.
    # 31 nA missing passes and 33 nA fails, where the limit is 32.0 nA
    set shunt [expr {1e-12 * 9717}]
    list [::ucpadmod::measure::iv_rails point 0.0 -2.50694e-10 1.96850e-09 -1.22309e-08 -1.56606e-09 \
            0.0 3e-3 1e-12 2048 $shunt 3.073] \
        [::ucpadmod::measure::iv_rails point 0.0 0.0 3.1e-08 0.0 0.0 0.0 3e-3 1e-12 2048 $shunt 3.073] \
        [catch {::ucpadmod::measure::iv_rails point 0.0 0.0 3.3e-08 0.0 0.0 0.0 3e-3 1e-12 2048 $shunt 3.073} message] \
        [string match {*allow 3.2e-08 A} $message]
} -result {{} {} 1 1}

test iv-1.19 {the shunt's allowance follows PAD above VDDIO} -body {
    # At PAD 7.26 V the shunt of 9.717 nS allows 70.5 nA, at 3.073 V 29.9 nA
    set shunt [expr {1e-12 * 9717}]
    list [::ucpadmod::measure::iv_rails point 7.26 0.0 6.0e-08 0.0 0.0 0.0 3e-3 1e-12 2048 $shunt 3.073] \
        [catch {::ucpadmod::measure::iv_rails point 3.0 0.0 6.0e-08 0.0 0.0 0.0 3e-3 1e-12 2048 $shunt 3.073}]
} -result {{} 1}

test iv-1.16 {a leakage point of a converged sweep passes} -body {
    # From the training run: 48 pA apart at PAD 3.63 V, where the currents
    # are below 1 nA and the limit is 2.05 nA
    ::ucpadmod::measure::iv_rails point 3.63 4.36557e-10 3.88966e-10 0 0 0 3e-3 1e-12 2048
} -result {}

test iv-1.6 {a sweep that stops early fails} -setup {
    set saved $::grid
    set ::grid {-1.5 -1.0 -0.5 0.0 0.5 1.0 1.5}
} -body {
    set up [sweep_file short_up {3 4 5} 0.0 1]
    set down [sweep_file short_down {3 2 1 0} 0.0 1]
    ::ucpadmod::measure::iv_sweep $up $down $::grid 0.0 1
} -cleanup {
    set ::grid $saved
} -returnCodes error -match glob -result {*short_up.dat: the sweep ends before grid point 6}

test iv-1.7 {a sweep with a point out of order fails} -body {
    set up [sweep_file order_up {2 4 3} 0.0 1]
    set down [sweep_file order_down {2 1 0} 0.0 1]
    ::ucpadmod::measure::iv_sweep $up $down $::grid 0.0 1
} -returnCodes error -match glob -result {*order_up.dat: grid point 4 where 3 was expected}

test iv-1.12 {a sweep in sub-steps keeps exactly the grid points} -body {
    set up [sweep_file sub_up {2 2.25 2.5 2.75 3 3.25 3.5 3.75 4} 0.0 1]
    set down [sweep_file sub_down {2 1.75 1.5 1.25 1 0.75 0.5 0.25 0} 0.0 1]
    set sweep [::ucpadmod::measure::iv_sweep $up $down $::grid 0.0 1]
    list [lmap v [dict get $sweep pad] {format %.4g $v}] [llength [dict get $sweep up_pad]]
} -result {{-1 -0.5 0 0.5 1} 9}

test iv-1.13 {sub-steps that miss a grid point fail} -body {
    set up [sweep_file miss_up {2 2.3 2.6 2.9 3.2 3.5 3.8 4} 0.0 1]
    set down [sweep_file miss_down {2 1.5 1 0.5 0} 0.0 1]
    ::ucpadmod::measure::iv_sweep $up $down $::grid 0.0 1
} -returnCodes error -match glob -result {*miss_up.dat: grid point 4 where 3 was expected}

test iv-1.14 {a sweep whose index steps back fails} -body {
    set up [sweep_file back_up {2 2.5 2.25 3 4} 0.0 1]
    set down [sweep_file back_down {2 1 0} 0.0 1]
    ::ucpadmod::measure::iv_sweep $up $down $::grid 0.0 1
} -returnCodes error -match glob -result {*back_up.dat: sweep index 2.25* does not move on from 2.5*}

test iv-1.15 {a truncated line fails} -body {
    lassign [sweep_pair truncated] up down
    set f [open $down a]
    puts $f " 0.00000000e+00 -1.0"
    close $f
    ::ucpadmod::measure::iv_sweep $up $down $::grid 0.0 1
} -returnCodes error -match glob -result {*truncated_down.dat:4: expected 14 numbers, found 2}

test iv-1.8 {a garbled number fails} -body {
    lassign [sweep_pair garbled 0.0 1 {3 {vss 1.5e-3x}}] up down
    ::ucpadmod::measure::iv_sweep $up $down $::grid 0.0 1
} -returnCodes error -match glob -result {*is no finite number}

test iv-1.9 {a missing file fails} -body {
    ::ucpadmod::measure::iv_sweep [file join $::scratch none.dat] [file join $::scratch none.dat] $::grid 0.0 1
} -returnCodes error -match glob -result {waveform file not found*}

test iv-1.10 {a grid without 0 V fails} -body {
    lassign [sweep_pair nozero] up down
    ::ucpadmod::measure::iv_sweep $up $down {-1.0 -0.5 0.1 0.5 1.0} 0.0 1
} -returnCodes error -result {the I-V grid lacks 0 V}

test iv-2.1 {a swept current within 1 uA and 0.1 % of the operating point passes} -body {
    # Limit 1 uA + 0.1 % of 50 mA = 51 uA
    format %.4g [::ucpadmod::measure::iv_cross_check 0.050050 0.05]
} -result 5e-05

test iv-2.2 {a swept current just past the limit fails, in both orders} -body {
    list [catch {::ucpadmod::measure::iv_cross_check 0.050052 0.05}] \
        [catch {::ucpadmod::measure::iv_cross_check 0.05 0.050052}]
} -result {1 1}

test iv-2.3 {a current of the other sign fails} -body {
    ::ucpadmod::measure::iv_cross_check -0.05 0.05
} -returnCodes error -match glob -result {swept current -0.05 A differs*}

test iv-2.5 {a swept current twice the operating point's fails} -body {
    ::ucpadmod::measure::iv_cross_check 0.1 0.05
} -returnCodes error -match glob -result {swept current 0.1 A differs*}

test iv-2.4 {a garbled current fails} -body {
    ::ucpadmod::measure::iv_cross_check 0.05 {}
} -returnCodes error -match glob -result {I-V cross-check needs two numbers*}

# Ramp of PAD from 0 to 2.7 V in 15 steps of 0.18 V and back, one step a
# microsecond, whose IN switches high between 1.80 and 1.98 V and low
# between 1.44 and 1.26 V
proc ramp {{in_up {}} {in_down {}}} {
    set time {}
    set pad {}
    set in {}
    for {set k 0} {$k <= 30} {incr k} {
        set v [expr {0.18 * ($k <= 15 ? $k : 30 - $k)}]
        lappend time [expr {1e-6 * $k}]
        lappend pad $v
        if {$k <= 15} {
            lappend in [expr {$v > 1.9 ? 1.8 : 0.0}]
        } else {
            lappend in [expr {$v > 1.35 ? 1.8 : 0.0}]
        }
    }
    return [list $time $pad $in]
}

test iv-3.1 {thresholds of a ramp are interpolated where IN passes its level, up and down} -body {
    # Up: IN from 0 to 1.8 V between PAD 1.80 and 1.98 V, half of VCCD at
    # the middle, 1.89 V; down: between 1.44 and 1.26 V, 1.35 V
    lassign [ramp] time pad in
    lmap v [::ucpadmod::measure::ramp_thresholds $time $pad $in 0.9] {format %.4f $v}
} -result {1.8900 1.3500}

test iv-3.2 {a ramp on which IN never switches back fails} -body {
    lassign [ramp] time pad in
    set in [lreplace $in 16 end {*}[lrepeat 15 1.8]]
    ::ucpadmod::measure::ramp_thresholds $time $pad $in 0.9
} -returnCodes error -match glob -result {IN on the ramp down: waveform never crosses 0.9 (fall)*}

test iv-3.3 {a ramp on which IN switches twice on the way up fails} -body {
    lassign [ramp] time pad in
    set in [lreplace $in 3 4 1.8 0.0]
    ::ucpadmod::measure::ramp_thresholds $time $pad $in 0.9
} -returnCodes error -match glob -result {IN on the ramp up: waveform crosses 0.9 back against the rise edge*}

test iv-3.4 {a ramp that does not come back down fails} -body {
    lassign [ramp] time pad in
    ::ucpadmod::measure::ramp_thresholds [lrange $time 0 15] [lrange $pad 0 15] [lrange $in 0 15] 0.9
} -returnCodes error -result {PAD does not rise and fall back in the ramp}

test iv-3.5 {lists of unequal length fail} -body {
    lassign [ramp] time pad in
    ::ucpadmod::measure::ramp_thresholds $time $pad [lrange $in 1 end] 0.9
} -returnCodes error -result {a ramp needs three equal lists of three points or more}

test iv-3.6 {a sweep with the input buffer disabled passes, and counts its points} -body {
    ::ucpadmod::measure::iv_receiver_off {0.0 1e-9 0.0 1e-9} {0.0 1.0 2.0 7.26} 0.9
} -result 4

test iv-3.7 {IN just below half of VCCD passes, and IN at it fails} -body {
    list [::ucpadmod::measure::iv_receiver_off {0.8999} {2.0} 0.9] \
        [catch {::ucpadmod::measure::iv_receiver_off {0.9} {2.0} 0.9} message] $message
} -result {1 1 {IN at 0.9 V with PAD at 2 V, at or above 0.9 V, so the input buffer was not disabled}}

test iv-3.8 {IN high at the first or at the last point fails, naming that point} -body {
    list [catch {::ucpadmod::measure::iv_receiver_off {1.8 0.0 0.0} {3.0 2.0 1.0} 0.9} a] $a \
        [catch {::ucpadmod::measure::iv_receiver_off {0.0 0.0 1.8} {1.0 2.0 3.0} 0.9} b] $b
} -result {1 {IN at 1.8 V with PAD at 3 V, at or above 0.9 V, so the input buffer was not disabled} 1 {IN at 1.8 V with PAD at 3 V, at or above 0.9 V, so the input buffer was not disabled}}

test iv-3.9 {a garbled check of the disabled input buffer fails} -body {
    list [catch {::ucpadmod::measure::iv_receiver_off {0.0 x} {1.0 2.0} 0.9} a] $a \
        [catch {::ucpadmod::measure::iv_receiver_off {0.0} {} 0.9} b] $b \
        [catch {::ucpadmod::measure::iv_receiver_off {0.0} {1.0} half} c] $c
} -result {1 {a check of the disabled input buffer needs numbers, got '2.0' and 'x'} 1 {a check of the disabled input buffer needs two equal lists} 1 {a check of the disabled input buffer needs a level, got 'half'}}

# One I-V job against VSSIO on a grid of seven voltages, written as its
# deck's files: 100 ohm pull-down, a receiver that draws 1 mA from VDDIO
# to the grounds while IN is low above 0.5 V, IN low in every sweep as the
# disabled input buffer holds it, IN switching at 1.8 V going up and at
# 1.2 V going down on the ramp, and a log. change may hold: log (extra log
# text), early (IN high from this PAD voltage up in every sweep, as an
# enabled receiver would switch), ramp_end (the ramp file's last time).
proc iv_job {name {change {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    set run [file join $folder iv_g1_c0_vssio]
    file mkdir $run
    set grid {-1.0 0.0 1.0 2.0 2.7 3.0 3.3}
    set corner {process 0 vddio 3.3 vccd 1.8 temp 25}
    set early [expr {[dict exists $change early] ? [dict get $change early] : Inf}]
    set f [open [file join $folder manifest.tcl] w]
    puts $f [list job [dict create name iv_g1_c0_vssio kind iv rail vssio grid $grid devices 2048 \
        corners [list $corner]]]
    close $f

    # Sweeps up and down from 0 V in quarter steps of the index
    foreach state {drive off} {
        foreach part {up down} indices {{1 1.25 1.5 1.75 2 2.25 2.5 2.75 3 3.25 3.5 3.75 4 4.25 4.5 4.75 5
                5.25 5.5 5.75 6} {1 0.75 0.5 0.25 0}} {
            set f [open [file join $run iv0_${state}_$part.dat] w]
            foreach i $indices {
                set k [expr {int(floor($i))}]
                set v [expr {$k >= 6 ? 3.3 : [lindex $grid $k] + ([lindex $grid [expr {$k + 1}]] - [lindex $grid $k]) * ($i - $k)}]
                set high [expr {$v >= $early}]
                set receiver [expr {$v > 0.5 && !$high ? 1e-3 : 0.0}]
                set pin [expr {$state eq "drive" ? $v / 100.0 : 0.0}]
                set row [list $v $pin [expr {$pin + $receiver}] [expr {-$receiver}] 0.0 0.0 [expr {$high ? 1.8 : 0.0}]]
                puts $f [join [lmap value $row {format "%.8e %.8e" $i $value}] "  "]
            }
            close $f
        }
    }

    # Ramp from 0 to 2.7 V in 15 us and back
    set end [expr {[dict exists $change ramp_end] ? [dict get $change ramp_end] : 3e-5}]
    set f [open [file join $run iv0_ramp.dat] w]
    for {set k 0} {$k <= 60} {incr k} {
        set t [expr {0.5e-6 * $k}]
        if {$t > $end * (1 + 1e-9)} {
            break
        }
        set v [expr {1.8e5 * ($k <= 30 ? $t : 3e-5 - $t)}]
        set in [expr {($k <= 30 && $v > 1.8) || ($k > 30 && $v > 1.2) ? 1.8 : 0.0}]
        puts $f [format "%.8e %.8e %.8e %.8e" $t $v $t $in]
    }
    close $f
    set f [open [file join $run ngspice.log] w]
    if {[dict exists $change start]} {
        puts $f [dict get $change start]
    }
    puts $f "Circuit Equations = 9717"
    puts $f "ucpadmod started 0"
    foreach rows {21 5 1 21 5 1 1 61} {
        puts $f "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"
        puts $f "No. of Data Rows : $rows"
    }
    puts $f "ucpadmod_op_current = 3.000000e-02"
    puts $f "ucpadmod_cap_drive = 1.850000e-12"
    puts $f "ucpadmod_cap_off = 1.970000e-12"
    if {[dict exists $change log]} {
        puts $f [dict get $change log]
    }
    puts $f "ucpadmod done 0"
    close $f
    return $folder
}

test iv-6.1 {an I-V job gives its tables, the ramp's thresholds and PAD's capacitances, and the receiver's current stands in no clamp table} -body {
    set entries [dict get [::ucpadmod::characterise::collect [iv_job clean]] p+0.00_v3.30_c1.800_t+25.0 entries]
    # The ramp's points lie 90 mV apart: IN passes 0.9 V halfway between
    # PAD 1.80 and 1.89 V going up, and between 1.26 and 1.17 V going down
    lmap key {iv.pulldown.2 iv.gnd_clamp.2 iv.gnd_clamp.3 input.vinh input.vinl cap_ac.drive_low cap_ac.off_low} {
        format %.4g [dict get $entries $key]
    }
} -result {0.01 0 0 1.845 1.215 1.85 1.97}

test iv-6.2 {a job whose log shows ngspice's transient operating point fails} -body {
    ::ucpadmod::characterise::collect [iv_job optran {log {Note: Transient op started}}]
} -returnCodes error -match glob -result {*iv_g1_c0_vssio*transient operating point, which is no DC solution}

test iv-6.7 {a starting state from the transient operating point passes, and a log without it fails} -body {
    set entries [dict get [::ucpadmod::characterise::collect [iv_job seeded \
        {start {Note: Transient op started}}]] p+0.00_v3.30_c1.800_t+25.0 entries]
    set folder [iv_job unstarted]
    set path [file join $folder iv_g1_c0_vssio ngspice.log]
    set f [open $path]
    set text [read $f]
    close $f
    set f [open $path w]
    puts -nonewline $f [string map {"ucpadmod started 0\n" ""} $text]
    close $f
    list [format %.4g [dict get $entries iv.pulldown.2]] \
        [catch {::ucpadmod::characterise::collect $folder} message] \
        [string match {*the log does not show the starting state found} $message]
} -result {0.01 1 1}

test iv-6.8 {every sweep point carries gshunt on each equation that the log counts, whatever the steppings before the start} -body {
    set before "Warning: True gmin stepping failed\nNote: Starting source stepping\nCircuit Equations = 9717\nucpadmod started 0\n"
    set none "Note: Dynamic gmin stepping completed\nCircuit Equations = 9717\nucpadmod started 0\n"
    set sweeps [string repeat "Doing analysis at TEMP = 25\nNo. of Data Rows : 81\n" 4]
    lmap text [list $before$sweeps $none$sweeps] {
        set points [::ucpadmod::characterise::iv_shunt_points $text [string first "ucpadmod started" $text]]
        list [format %.4g [dict get $points conductance]] [dict get $points drive_up] [dict get $points off_down]
    }
} -result {{9.717e-09 {1 {}} {1 {}}} {9.717e-09 {1 {}} {1 {}}}}

test iv-6.11 {a source stepping inside a sweep takes the shunt off from the point after the last index printed before it to the first printed after it, and a gmin stepping changes nothing} -body {
    set text "Circuit Equations = 9717\nucpadmod started 0\n"
    append text "Doing analysis at TEMP = 83.75\n Reference value :  7.9e+01 Reference value :  9.0e+01Note: Starting source stepping\nNote: Source stepping completed\n Reference value :  9.05e+01\nNo. of Data Rows : 81\n"
    append text "Doing analysis at TEMP = 83.75\nNo. of Data Rows : 317\n"
    append text "Doing analysis at TEMP = 83.75\nNo. of Data Rows : 1\n"
    append text "Doing analysis at TEMP = 83.75\n Reference value :  8.0e+01Note: Dynamic gmin stepping completed\nNo. of Data Rows : 81\n"
    append text "Doing analysis at TEMP = 83.75\nNote: Starting source stepping\n Reference value :  7.5e+01\nNo. of Data Rows : 317\n"
    set points [::ucpadmod::characterise::iv_shunt_points $text [string first "ucpadmod started" $text]]
    list [format %.4g [dict get $points conductance]] {*}[lmap sweep {drive_up drive_down off_up off_down} {
        dict get $points $sweep
    }]
} -result {9.717e-09 {1 {{90.0 0 after} {90.5 1 after}}} {1 {}} {1 {}} {0 {{75.0 1 after}}}}

test iv-6.12 {a log with a sweep too few after the start fails} -body {
    set text "Circuit Equations = 9717\nucpadmod started 0\n[string repeat "Doing analysis at TEMP = 25\nNo. of Data Rows : 81\n" 3]"
    ::ucpadmod::characterise::iv_shunt_points $text 0
} -returnCodes error -result {the log shows 3 sweeps after the start, the deck runs 4}

test iv-6.13 {a shunt-sized miss passes where the shunt is on, fails on the span of a source stepping, and a change on no point of the sweep fails} -body {
    # At 0.5 V (index 3) no current into PAD and 0.98 nA out of the
    # grounds: 969 devices allow 0.969 nA, and the shunt 1 nS at 3.3 V more
    lassign [sweep_pair shunted 0.0 1 {3 {vpad 0.0 vss 9.8e-10 vddio 0.0}}] up down
    set result [lmap points [list {up {1 {}}} {up {1 {{2.0 0 after} {3.0 1 after}}}} \
            {up {1 {{2.0 0 after} {4.0 1 after}}}} {up {0 {{3.0 1 after}}}} {up {1 {{3.0 0 after}}}}] {
        catch {::ucpadmod::measure::iv_sweep $up $down $::grid 0.0 1 3e-3 1e-12 969 1e-9 3.3 $points}
    }]
    lappend result [catch {::ucpadmod::measure::iv_sweep $up $down $::grid 0.0 1 3e-3 1e-12 969 1e-9 3.3 \
        {up {1 {{3.5 0 after}}}}} message] [string match {*stepping at sweep index 3.5 falls on no point*} $message]
} -result {0 1 1 1 0 1 1}

test iv-6.9 {a log without a count of circuit equations fails} -body {
    set bare "Note: Starting source stepping\nucpadmod started 0\n"
    ::ucpadmod::characterise::iv_shunt_points $bare [string first "ucpadmod started" $bare]
} -returnCodes error -result {the log gives no count of circuit equations, which the rails' check needs}

# The shunt's cause, on ngspice itself: a divider of two 1e12 ohm resistors
# sits at 0.5 V, and a conductance g to ground on its middle node moves it
# to 1 / (2 + g R). Returns the conductance that each of two operating
# points in a row gives.
proc shunt_conductances {gminsteps} {
    set folder [file join $::scratch shunt_[string map {" " _ = _} $gminsteps]]
    file mkdir $folder
    set f [open tests/cases/shunt_divider.sp]
    set text [string map [list @GMINSTEPS@ $gminsteps] [read $f]]
    close $f
    set deck [file join $folder divider.sp]
    set f [open $deck w]
    puts -nonewline $f $text
    close $f
    set log [exec ngspice -b $deck 2>@1]
    set values [regexp -all -inline {v\(2\) = (\S+)} $log]
    if {[llength $values] != 4} {
        error "ngspice printed no two values of v(2): $log"
    }
    lmap {- v} $values {
        format %.4g [expr {(1.0 / $v - 2.0) / 1e12}]
    }
}

test iv-6.10 {with gshunt, ngspice keeps it on the diagonal after a gmin and after a source stepping, and the source stepping's own solution lacks it} -body {
    need_program ngspice
    list [shunt_conductances "gminsteps=0 gshunt=1e-12"] [shunt_conductances "gminsteps=1 gshunt=1e-12"] \
        [shunt_conductances gminsteps=0] [dict get [::ucpadmod::characterise::iv_tolerances] gshunt]
} -result {{0 1e-12} {1e-12 1e-12} {0 1e-12} 1e-12}

test iv-6.3 {a sweep in which IN rises fails, because the input buffer was not disabled} -body {
    # IN high from 1.0 V up in the sweeps, as an enabled receiver reads
    ::ucpadmod::characterise::collect [iv_job early {early 1.0}]
} -returnCodes error -match glob -result {*iv_g1_c0_vssio*the drive sweep up against vssio: IN at 1.8 V with PAD at 1 V, at or above 0.9 V, so the input buffer was not disabled*}

test iv-6.4 {a ramp that ends early fails} -body {
    ::ucpadmod::characterise::collect [iv_job short {ramp_end 2.5e-5}]
} -returnCodes error -match glob -result {*iv0_ramp.dat: ends at 2.50000000e-05 s before the stop time 3e-05 s}

test iv-6.5 {a job whose manifest gives no device count fails} -body {
    set folder [iv_job nodevices]
    set f [open [file join $folder manifest.tcl]]
    set text [read $f]
    close $f
    set f [open [file join $folder manifest.tcl] w]
    puts -nonewline $f [string map {"devices 2048 " ""} $text]
    close $f
    ::ucpadmod::characterise::collect $folder
} -returnCodes error -match glob -result {*the manifest gives no device count, which the rails' check needs}

test iv-6.6 {the device count of a netlist leaves out its capacitors, and an empty netlist fails} -body {
    set path [file join $::scratch count.spice]
    set f [open $path w]
    puts $f ".subckt pad A B\nX0 A B C D nfet w=1 l=1\nD1 A B diode\nR2 A B 10\nC3 A B 1f\nc4 A B 1f\nm5 A B C D nmos\n.ends pad"
    close $f
    set empty [file join $::scratch empty.spice]
    set f [open $empty w]
    puts $f ".subckt pad A B\nC3 A B 1f\n.ends pad"
    close $f
    list [::ucpadmod::characterise::device_count $path] \
        [catch {::ucpadmod::characterise::device_count $empty} message] $message
} -result [list 4 1 "[file join $::scratch empty.spice] holds no device"]

# Disabled PAD current of a pad with a ground clamp that starts at -0.5 V
# and a power clamp that starts 0.5 V above VDDIO, 20 mA per volt past
# each, and a leakage of 1 nA per volt between
proc pad_current {v vddio} {
    if {$v < -0.5} {
        return [expr {0.02 * ($v + 0.5)}]
    }
    if {$v > $vddio + 0.5} {
        return [expr {0.02 * ($v - $vddio - 0.5)}]
    }
    return [expr {1e-9 * $v}]
}

# Both clamp tables of that pad, and its current on both sweeps
proc clamp_tables {grid vddio} {
    foreach name {ground power low high} {
        set $name {}
    }
    foreach v $grid {
        lappend low [pad_current $v $vddio]
        lappend high [pad_current [expr {$vddio - $v}] $vddio]
        lappend ground [::ucpadmod::characterise::clamp_share vssio $v $vddio [lindex $low end]]
        lappend power [::ucpadmod::characterise::clamp_share vddio $v $vddio [lindex $high end]]
    }
    list $ground $power $low $high
}

set clamp_grid {-3.0 -2.0 -1.5 -1.0 -0.8 -0.6 -0.4 0.0 1.0 2.0 3.0 4.0 5.0 6.0}

test iv-7.1 {PAD at VDDIO goes to [GND Clamp], and 1 mV above it to [POWER Clamp]} -body {
    list [::ucpadmod::characterise::clamp_share vssio 3.3 3.3 0.01] \
        [::ucpadmod::characterise::clamp_share vssio 3.301 3.3 0.01] \
        [::ucpadmod::characterise::clamp_share vddio 0.0 3.3 0.01] \
        [::ucpadmod::characterise::clamp_share vddio -0.001 3.3 0.01]
} -result {0.01 0.0 0.0 0.01}

test iv-7.2 {a garbled current or an unknown rail fails the split} -body {
    list [catch {::ucpadmod::characterise::clamp_share vssio 1.0 3.3 x} a] $a \
        [catch {::ucpadmod::characterise::clamp_share vccd 1.0 3.3 0.01} b] $b
} -result {1 {clamp share: 'x' is no number} 1 {clamp share: no rail 'vccd' (vssio or vddio)}}

test iv-7.3 {the split of both sweeps adds up to PAD's current at every row judged, with VDDIO off the grid} -body {
    lassign [::ucpadmod::measure::clamp_sum $::clamp_grid 3.07 {*}[clamp_tables $::clamp_grid 3.07]] \
        worst judged
    list [expr {$worst < 1e-4}] $judged
} -result {1 16}

test iv-7.4 {either clamp table shifted by one grid row fails the sum} -body {
    lassign [clamp_tables $::clamp_grid 3.07] ground power low high
    set shifted_ground [concat [lrange $ground 1 end] [lindex $ground end]]
    set shifted_power [concat [lindex $power 0] [lrange $power 0 end-1]]
    list [catch {::ucpadmod::measure::clamp_sum $::clamp_grid 3.07 $shifted_ground $power $low $high} a] \
        [regexp -inline {[0-9.]+ times} $a] \
        [catch {::ucpadmod::measure::clamp_sum $::clamp_grid 3.07 $ground $shifted_power $low $high} b] \
        [regexp -inline {[0-9.]+ times} $b]
} -result {1 {{13.3 times}} 1 {{20 times}}}

test iv-7.5 {a clamp table that holds the current of both sides counts it twice and fails} -body {
    lassign [clamp_tables $::clamp_grid 3.07] ground power low high
    ::ucpadmod::measure::clamp_sum $::clamp_grid 3.07 $low $power $low $high
} -returnCodes error -match glob -result {the clamp tables do not add up to PAD's disabled current, * V of the sweep against VDDIO*}

test iv-7.6 {a missing or garbled disabled sweep fails the sum} -body {
    lassign [clamp_tables $::clamp_grid 3.07] ground power low high
    list [catch {::ucpadmod::measure::clamp_sum $::clamp_grid 3.07 $ground $power $low {}} a] $a \
        [catch {::ucpadmod::measure::clamp_sum $::clamp_grid 3.07 $ground $power [lreplace $low 2 2 nan] $high} b] $b
} -result {1 {clamp sum: the high list has 0 values, the grid 14} 1 {clamp sum: the low list holds 'nan', no number}}

test iv-7.7 {a receiver bump that moves along the voltage axis between corners stands in the grounds' current and in no clamp table} -body {
    # The receiver draws 1 mA from the supplies to the grounds within
    # 0.5 V below its threshold, 1.1 VCCD, and PAD takes 1 nA per volt
    set grid {0.0 1.0 1.6 1.8 2.0 2.2 3.0}
    set result {}
    foreach vccd {1.60 1.95} {
        set threshold [expr {1.1 * $vccd}]
        set grounds {}
        set table {}
        foreach v $grid {
            set pad [expr {1e-9 * $v}]
            set bump [expr {$v > $threshold - 0.5 && $v < $threshold ? 1e-3 : 0.0}]
            lappend grounds [format %.3g [expr {$pad + $bump}]]
            lappend table [format %.3g [::ucpadmod::characterise::clamp_share vssio $v 3.3 $pad]]
        }
        lappend result $grounds $table
    }
    set result
} -result {{0 1e-09 0.001 1.8e-09 2e-09 2.2e-09 3e-09} {0 1e-09 1.6e-09 1.8e-09 2e-09 2.2e-09 3e-09} {0 1e-09 1.6e-09 0.001 0.001 2.2e-09 3e-09} {0 1e-09 1.6e-09 1.8e-09 2e-09 2.2e-09 3e-09}}

test iv-4.1 {the sweep index of a voltage between grid points, in the first and last intervals} -body {
    set grid {-1.0 0.0 0.5 2.0}
    lmap v {-1.0 -0.75 0.0 0.25 1.25 2.0} {::ucpadmod::characterise::grid_index $grid $v}
} -result {0.000000 0.250000 1.000000 1.500000 2.500000 3.000000}

test iv-4.2 {a voltage just outside the grid fails, on both sides} -body {
    set grid {-1.0 0.0 0.5 2.0}
    list [catch {::ucpadmod::characterise::grid_index $grid -1.001} a] $a \
        [catch {::ucpadmod::characterise::grid_index $grid 2.001} b] $b
} -result {1 {-1.001 V lies outside the I-V grid} 1 {2.001 V lies outside the I-V grid}}

test iv-5.1 {the band's I-V grid is one line of 100 ascending voltages from -3.63 to 7.26 V} -body {
    package require ucpadmod::band
    set grid [::ucpadmod::band::iv_grid 3v3]
    set ascending 1
    for {set k 1} {$k < [llength $grid]} {incr k} {
        if {[lindex $grid $k] <= [lindex $grid [expr {$k - 1}]]} {
            set ascending 0
        }
    }
    list [string first \n $grid] [llength $grid] $ascending [lindex $grid 0] [lindex $grid end]
} -result {-1 100 1 -3.63 7.26}

test iv-5.2 {the grid steps 10 mV from -1.10 to -0.40 V} -body {
    set grid [::ucpadmod::band::iv_grid 3v3]
    set wide {}
    for {set k 1} {$k < [llength $grid]} {incr k} {
        set a [lindex $grid [expr {$k - 1}]]
        set b [lindex $grid $k]
        set step [expr {$b - $a}]
        if {$a >= -1.1 - 1e-9 && $b <= -0.4 + 1e-9 && abs($step - 0.01) > 1e-9} {
            lappend wide "$a to $b"
        }
    }
    set wide
} -result {}

cleanupTests
