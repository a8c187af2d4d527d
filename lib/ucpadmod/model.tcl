# Table vectors, fits and predictions

package provide ucpadmod::model 1.0
package require ucpadmod::band
package require ucpadmod::surface

namespace eval ::ucpadmod::model {
    # Clamp tables outside the rails are fitted as PAD's depth past the
    # rail at fixed currents: the lowest current, the step of the levels
    # in ln(I), and the terms of each level's surface, a quadratic in the
    # four axes with the third and fourth powers of 1/T, because the knee
    # does not move with temperature as a quadratic in T or 1/T does
    variable clamp_floor 1e-5
    variable clamp_step 0.05
    variable clamp_terms {{0 0 0 0} {1 0 0 0} {0 1 0 0} {0 0 1 0} {0 0 0 1} {2 0 0 0} {0 2 0 0}
        {0 0 2 0} {0 0 0 2} {1 1 0 0} {1 0 1 0} {1 0 0 1} {0 1 1 0} {0 1 0 1} {0 0 1 1}
        {0 0 0 3} {0 0 0 4}}
    variable clamp_temperatures 5

    # Form in temperature of the I-V surfaces: polynomial (a quadratic in T
    # inside the rails, in 1/T outside them and the clamp_terms at fixed
    # currents) or spline (a natural cubic spline through the temperatures
    # of the corners, times the linear terms of the other axes). A fit in
    # the spline form keeps its knots, from which predict knows its form
    # whatever this setting is by then.
    variable temperature_form polynomial
}

# Values at t of the cardinal natural cubic splines through the knots, in
# ascending order of the knots, so that the sum of y_k N_k(t) is the
# natural cubic spline through the points (knot_k, y_k)
proc ::ucpadmod::model::temperature_basis {knots t} {
    if {[catch {llength $knots} count] || $count < 3} {
        error "temperature_basis: need 3 knots or more, got \"$knots\""
    }
    foreach knot [concat $knots [list $t]] {
        if {![string is double -strict $knot] || [string match -nocase *n* $knot]} {
            error "temperature_basis: \"$knot\" is not a finite temperature"
        }
    }

    # Sort and check the knots
    set x [lsort -real $knots]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $x $i] - [lindex $x [expr {$i - 1}]] <= 1e-6} {
            error "temperature_basis: knots [lindex $x [expr {$i - 1}]] and [lindex $x $i] are equal"
        }
    }

    # Refuse t outside the knots
    set low [lindex $x 0]
    set high [lindex $x end]
    if {$t < $low - 1e-9 || $t > $high + 1e-9} {
        error "temperature_basis: $t C lies outside the knots' range $low to $high C"
    }
    set t [expr {min(max(double($t), $low), $high)}]

    # Find the interval of t
    set h [lmap a [lrange $x 0 end-1] b [lrange $x 1 end] {expr {$b - $a}}]
    set j 0
    while {$j < $count - 2 && $t > [lindex $x [expr {$j + 1}]]} {
        incr j
    }

    # Factorise the system of the inner second derivatives
    set inner [expr {$count - 2}]
    set pivots {}
    set ratios {}
    for {set i 0} {$i < $inner} {incr i} {
        set below [lindex $h $i]
        set above [lindex $h [expr {$i + 1}]]
        set diagonal [expr {2.0 * ($below + $above)}]
        if {$i > 0} {
            set ratio [expr {$below / [lindex $pivots end]}]
            set diagonal [expr {$diagonal - $ratio * $below}]
            lappend ratios $ratio
        } else {
            lappend ratios 0.0
        }
        lappend pivots $diagonal
    }

    # Solve for each knot's unit ordinate
    set width [lindex $h $j]
    set a [expr {([lindex $x [expr {$j + 1}]] - $t) / $width}]
    set b [expr {1.0 - $a}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set right {}
        for {set i 0} {$i < $inner} {incr i} {
            set y0 [expr {$k == $i ? 1.0 : 0.0}]
            set y1 [expr {$k == $i + 1 ? 1.0 : 0.0}]
            set y2 [expr {$k == $i + 2 ? 1.0 : 0.0}]
            set value [expr {6.0 * (($y2 - $y1) / [lindex $h [expr {$i + 1}]] - ($y1 - $y0) / [lindex $h $i])}]
            if {$i > 0} {
                set value [expr {$value - [lindex $ratios $i] * [lindex $right end]}]
            }
            lappend right $value
        }
        set curvature [lrepeat $count 0.0]
        for {set i [expr {$inner - 1}]} {$i >= 0} {incr i -1} {
            set value [lindex $right $i]
            if {$i < $inner - 1} {
                set value [expr {$value - [lindex $h [expr {$i + 1}]] * [lindex $curvature [expr {$i + 2}]]}]
            }
            lset curvature [expr {$i + 1}] [expr {$value / [lindex $pivots $i]}]
        }

        # Evaluate the interval's cubic
        set left [expr {$k == $j ? 1.0 : 0.0}]
        set next [expr {$k == $j + 1 ? 1.0 : 0.0}]
        lappend result [expr {$a * $left + $b * $next + (($a ** 3 - $a) * [lindex $curvature $j]
            + ($b ** 3 - $b) * [lindex $curvature [expr {$j + 1}]]) * $width * $width / 6.0}]
    }
    return $result
}

# Checked value of the temperature form
proc ::ucpadmod::model::TemperatureForm {} {
    variable temperature_form
    if {$temperature_form ni {polynomial spline}} {
        error "temperature_form must be polynomial or spline, got \"$temperature_form\""
    }
    return $temperature_form
}

# Spline coordinates of a corner: the normalised process, VDDIO and VCCD,
# then every basis value but the first, which the intercept spans
proc ::ucpadmod::model::SplineCoordinates {band corner knots} {
    set x [::ucpadmod::band::normalise $band $corner]
    set basis [temperature_basis $knots [dict get $corner temp]]
    return [concat [lrange $x 0 2] [lrange $basis 1 end]]
}

# Candidate terms on the spline coordinates: a quadratic in process, VDDIO
# and VCCD, and each basis value alone and times each of the three
proc ::ucpadmod::model::SplineCandidates {knots} {
    set count [expr {[llength $knots] - 1}]
    set zero [lrepeat [expr {3 + $count}] 0]
    set terms [list $zero]

    # Add the linear terms, squares and cross terms of the supply axes
    foreach exponents {{1 0 0} {0 1 0} {0 0 1} {2 0 0} {0 2 0} {0 0 2} {1 1 0} {1 0 1} {0 1 1}} {
        lappend terms [lreplace $zero 0 2 {*}$exponents]
    }

    # Add each basis value and its products with the linear terms
    for {set k 0} {$k < $count} {incr k} {
        set term [lreplace $zero [expr {3 + $k}] [expr {3 + $k}] 1]
        lappend terms $term
        foreach axis {0 1 2} {
            lappend terms [lreplace $term $axis $axis 1]
        }
    }
    return $terms
}

# Read a training file: corners with their table entries
proc ::ucpadmod::model::read_training {path} {
    if {![file readable $path]} {
        error "training file not found: $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set data [dict create header {} corners {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {[catch {llength $line} length] || $length < 2} {
            error "$path:$number: line not understood"
        }
        switch -- [lindex $line 0] {
            header {
                dict set data header [lindex $line 1] [lindex $line 2]
            }
            corner {
                lassign $line - id corner entries
                if {[catch {dict size $corner}] || [catch {dict size $entries}]} {
                    error "$path:$number: corner $id is garbled"
                }
                dict for {key value} $entries {
                    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                        error "$path:$number: entry $key of corner $id is no number: '$value'"
                    }
                }
                dict set data corners $id [dict create corner $corner entries $entries]
            }
            default {
                error "$path:$number: line not understood"
            }
        }
    }
    if {![dict size [dict get $data corners]]} {
        error "$path: no corner"
    }
    return $data
}

# Write a training file from collected results
proc ::ucpadmod::model::write_training {path header results} {
    set tmp $path.tmp
    set f [open $tmp w]
    puts $f "# Generated by ucpadmod train from its own ngspice runs; do not edit."
    puts $f "# One line a training corner: its coordinates and its parsed table entries."
    dict for {key value} $header {
        puts $f [list header $key $value]
    }
    foreach id [lsort [dict keys $results]] {
        set corner [dict get $results $id corner]
        set entries {}
        foreach key [lsort [dict keys [dict get $results $id entries]]] {
            lappend entries $key [format %.9g [dict get $results $id entries $key]]
        }
        puts $f [list corner $id $corner $entries]
    }
    close $f
    file rename -force $tmp $path
}

# Fit one surface per entry over the corners that hold it, each remembering
# the box of its corners. An I-V entry iv.TABLE.K takes its voltage from the
# given grid, or else from the training header's iv_grid.
proc ::ucpadmod::model::fit {band training {minimum 8} {grid {}}} {
    set corners [dict get $training corners]
    set keys {}
    dict for {id item} $corners {
        lappend keys {*}[dict keys [dict get $item entries]]
    }
    set keys [lsort -unique $keys]
    set fits [dict create band $band models {}]

    # Take the I-V grid only when some entry needs it
    if {[llength [lsearch -all -glob $keys iv.*]] > 0} {
        set grid [Grid $training $grid]
        dict set fits iv_grid $grid
    }

    # Fit I-V entries on the current and the rest on the logarithm
    set models [dict create]
    foreach key $keys {
        if {[string match iv.* $key]} {
            dict set models $key [FitCurrent $band $key $corners $grid $minimum]
            continue
        }
        set rows {}
        set y {}
        dict for {id item} $corners {
            if {![dict exists $item entries $key]} {
                continue
            }
            set value [dict get $item entries $key]
            if {$value <= 0} {
                error "entry $key of corner $id is not positive: $value"
            }
            lappend rows [::ucpadmod::band::normalise $band [dict get $item corner]]
            lappend y [expr {log($value)}]
        }
        if {[llength $rows] < $minimum} {
            error "entry $key has [llength $rows] training corners, fewer than $minimum"
        }
        set model [::ucpadmod::surface::fit $rows $y]
        dict set models $key [dict merge $model [Box $rows]]
    }
    dict set fits models $models

    # Fit the clamp tables outside the rails at fixed currents, where the
    # corners hold every row of them there
    if {[dict exists $fits iv_grid]} {
        foreach table {gnd_clamp power_clamp} {
            set clamp [FitClamp $band $table $corners $grid]
            if {[dict size $clamp]} {
                dict set fits clamps $table $clamp
            }
        }
    }
    return $fits
}

# Grid rows of a clamp table outside the rails, with the sign of their
# current
proc ::ucpadmod::model::ClampRows {band table grid} {
    set rows {}
    set sign 0
    for {set k 0} {$k < [llength $grid]} {incr k} {
        if {[lindex $grid $k] < 0.0} {
            lappend rows $k
            set sign [::ucpadmod::surface::iv_sign $table [lindex $grid $k] \
                [::ucpadmod::band::lowest $band vddio]]
        }
    }
    return [list $rows $sign]
}

# Depth of PAD past the rail (minus the grid voltage) at which a corner's
# clamp current reaches each level, interpolated in ln(I) between the rows
# from the deep end, so that a current that bends back near the rail does
# not move a level
proc ::ucpadmod::model::ClampDepths {entries table rows sign grid levels id} {
    set depths {}
    set last [lindex $rows end]
    foreach y $levels {
        set depth ""
        set previous ""
        foreach k $rows {
            set x [expr {-[lindex $grid $k]}]
            set a [expr {$sign * [dict get $entries iv.$table.$k]}]
            if {$previous ne ""} {
                lassign $previous x0 a0
                if {$a0 >= exp($y) && $a < exp($y)} {
                    set lower [expr {log(max($a, 1e-30))}]
                    set depth [expr {$x + ($y - $lower) / (log($a0) - $lower) * ($x0 - $x)}]
                    break
                }
            }
            set previous [list $x $a]
        }
        if {$depth eq ""} {
            error [format "the %s table of corner %s does not fall through %.4g A between %s V and %s V" \
                $table $id [expr {exp($y)}] [lindex $grid [lindex $rows 0]] [lindex $grid $last]]
        }
        lappend depths $depth
    }
    return $depths
}

# Fit one clamp table at fixed current levels over the corners that hold
# every row of it outside the rails; an empty dict where none holds them
proc ::ucpadmod::model::FitClamp {band table corners grid} {
    variable clamp_floor
    variable clamp_step
    variable clamp_terms
    variable clamp_temperatures
    set form [TemperatureForm]
    lassign [ClampRows $band $table $grid] rows sign
    if {![llength $rows]} {
        return {}
    }

    # Take the corners with the whole table outside the rails. Where no
    # corner holds it, single entries are fitted on their own; where one
    # does, a corner with only part of it is an error.
    set ids {}
    set partial {}
    foreach id [lsort [dict keys $corners]] {
        set held {}
        foreach k $rows {
            if {[dict exists $corners $id entries iv.$table.$k]} {
                lappend held $k
            }
        }
        if {[llength $held] == [llength $rows]} {
            lappend ids $id
        } elseif {[llength $held]} {
            lappend partial $id
        }
    }
    if {![llength $ids]} {
        return {}
    }
    if {[llength $partial]} {
        error "corner [lindex $partial 0] holds only part of the $table table outside the rails"
    }

    # Refuse a table whose current falls with depth above the lowest level
    foreach id $ids {
        set previous ""
        foreach k [lreverse $rows] {
            set a [expr {$sign * [dict get $corners $id entries iv.$table.$k]}]
            if {$previous ne "" && $a >= $clamp_floor && $a <= $previous} {
                error [format "the %s table of corner %s does not rise with depth at %s V (%.6g A after %.6g A)" \
                    $table $id [lindex $grid $k] [expr {$sign * $a}] [expr {$sign * $previous}]]
            }
            set previous $a
        }
    }
    set temperatures [lsort -unique -real [lmap id $ids {dict get $corners $id corner temp}]]
    if {[llength $temperatures] < $clamp_temperatures} {
        error "the $table table outside the rails needs corners at $clamp_temperatures temperatures or more, the training data hold [llength $temperatures] ([join $temperatures {, }] C)"
    }

    # Levels from the floor up to the smallest deepest current
    set top Inf
    foreach id $ids {
        set top [expr {min($top, $sign * [dict get $corners $id entries iv.$table.[lindex $rows 0]])}]
    }
    if {$top <= $clamp_floor} {
        error [format "the %s table's deepest current %.4g A lies below the lowest level %.4g A" $table $top $clamp_floor]
    }
    set levels {}
    for {set m 0} {log($clamp_floor) + $m * $clamp_step < log($top)} {incr m} {
        lappend levels [expr {log($clamp_floor) + $m * $clamp_step}]
    }

    # Fit each level's depth against the corners, selecting its terms by
    # PRESS in the spline form
    set X {}
    set depths {}
    foreach id $ids {
        set corner [dict get $corners $id corner]
        if {$form eq "spline"} {
            lappend X [SplineCoordinates $band $corner $temperatures]
        } else {
            lappend X [::ucpadmod::band::normalise_reciprocal $band $corner]
        }
        lappend depths [ClampDepths [dict get $corners $id entries] $table $rows $sign $grid $levels $id]
    }
    set surfaces {}
    for {set m 0} {$m < [llength $levels]} {incr m} {
        set y [lmap row $depths {lindex $row $m}]
        if {$form eq "spline"} {
            set model [::ucpadmod::surface::fit $X $y -candidates [SplineCandidates $temperatures]]
        } else {
            set model [::ucpadmod::surface::fit $X $y -terms $clamp_terms]
        }
        lappend surfaces [dict create terms [dict get $model terms] coef [dict get $model coef] \
            d [dict get $model d]]
    }
    set clamp [dict create rows $rows sign $sign levels $levels surfaces $surfaces ids $ids]
    if {$form eq "spline"} {
        dict set clamp knots $temperatures
    }
    return $clamp
}

# Currents of a clamp table's rows at a corner from its fitted depths, for
# the rows whose depth lies between the lowest and highest level; the
# other rows keep the prediction of their own entry
proc ::ucpadmod::model::PredictClamp {band clamp table grid corner values} {
    if {[dict exists $clamp knots]} {
        set knots [dict get $clamp knots]
        set t [dict get $corner temp]
        if {$t < [lindex $knots 0] - 1e-9 || $t > [lindex $knots end] + 1e-9} {
            error "the $table table outside the rails was fitted on corners from [lindex $knots 0] to [lindex $knots end] C, which do not reach $t C"
        }
        set x [SplineCoordinates $band $corner $knots]
    } else {
        set x [::ucpadmod::band::normalise_reciprocal $band $corner]
    }
    set depths [lmap surface [dict get $clamp surfaces] {::ucpadmod::surface::predict $surface $x}]
    set levels [dict get $clamp levels]
    set sign [dict get $clamp sign]

    # Refuse depths that do not rise with the current, which would give
    # two currents at one voltage
    for {set m 1} {$m < [llength $depths]} {incr m} {
        if {[lindex $depths $m] <= [lindex $depths [expr {$m - 1}]]} {
            error [format "the %s table's predicted depth does not rise from %.4g A to %.4g A at process %g, VDDIO %g V, VCCD %g V, %g C (%.6g V, then %.6g V)" \
                $table [expr {exp([lindex $levels [expr {$m - 1}]])}] [expr {exp([lindex $levels $m])}] \
                [dict get $corner process] [dict get $corner vddio] [dict get $corner vccd] \
                [dict get $corner temp] [lindex $depths [expr {$m - 1}]] [lindex $depths $m]]
        }
    }
    foreach k [dict get $clamp rows] {
        set depth [expr {-[lindex $grid $k]}]
        for {set m 0} {$m < [llength $depths] - 1} {incr m} {
            set x0 [lindex $depths $m]
            set x1 [lindex $depths [expr {$m + 1}]]
            if {$depth >= $x0 && $depth <= $x1} {
                set y0 [lindex $levels $m]
                set y [expr {$y0 + ($depth - $x0) / ($x1 - $x0) * ([lindex $levels [expr {$m + 1}]] - $y0)}]
                dict set values iv.$table.$k [expr {$sign * exp($y)}]
                break
            }
        }
    }
    return $values
}

# Box of the training rows, as low and high lists
proc ::ucpadmod::model::Box {rows} {
    set low {}
    set high {}
    for {set i 0} {$i < [llength [lindex $rows 0]]} {incr i} {
        set column [lmap row $rows {lindex $row $i}]
        lappend low [tcl::mathfunc::min {*}$column]
        lappend high [tcl::mathfunc::max {*}$column]
    }
    return [dict create low $low high $high]
}

# Check the band's I-V grid, from the call or else from the training header
proc ::ucpadmod::model::Grid {training given} {
    set header {}
    if {[dict exists $training header iv_grid]} {
        set header [dict get $training header iv_grid]
    }
    if {[llength $given] == 0 && [llength $header] == 0} {
        error "I-V entries need the band's I-V grid, which neither the training header (iv_grid) nor the call gives"
    }
    set grid [expr {[llength $given] > 0 ? $given : $header}]

    # Check every voltage and the order
    set previous {}
    set result {}
    foreach voltage $grid {
        if {![string is double -strict $voltage] || [string match -nocase *n* $voltage]} {
            error "I-V grid voltage '$voltage' is no number"
        }
        if {$previous ne "" && $voltage <= $previous} {
            error "I-V grid is not ascending at $previous, $voltage"
        }
        set previous $voltage
        lappend result [expr {double($voltage)}]
    }

    # Refuse a header grid that the call contradicts
    if {[llength $given] > 0 && [llength $header] > 0} {
        if {[llength $header] != [llength $result]} {
            error "I-V grid of the call has [llength $result] voltages, the training header's [llength $header]"
        }
        foreach mine $result theirs $header {
            if {![string is double -strict $theirs] || abs($mine - $theirs) > 1e-9} {
                error "I-V grid of the call differs from the training header's at $mine, $theirs"
            }
        }
    }
    return $result
}

# Table and grid index of an I-V key
proc ::ucpadmod::model::IvEntry {key grid} {
    if {![regexp {^iv\.([a-z_]+)\.(0|[1-9][0-9]*)$} $key -> table index]
            || $table ni {pulldown gnd_clamp pullup power_clamp}} {
        error "I-V entry $key is not iv.TABLE.K with TABLE one of pulldown, gnd_clamp, pullup, power_clamp"
    }
    set index [scan $index %d]
    if {$index >= [llength $grid]} {
        error "I-V entry $key has index $index outside the grid of [llength $grid] voltages"
    }
    return [list $table $index]
}

# Coordinates of a corner for one surface form, on the spline in
# temperature where knots are given
proc ::ucpadmod::model::Coordinates {band corner form {knots {}}} {
    if {[llength $knots]} {
        return [SplineCoordinates $band $corner $knots]
    }
    if {$form eq "logcurrent"} {
        return [::ucpadmod::band::normalise_reciprocal $band $corner]
    }
    return [::ucpadmod::band::normalise $band $corner]
}

# Fit one I-V entry, on the current inside the rails and on its logarithm
# outside them, against 1/T or else on the spline in temperature
proc ::ucpadmod::model::FitCurrent {band key corners grid minimum} {
    lassign [IvEntry $key $grid] table index
    set voltage [lindex $grid $index]
    set sign [::ucpadmod::surface::iv_sign $table $voltage [::ucpadmod::band::lowest $band vddio]]
    set form [expr {$sign == 0 ? "current" : "logcurrent"}]
    set spline [expr {[TemperatureForm] eq "spline"}]

    # Collect and check the currents of the corners that hold the entry
    set ids {}
    set rows {}
    set box {}
    set currents {}
    set temperatures {}
    dict for {id item} $corners {
        if {![dict exists $item entries $key]} {
            continue
        }
        set current [dict get $item entries $key]
        if {![string is double -strict $current] || [string match -nocase *n* $current]} {
            error "entry $key of corner $id is no current: '$current'"
        }
        if {$sign != 0 && [catch {::ucpadmod::surface::iv_transform $current $sign} message]} {
            error "entry $key of corner $id: $message"
        }
        set corner [dict get $item corner]
        lappend ids $id
        if {!$spline} {
            lappend rows [Coordinates $band $corner $form]
        }
        lappend box [::ucpadmod::band::normalise $band $corner]
        lappend currents [expr {double($current)}]
        lappend temperatures [dict get $corner temp]
    }
    if {[llength $ids] < $minimum} {
        error "entry $key has [llength $ids] training corners, fewer than $minimum"
    }

    # Fit and keep what the leave-one-out report needs
    if {$spline} {
        set knots [lsort -unique -real $temperatures]
        if {[llength $knots] < 3} {
            error "entry $key has corners at [llength $knots] temperatures ([join $knots {, }] C), the spline in temperature needs 3 or more"
        }
        foreach id $ids {
            lappend rows [SplineCoordinates $band [dict get $corners $id corner] $knots]
        }
        set model [::ucpadmod::surface::fit_current $rows $currents $sign \
            -candidates [SplineCandidates $knots]]
        dict set model knots $knots
    } else {
        set model [::ucpadmod::surface::fit_current $rows $currents $sign]
    }
    dict set model form $form
    dict set model table $table
    dict set model voltage $voltage
    dict set model ids $ids
    dict set model currents $currents
    return [dict merge $model [Box $box]]
}

# Predict every entry at a corner, never outside an entry's training box.
# I-V entries come back in amperes.
proc ::ucpadmod::model::predict {fits corner} {
    set band [dict get $fits band]
    set x [::ucpadmod::band::normalise $band $corner]
    set result [dict create]
    dict for {key model} [dict get $fits models] {
        if {[dict exists $model low]} {
            foreach value $x low [dict get $model low] high [dict get $model high] \
                    axis {process vddio vccd temp} {
                if {$value < $low - 1e-9 || $value > $high + 1e-9} {
                    error "entry $key was fitted on corners whose $axis does not reach this corner's"
                }
            }
        }
        set form log
        if {[dict exists $model form]} {
            set form [dict get $model form]
        }
        if {$form eq "log"} {
            dict set result $key [expr {exp([::ucpadmod::surface::predict $model $x])}]
        } else {
            set knots {}
            if {[dict exists $model knots]} {
                set knots [dict get $model knots]
            }
            dict set result $key [::ucpadmod::surface::predict_current $model \
                [Coordinates $band $corner $form $knots]]
        }
    }
    if {[dict exists $fits clamps]} {
        dict for {table clamp} [dict get $fits clamps] {
            set result [PredictClamp $band $clamp $table [dict get $fits iv_grid] $corner $result]
        }
    }
    return $result
}

# Worst leave-one-out error of each entry kind, in percent, over the
# entries fitted on their logarithm
proc ::ucpadmod::model::loo_report {fits} {
    set worst [dict create]
    dict for {key model} [dict get $fits models] {
        if {[dict exists $model form] && [dict get $model form] ne "log"} {
            continue
        }
        set kind [join [lrange [split $key .] 0 1] .]
        foreach residual [dict get $model loo] {
            set pct [expr {100.0 * abs(exp($residual) - 1.0)}]
            if {![dict exists $worst $kind] || $pct > [lindex [dict get $worst $kind] 0]} {
                dict set worst $kind [list $pct $key]
            }
        }
    }
    return $worst
}

# Bound of an I-V current error: 5 % of the current or 0.2 mA, whichever is larger
proc ::ucpadmod::model::iv_bound {current} {
    return [expr {max(0.05 * abs($current), 2e-4)}]
}

# Worst leave-one-out error of each I-V table kind as a ratio to its bound,
# with the entry and the corner, from the residuals converted to amperes
proc ::ucpadmod::model::iv_loo_report {fits} {
    set worst [dict create]
    dict for {key model} [dict get $fits models] {
        if {![dict exists $model form] || [dict get $model form] eq "log"} {
            continue
        }
        foreach field {table sign currents loo ids} {
            if {![dict exists $model $field]} {
                error "iv_loo_report: I-V entry $key has no $field"
            }
        }
        set ids [dict get $model ids]
        set currents [dict get $model currents]
        if {[llength $ids] != [llength $currents]} {
            error "iv_loo_report: I-V entry $key has [llength $ids] corners but [llength $currents] currents"
        }
        set errors [::ucpadmod::surface::current_errors $currents [dict get $model loo] \
            [dict get $model sign]]

        # Keep the largest ratio of each table kind
        set table [dict get $model table]
        foreach error $errors current $currents id $ids {
            set ratio [expr {abs($error) / [iv_bound $current]}]
            if {![dict exists $worst $table] || $ratio > [lindex [dict get $worst $table] 0]} {
                dict set worst $table [list $ratio $key $id]
            }
        }
    }
    if {[dict size $worst] == 0} {
        error "iv_loo_report: the fits hold no I-V entry"
    }
    return $worst
}
