# Waveform measurements

package provide ucpadmod::measure 1.0

namespace eval ::ucpadmod::measure {}

# Text of an ngspice log
proc ::ucpadmod::measure::ReadLog {path} {
    if {![file readable $path]} {
        error "ngspice log not found: $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# First line of an ngspice log that reports an error, or an empty string
proc ::ucpadmod::measure::error_line {text} {
    set patterns {
        {(?i)^\s*error}
        {(?i)\merror:}
        {(?i)timestep too small}
        {(?i)singular matrix}
        {(?i)iteration limit reached}
        {(?i)simulation\(s\) aborted}
        {(?i)could not find a valid modelname}
        {(?i)no such vector}
        {(?i)transient op failed}
        {(?i)^\s*fatal}
    }
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                return $line
            }
        }
    }
    return ""
}

# Fail on any ngspice error in a log, and check each expected tag. The
# log is read line by line. An operating point that ngspice's transient op
# found after gmin and source stepping failed is accepted.
proc ::ucpadmod::measure::check_log {path tags} {
    set text [ReadLog $path]
    set line [error_line $text]
    if {$line ne ""} {
        error "$path: ngspice reported: [string trim $line]"
    }
    foreach tag $tags {
        if {![regexp "(?n)^ucpadmod done [string map {. \\.} $tag]\\s*$" $text]} {
            error "$path: run $tag did not finish"
        }
    }
}

# Read a wrdata file of time-value column pairs
proc ::ucpadmod::measure::read_wrdata {path count {stop {}}} {
    if {![file readable $path]} {
        error "waveform file not found: $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set time {}
    set columns [lrepeat $count {}]
    set number 0
    foreach line [split [string trimright $text] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $count} {
            error "$path:$number: expected [expr {2 * $count}] numbers, found [llength $words]"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *n* $word]} {
                error "$path:$number: '$word' is no finite number"
            }
        }
        lappend time [lindex $words 0]
        for {set i 0} {$i < $count} {incr i} {
            lset columns $i end+1 [lindex $words [expr {2 * $i + 1}]]
        }
    }
    if {[llength $time] < 3} {
        error "$path: fewer than three time points"
    }
    if {$stop ne "" && [lindex $time end] < $stop * (1 - 1e-6)} {
        error "$path: ends at [lindex $time end] s before the stop time $stop s"
    }
    return [list $time {*}$columns]
}

# Time at which a waveform crosses a level once in a window
proc ::ucpadmod::measure::crossing {time values level direction from to} {
    set found {}
    set n [llength $time]
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $time $i]
        if {$t1 <= $from} {
            continue
        }
        set t0 [lindex $time [expr {$i - 1}]]
        if {$t0 >= $to} {
            break
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set up [expr {$v0 < $level && $v1 >= $level}]
        set down [expr {$v0 > $level && $v1 <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $from && $t <= $to} {
                lappend found $t
            }
        } elseif {($direction eq "rise" && $down) || ($direction eq "fall" && $up)} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $from && $t <= $to && [llength $found]} {
                error "waveform crosses $level back against the $direction edge at $t s"
            }
        }
    }
    if {$direction ni {rise fall}} {
        error "direction '$direction' is neither rise nor fall"
    }
    if {[llength $found] == 0} {
        error "waveform never crosses $level ($direction) between $from and $to s"
    }
    if {[llength $found] > 1} {
        error "waveform crosses $level ($direction) [llength $found] times between $from and $to s"
    }
    return [lindex $found 0]
}

# Value of a waveform at a time, by linear interpolation
proc ::ucpadmod::measure::value_at {time values t} {
    set n [llength $time]
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error "time $t s lies outside the waveform"
    }
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $time $i]
        if {$t1 >= $t} {
            set t0 [lindex $time [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# Delay and transition of each edge, with its settling check
proc ::ucpadmod::measure::edges {time input output vin vout edges {settle 0.01}} {
    set result {}
    foreach edge $edges {
        set direction [dict get $edge direction]
        set from [dict get $edge start]
        set to [dict get $edge end]
        set t_in [crossing $time $input [expr {0.5 * $vin}] $direction $from $to]
        set t_out [crossing $time $output [expr {0.5 * $vout}] $direction $t_in $to]
        set t20 [crossing $time $output [expr {0.2 * $vout}] $direction $from $to]
        set t80 [crossing $time $output [expr {0.8 * $vout}] $direction $from $to]
        set transition [expr {abs($t80 - $t20)}]
        # Read the settled level just before the window ends, or at the
        # last time point where the transient stopped a few digits short
        # of the window's end, which read_wrdata has checked
        set final [value_at $time $output [expr {min($to * (1 - 1e-9), [lindex $time end])}]]
        set target [expr {$direction eq "rise" ? $vout : 0.0}]
        if {abs($final - $target) > $settle * $vout} {
            error [format "%s edge at %.4g s: output at %.4g V, not within %g %% of %.4g V by the next edge" \
                $direction $from $final [expr {100 * $settle}] $target]
        }
        lappend result [dict create direction $direction transition_in [dict get $edge transition] \
            delay [expr {$t_out - $t_in}] transition $transition]
    }
    return $result
}

# Charge through a source over a window, by the trapezoidal rule
proc ::ucpadmod::measure::charge {time current from to} {
    set q 0.0
    set n [llength $time]
    for {set i 1} {$i < $n} {incr i} {
        set t0 [lindex $time [expr {$i - 1}]]
        set t1 [lindex $time $i]
        if {$t1 <= $from || $t0 >= $to} {
            continue
        }
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set ia [value_at $time $current $a]
        set ib [value_at $time $current $b]
        set q [expr {$q + 0.5 * ($ia + $ib) * ($b - $a)}]
    }
    return $q
}

# Values that ngspice's meas printed under one name, in run order
proc ::ucpadmod::measure::meas_values {path name} {
    set values {}
    foreach line [split [ReadLog $path] \n] {
        if {[regexp "^$name\\s*=\\s*(\\S+)" $line -> value]} {
            if {![string is double -strict $value]} {
                error "$path: $name is no number: $value"
            }
            lappend values $value
        }
    }
    return $values
}

# Compare a parsed delay with meas on the same waveform
proc ::ucpadmod::measure::cross_check {parsed meas {absolute 1e-13} {relative 1e-3}} {
    if {![string is double -strict $parsed] || ![string is double -strict $meas]} {
        error "cross-check needs two numbers, got '$parsed' and '$meas'"
    }
    if {abs($parsed - $meas) > $absolute + $relative * abs($meas)} {
        error [format "parsed delay %.6g s differs from meas %.6g s" $parsed $meas]
    }
    return [expr {abs($parsed - $meas)}]
}

# Values that meas printed for the first edge of each direction, one a
# corner of the log; a dict from direction to the list of values
proc ::ucpadmod::measure::first_meas {log directions count} {
    set meas [dict create]
    foreach direction $directions {
        set values [meas_values $log ucpadmod_meas_$direction]
        if {[llength $values] != $count} {
            error "$log: [llength $values] meas results of the first $direction for $count corners"
        }
        dict set meas $direction $values
    }
    return $meas
}

# Compare the first parsed edge of each direction with its meas value;
# meas is a dict from direction to the value meas printed for it
proc ::ucpadmod::measure::cross_check_first {measured meas} {
    dict for {direction value} $meas {
        set found 0
        foreach m $measured {
            if {[dict get $m direction] eq $direction} {
                if {[catch {cross_check [dict get $m delay] $value} message]} {
                    error "first $direction: $message"
                }
                set found 1
                break
            }
        }
        if {!$found} {
            error "no $direction edge measured for its meas value"
        }
    }
}

# One I-V sweep on a grid from its two wrdata files, the up sweep from the
# grid's 0 V to its last point and the down sweep back to its first, each
# in sub-steps of the index that land on every grid point. PAD must sit at
# base + sign times each grid voltage, and the columns are PAD, the
# current of the sense source into PAD, the currents returned through the
# grounds, VDDIO, VCCD and the signal inputs, and IN. Returns per grid
# point the PAD voltage, the current into PAD, the current returned
# through the grounds, through the supplies and through the signal
# inputs, and IN, and each sweep's PAD and IN at every point in the order
# simulated.
proc ::ucpadmod::measure::iv_sweep {up down grid base sign {reltol 3e-3} {abstol 1e-12} {devices 1}
        {shunt 0.0} {vmax 0.0} {points {}}} {
    set zero [lsearch -exact -real $grid 0.0]
    if {$zero < 0} {
        error "the I-V grid lacks 0 V"
    }
    set last [expr {[llength $grid] - 1}]
    set rows [dict create]
    set result [dict create]
    foreach path [list $up $down] part {up down} from [list $zero $zero] to [list $last 0] {
        set data [read_wrdata $path 7]
        lassign $data index pad current ground vddio vccd signal in
        set step [expr {$to >= $from ? 1 : -1}]
        set k $from
        set previous ""

        # Take the shunt at every point, or where the points of the sweep
        # give it, from its state at the first point and its changes, each
        # at or after a sweep index
        set on 1
        set changes {}
        if {[dict exists $points $part]} {
            lassign [dict get $points $part] on changes
        }
        set met {}
        foreach i $index v $pad j $current g $ground a $vddio b $vccd s $signal n $in {
            if {$previous ne "" && ($i - $previous) * $step <= 0} {
                error "$path: sweep index $i does not move on from $previous"
            }
            set c 0
            foreach change $changes {
                lassign $change at state when
                set here [expr {$when eq "at" ? $i : $previous}]
                if {$here ne "" && abs($at - $here) < 1e-9} {
                    set on $state
                    lappend met $c
                }
                incr c
            }
            set previous $i
            iv_rails $path $v $j $g $a $b $s $reltol $abstol $devices [expr {$on ? $shunt : 0.0}] $vmax

            # Keep the points on the grid, each once and in order
            if {abs($i - round($i)) > 1e-6} {
                continue
            }
            if {round($i) != $k} {
                error "$path: grid point [expr {round($i)}] where $k was expected"
            }
            set target [expr {$base + $sign * [lindex $grid $k]}]
            if {abs($v - $target) > 1e-6} {
                error [format "%s: PAD at %.6g V where the grid puts it at %.6g V" $path $v $target]
            }
            dict set rows $k [list $v [expr {double($j)}] $g [expr {$a + $b}] $s $n]
            incr k $step
        }
        if {$k != $to + $step} {
            error "$path: the sweep ends before grid point $k"
        }
        # Count a change after the last point as met, for no point follows
        set c 0
        foreach change $changes {
            lassign $change at state when
            if {$when eq "after" && $previous ne "" && abs($at - $previous) < 1e-9} {
                lappend met $c
            }
            incr c
        }
        for {set c 0} {$c < [llength $changes]} {incr c} {
            if {$c ni $met} {
                error "$path: the log's stepping at sweep index [lindex $changes $c 0] falls on no point of the sweep"
            }
        }
        dict set result ${part}_pad $pad
        dict set result ${part}_in $in
    }
    foreach name {pad pin vss supplies signals in} column {0 1 2 3 4 5} {
        dict set result $name [lmap k [lsort -integer [dict keys $rows]] {
            lindex [dict get $rows $k] $column
        }]
    }
    return $result
}

# Check that the rails and the signal inputs return the current that
# enters PAD. The sense source's current flows from its positive node into
# PAD. Each current is a sum of the devices' currents, each converged to
# reltol of itself plus abstol, so the returned current may miss PAD's by
# reltol of the largest of the five plus abstol for each device of the
# netlist. A shunt conductance from every equation of the circuit to
# ground (gshunt) returns current to ground outside every source, at most
# the shunt times the larger of PAD's voltage and vmax (VDDIO).
proc ::ucpadmod::measure::iv_rails {path v pin ground vddio vccd signals reltol abstol devices
        {shunt 0.0} {vmax 0.0}} {
    set returned [expr {$ground + $vddio + $vccd + $signals}]
    set limit [expr {$reltol * max(abs($pin), abs($ground), abs($vddio), abs($vccd), abs($signals)) \
        + $devices * $abstol + $shunt * max(abs($v), $vmax)}]
    if {abs($pin - $returned) > $limit} {
        error [format "%s: at PAD %.4g V the rails return %.6g A of the %.6g A into PAD, %.3g A apart where the solver's tolerances allow %.3g A" \
            $path $v $returned $pin [expr {abs($pin - $returned)}] $limit]
    }
}

# Compare the current of a sweep point with an operating point at the
# same PAD voltage
proc ::ucpadmod::measure::iv_cross_check {swept op {absolute 1e-6} {relative 1e-3}} {
    if {![string is double -strict $swept] || ![string is double -strict $op]} {
        error "I-V cross-check needs two numbers, got '$swept' and '$op'"
    }
    if {abs($swept - $op) > $absolute + $relative * abs($op)} {
        error [format "swept current %.6g A differs from the operating point's %.6g A" $swept $op]
    }
    return [expr {abs($swept - $op)}]
}

# Input thresholds of a slow ramp of PAD up and back down: the PAD voltage
# at which IN passes a level on the way up (Vinh) and on the way down
# (Vinl). IN must pass the level exactly once each way.
proc ::ucpadmod::measure::ramp_thresholds {time pad in level} {
    if {[llength $time] != [llength $pad] || [llength $time] != [llength $in] || [llength $time] < 3} {
        error "a ramp needs three equal lists of three points or more"
    }
    set top 0
    for {set j 1} {$j < [llength $pad]} {incr j} {
        if {[lindex $pad $j] > [lindex $pad $top]} {
            set top $j
        }
    }
    if {$top == 0 || $top == [llength $pad] - 1} {
        error "PAD does not rise and fall back in the ramp"
    }
    set t_top [lindex $time $top]
    if {[catch {crossing $time $in $level rise [lindex $time 0] $t_top} t_up]} {
        error "IN on the ramp up: $t_up"
    }
    if {[catch {crossing $time $in $level fall $t_top [lindex $time end]} t_down]} {
        error "IN on the ramp down: $t_down"
    }
    return [list [value_at $time $pad $t_up] [value_at $time $pad $t_down]]
}

# Check that the input buffer stays disabled along a sweep: IN below the
# level at every point, so that no point of the sweep saw the receiver
# switch. Returns the count of points judged.
proc ::ucpadmod::measure::iv_receiver_off {in pad level} {
    if {[llength $pad] != [llength $in] || ![llength $pad]} {
        error "a check of the disabled input buffer needs two equal lists"
    }
    if {![string is double -strict $level]} {
        error "a check of the disabled input buffer needs a level, got '$level'"
    }
    foreach v $pad n $in {
        if {![string is double -strict $v] || ![string is double -strict $n]} {
            error "a check of the disabled input buffer needs numbers, got '$v' and '$n'"
        }
        if {$n >= $level} {
            error [format "IN at %.4g V with PAD at %.4g V, at or above %.4g V, so the input buffer was not disabled" \
                $n $v $level]
        }
    }
    return [llength $pad]
}

# Check that the clamp tables of one corner add up to the disabled pad's
# current of both sweeps, as an IBIS simulator sums them. Each table is
# judged at its own rows on its own side of VDDIO ([GND Clamp] where PAD
# is at or below VDDIO, [POWER Clamp] where PAD is above it), against the
# PAD current of the sweep that gave the row, with the other table
# interpolated at the same PAD voltage. The other side's rows are judged
# in the other table, because a row there takes the other table's current
# from between its rows. The bound is that of the I-V tables (5 % of the
# current or 0.2 mA). Returns the worst ratio, the count of rows judged
# and where the worst lies.
proc ::ucpadmod::measure::clamp_sum {grid vddio ground power low high} {
    set n [llength $grid]
    foreach name {ground power low high} {
        if {[llength [set $name]] != $n} {
            error "clamp sum: the $name list has [llength [set $name]] values, the grid $n"
        }
        foreach value [set $name] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "clamp sum: the $name list holds '$value', no number"
            }
        }
    }
    if {$n < 2 || ![string is double -strict $vddio]} {
        error "clamp sum: needs a grid of two voltages or more and a VDDIO"
    }

    # Sum each table with the other at the same PAD voltage
    set worst 0.0
    set judged 0
    set where ""
    foreach own [list $ground $power] other [list $power $ground] pad [list $low $high] \
            label {VSSIO VDDIO} {
        foreach v $grid mine $own current $pad {
            set u [expr {$vddio - $v}]
            set side [expr {$label eq "VSSIO" ? $v <= $vddio : $v < 0.0}]
            if {!$side || $u < [lindex $grid 0] || $u > [lindex $grid end]} {
                continue
            }
            set sum [expr {$mine + [value_at $grid $other $u]}]
            set ratio [expr {abs($sum - $current) / max(0.05 * abs($current), 2e-4)}]
            incr judged
            if {$ratio > $worst} {
                set worst $ratio
                set where [format "%s V of the sweep against %s: tables %.6g A, PAD %.6g A" \
                    $v $label $sum $current]
            }
        }
    }
    if {$worst > 1.0} {
        error [format "the clamp tables do not add up to PAD's disabled current, %.3g times the bound at %s" \
            $worst $where]
    }
    return [list $worst $judged $where]
}
