# Corner space, bands and training designs

package provide ucpadmod::band 1.0

namespace eval ::ucpadmod::band {
    # Box of each band: process coordinate, supplies in V, temperature in C
    variable bands {
        3v3 {process {-1 1} vddio {2.97 3.63} vccd {1.60 1.95} temp {-40 125}}
        1v8 {process {-1 1} vddio {1.65 1.95} vccd {1.60 1.95} temp {-40 125}}
        5v0 {process {-1 1} vddio {4.50 5.50} vccd {1.60 1.95} temp {-40 125}}
    }
    variable axes {process vddio vccd temp}
    # Voltage grid of the I-V tables of each band, relative to each table's
    # rail: V(PAD) for [Pulldown] and [GND Clamp], VDDIO - V(PAD) for
    # [Pullup] and [POWER Clamp]. It spans -VDDIO to 2 VDDIO at the band's
    # highest VDDIO, holds at most 100 points, and steps 10 mV through the
    # clamp knees below the table's 0 V, from -1.10 to -0.40 V. In probe
    # sweeps of the disabled pad on the extracted netlist at tt, 3.30 V, in
    # 20 mV steps, the ground clamp reached 0.2 mA at -0.40 V at 125 C and
    # at -0.58 V at -40 C, and the power clamp at -0.62 V and -0.64 V
    # (tclsh doc/runs/ivsweep.tcl at commit c324d7a).
    variable iv_grids {
        3v3 {
            -3.63 -2.5 -1.8 -1.4 -1.2
            -1.10 -1.09 -1.08 -1.07 -1.06 -1.05 -1.04 -1.03 -1.02 -1.01 -1.00 -0.99
            -0.98 -0.97 -0.96 -0.95 -0.94 -0.93 -0.92 -0.91 -0.90 -0.89 -0.88 -0.87
            -0.86 -0.85 -0.84 -0.83 -0.82 -0.81 -0.80 -0.79 -0.78 -0.77 -0.76 -0.75
            -0.74 -0.73 -0.72 -0.71 -0.70 -0.69 -0.68 -0.67 -0.66 -0.65 -0.64 -0.63
            -0.62 -0.61 -0.60 -0.59 -0.58 -0.57 -0.56 -0.55 -0.54 -0.53 -0.52 -0.51
            -0.50 -0.49 -0.48 -0.47 -0.46 -0.45 -0.44 -0.43 -0.42 -0.41 -0.40
            -0.3 -0.2 -0.1 0.0 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6
            1.8 2.0 2.2 2.4 2.7 3.0 3.3 3.63 4.2 5.0 6.0 7.26
        }
    }
    # Levels of the full sweep of a band, whose size the reports quote
    variable sweep {process 5 vddio 5 vccd 4 temp 6}
}

proc ::ucpadmod::band::box {band} {
    variable bands
    if {![dict exists $bands $band]} {
        error "unknown band '$band', expected one of [join [dict keys $bands] {, }]"
    }
    return [dict get $bands $band]
}

# Refuse a corner outside its band, naming the variable and the range
proc ::ucpadmod::band::check {band corner} {
    variable axes
    set box [box $band]
    foreach axis $axes {
        if {![dict exists $corner $axis]} {
            error "corner lacks '$axis'"
        }
        set value [dict get $corner $axis]
        if {![string is double -strict $value]} {
            error "$axis '$value' is no number"
        }
        lassign [dict get $box $axis] low high
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            error "$axis $value lies outside the $band band's range $low to $high"
        }
    }
    return $corner
}

# Coordinates of a corner normalised to the band, each from -1 to 1
proc ::ucpadmod::band::normalise {band corner} {
    variable axes
    set box [box $band]
    check $band $corner
    set result {}
    foreach axis $axes {
        lassign [dict get $box $axis] low high
        lappend result [expr {(2.0 * [dict get $corner $axis] - $low - $high) / ($high - $low)}]
    }
    return $result
}

# Three-level grid of a band
proc ::ucpadmod::band::grid3 {band} {
    set box [box $band]
    set levels {}
    foreach axis {process vddio vccd temp} {
        lassign [dict get $box $axis] low high
        dict set levels $axis [list $low [expr {0.5 * ($low + $high)}] $high]
    }
    set result {}
    foreach p [dict get $levels process] {
        foreach v [dict get $levels vddio] {
            foreach c [dict get $levels vccd] {
                foreach t [dict get $levels temp] {
                    lappend result [dict create process $p vddio $v vccd $c temp $t]
                }
            }
        }
    }
    return $result
}

# Count of corners in the full sweep of a band
proc ::ucpadmod::band::sweep_count {} {
    variable sweep
    set count 1
    dict for {axis levels} $sweep {
        set count [expr {$count * $levels}]
    }
    return $count
}

# Corner of a kit corner name such as tt_tt_025C_1v80_3v30
proc ::ucpadmod::band::kit_corner {name} {
    if {![regexp {^(tt|ss|ff)_(tt|ss|ff)_(n?)([0-9]+)C_([0-9])v([0-9]{2})_([0-9])v([0-9]{2})$} \
            $name -> first second minus temp vccd_int vccd_frac vddio_int vddio_frac]} {
        error "kit corner '$name' not understood (expected a name such as tt_tt_025C_1v80_3v30)"
    }
    if {$first ne $second} {
        error "kit corner '$name' is a skew corner, which this corner space does not hold"
    }
    set process [dict get {tt 0 ss -1 ff 1} $first]
    set temp [scan $temp %d]
    if {$minus eq "n"} {
        set temp [expr {-$temp}]
    }
    set vddio [expr {$vddio_int + [scan $vddio_frac %d] / 100.0}]
    set vccd [expr {$vccd_int + [scan $vccd_frac %d] / 100.0}]
    return [dict create process $process vddio $vddio vccd $vccd temp $temp name $name]
}

# D-optimal training design on a band's three-level grid
proc ::ucpadmod::band::design {band count seed {exclude {}}} {
    package require ucpadmod::surface
    set candidates {}
    set rows {}
    foreach corner [grid3 $band] {
        set skip 0
        foreach other $exclude {
            if {[Same $corner $other]} {
                set skip 1
            }
        }
        if {$skip} {
            continue
        }
        lappend candidates $corner
        lappend rows [normalise $band $corner]
    }
    set chosen [::ucpadmod::surface::doptimal $rows $count $seed]
    set result {}
    foreach index $chosen {
        lappend result [lindex $candidates $index]
    }
    return $result
}

# Corners of the I-V design between the training temperatures: at the
# quarter points of the band's temperature range, at the eighth point in
# the coldest quarter, where the clamp knees bend most, and at the
# eighth points on either side of the middle, half of the corners of the
# process and supply box and its centre at each, neighbouring levels
# taking opposite halves where they can
proc ::ucpadmod::band::clamp_design {band} {
    set box [box $band]
    lassign [dict get $box temp] cold hot
    set first {-1 -1 -1  1  1 -1  1 -1  1 -1  1  1}
    set second { 1 -1 -1 -1  1 -1 -1 -1  1  1  1  1}
    set result {}
    foreach fraction {0.125 0.25 0.375 0.625 0.75} half [list $first $first $second $first $second] {
        foreach {p v c} [concat $half {0 0 0}] {
            set corner [dict create temp [expr {$cold + $fraction * ($hot - $cold)}]]
            foreach axis {process vddio vccd} level [list $p $v $c] {
                lassign [dict get $box $axis] low high
                dict set corner $axis [expr {$level == 0 ? 0.5 * ($low + $high) : ($level < 0 ? $low : $high)}]
            }
            lappend result [dict create process [dict get $corner process] vddio [dict get $corner vddio] \
                vccd [dict get $corner vccd] temp [dict get $corner temp]]
        }
    }
    return $result
}

proc ::ucpadmod::band::Same {a b} {
    foreach axis {process vddio vccd temp} {
        if {abs([dict get $a $axis] - [dict get $b $axis]) > 1e-9} {
            return 0
        }
    }
    return 1
}

namespace eval ::ucpadmod::band {
    # Further training temperatures of each band in C, beyond those of the
    # three-level grid and the clamp design, for a design that adds a level
    variable extra_levels {3v3 {}}

    # Temperature intervals of each band in C where a model misses and is
    # not written, each {low high row} with the row of signoff/pending that
    # gives the reason. Both ends are open, so that a corner at a training
    # temperature at an interval's end is written.
    variable refused {3v3 {{1.25 21.875 ucpadmod:ibis:iv_cool}}}

    # Temperature levels of every I-V model candidate compared, fixed
    # before the validation draw: the design's, the I-V design's and the
    # levels at the eighth points of the range that the candidates add
    variable candidate_levels {3v3 {-40 -19.375 1.25 21.875 42.5 63.125 83.75 125}}

    # Seed of the validation draw, which is made once, after the
    # candidates' levels were fixed and before any candidate was judged
    # on it. The first draw (seed 7151, levels without 21.875 C and
    # 63.125 C) judged the model of six temperatures and found misses
    # between 1.25 C and 42.5 C, which led to the two further levels, so it
    # was replaced.
    variable validation_seed 52219
}

# Temperature levels of every I-V model candidate of a band
proc ::ucpadmod::band::candidate_levels {band} {
    variable candidate_levels
    box $band
    if {![dict exists $candidate_levels $band]} {
        error "the $band band has no list of candidate temperature levels"
    }
    return [Levels [dict get $candidate_levels $band]]
}

# Training temperatures of a band in C, sorted: those of the three-level
# grid, of the clamp design and the band's extra levels
proc ::ucpadmod::band::training_temperatures {band} {
    variable extra_levels
    lassign [dict get [box $band] temp] low high

    # Collect the design levels
    set temps {}
    foreach corner [concat [grid3 $band] [clamp_design $band]] {
        lappend temps [dict get $corner temp]
    }

    # Add the extra levels, each inside the band
    if {[dict exists $extra_levels $band]} {
        foreach level [dict get $extra_levels $band] {
            if {![string is double -strict $level]} {
                error "extra training temperature '$level' of the $band band is no number"
            }
            if {$level < $low || $level > $high} {
                error "extra training temperature $level C lies outside the $band band's range $low to $high"
            }
            lappend temps $level
        }
    }
    return [lsort -real -unique $temps]
}

# Levels of temperature in C, sorted, refusing one that is no number
proc ::ucpadmod::band::Levels {levels} {
    if {[catch {llength $levels}]} {
        error "the training temperatures '$levels' are not a list"
    }
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "training temperature '$level' is no number"
        }
    }
    return [lsort -real -unique $levels]
}

# Distance in K, refusing one that is no number or below 0
proc ::ucpadmod::band::Distance {distance} {
    if {![string is double -strict $distance] || $distance < 0} {
        error "distance '$distance' is no number of kelvin from 0 up"
    }
    return $distance
}

# Nearest level within the distance of a temperature, or "" where none is.
# A difference within 1e-9 K of the distance counts as within, so that a
# temperature on the 0.1 C steps exactly 5 K from a level is refused.
proc ::ucpadmod::band::Near {temp levels distance} {
    set nearest ""
    set best 0.0
    foreach level $levels {
        set gap [expr {abs($temp - $level)}]
        if {$gap <= $distance + 1e-9 && ($nearest eq "" || $gap < $best)} {
            set nearest $level
            set best $gap
        }
    }
    return $nearest
}

# Refuse a corner whose temperature lies within the distance of a level,
# naming the nearest such level; return the corner otherwise
proc ::ucpadmod::band::check_distance {corner levels distance} {
    set levels [Levels $levels]
    set distance [Distance $distance]
    if {![dict exists $corner temp] || ![string is double -strict [dict get $corner temp]]} {
        error "corner has no temperature to compare with the training temperatures"
    }
    set temp [dict get $corner temp]
    set level [Near $temp $levels $distance]
    if {$level ne ""} {
        set name [expr {[dict exists $corner name] ? "the corner [dict get $corner name]" : "the corner"}]
        error [format "%s at %g C lies within %g K of the training temperature %g C" \
            $name $temp $distance $level]
    }
    return $corner
}

# Refuse a list of refused intervals that is garbled; return it otherwise.
# An interval is {low high row} or {low high row {plow phigh}}, the last
# refusing only corners whose process coordinate lies above plow and up to
# phigh.
proc ::ucpadmod::band::check_refused {band intervals} {
    if {[catch {llength $intervals}]} {
        error "the refused intervals of the $band band are not a list"
    }
    set number 0
    foreach interval $intervals {
        incr number
        if {[catch {llength $interval} count] || $count < 3 || $count > 4} {
            error "refused interval $number of the $band band is not {low high row ?process?}: $interval"
        }
        lassign $interval low high row process
        foreach value [list $low $high] {
            if {![string is double -strict $value]} {
                error "refused interval $number of the $band band has the end '$value', which is no number"
            }
        }
        if {$low >= $high} {
            error "refused interval $number of the $band band runs from $low C to $high C, so its low end is not below its high end"
        }
        if {![regexp {^[A-Za-z0-9_]+:[A-Za-z0-9_]+:[A-Za-z0-9_./-]+$} $row]} {
            error "refused interval $number of the $band band names the row '$row', which is no NAME:CHECK:ITEM key"
        }
        if {$count == 4} {
            if {[catch {llength $process} size] || $size != 2} {
                error "refused interval $number of the $band band has the process range '$process', which is no {low high}"
            }
            lassign $process plow phigh
            if {![string is double -strict $plow] || ![string is double -strict $phigh] || $plow >= $phigh} {
                error "refused interval $number of the $band band has the process range '$process', whose ends are no numbers in order"
            }
        }
    }
    return $intervals
}

# Refused interval {low high row ?process?} of a band that holds a
# corner strictly inside its temperatures and within its process range,
# the first in the list, or ""
proc ::ucpadmod::band::refused_interval {band corner} {
    variable refused
    box $band
    if {![dict exists $corner temp] || ![string is double -strict [dict get $corner temp]]} {
        error "corner has no temperature to compare with the refused intervals"
    }
    set intervals [expr {[dict exists $refused $band] ? [dict get $refused $band] : {}}]
    return [Holding [check_refused $band $intervals] [dict get $corner temp] \
        [expr {[dict exists $corner process] ? [dict get $corner process] : ""}]]
}

# First interval of a checked list that holds a temperature strictly
# inside it, and the process coordinate above its process range's low end
# and up to its high end, or "". Without a process coordinate, only the
# intervals without a process range count.
proc ::ucpadmod::band::Holding {intervals temp {process {}}} {
    foreach interval $intervals {
        lassign $interval low high row range
        if {$temp <= $low + 1e-9 || $temp >= $high - 1e-9} {
            continue
        }
        if {[llength $range]} {
            lassign $range plow phigh
            if {$process eq "" || $process <= $plow + 1e-9 || $process > $phigh + 1e-9} {
                continue
            }
        }
        return $interval
    }
    return ""
}

# Row of signoff/pending of the refused interval that holds a corner, or ""
proc ::ucpadmod::band::refused_row {band corner} {
    return [lindex [refused_interval $band $corner] 2]
}

# Voltage grid of a band's I-V tables, ascending, in V
proc ::ucpadmod::band::iv_grid {band} {
    variable iv_grids
    box $band
    if {![dict exists $iv_grids $band]} {
        error "the $band band has no I-V grid yet"
    }
    # Return a list on one line, because the run manifest and the
    # training file hold one item a line
    return [lmap v [dict get $iv_grids $band] {set v}]
}

# Lowest value of one axis of a band
proc ::ucpadmod::band::lowest {band axis} {
    set box [box $band]
    if {![dict exists $box $axis]} {
        error "band $band has no axis '$axis'"
    }
    return [lindex [dict get $box $axis] 0]
}

# Coordinates of a corner normalised to the band, with 1/T in kelvin in place of T
proc ::ucpadmod::band::normalise_reciprocal {band corner} {
    variable axes
    set result [normalise $band $corner]

    # Map 1/T of the hot end to -1 and of the cold end to +1
    lassign [dict get [box $band] temp] low high
    set reciprocal [expr {1.0 / ([dict get $corner temp] + 273.15)}]
    set hot [expr {1.0 / ($high + 273.15)}]
    set cold [expr {1.0 / ($low + 273.15)}]
    lset result [lsearch -exact $axes temp] [expr {(2.0 * $reciprocal - $hot - $cold) / ($cold - $hot)}]
    return $result
}

namespace eval ::ucpadmod::band {
    # Seed of the held-out draw, drawn again once the I-V model was chosen,
    # because the earlier triples took part in choosing the clamp tables;
    # triples judge a model and never choose one
    variable heldout_seed 40817

    # Plan of each band's held-out triples. A single number is fixed, a
    # pair is an inclusive range to draw from, and the word box draws over
    # the band's own range. A draw given training temperatures also takes
    # the word coldest for temp, which draws from the interval between
    # the two lowest of them. Every point lies more than 5 K from every
    # training temperature and outside every refused interval. The first
    # triple, which CI runs, has its strong point in the coldest interval
    # and its weak and typical points between the hotter levels, with the
    # supplies at the ends of the box and the middle, so that its columns
    # keep the order that the IBIS Quality checks ask.
    variable heldout_plans {
        3v3 {
            {
                weak    {process -0.5 vddio 2.97 vccd 1.60 temp {88.8 120.0}}
                typical {process {-0.3 0.3} vddio 3.30 vccd 1.775 temp {47.6 78.7}}
                strong  {process 0.5 vddio 3.63 vccd 1.95 temp coldest}
            }
            {
                weak    {process {-1 -0.301} vddio box vccd box temp box}
                typical {process {-0.3 0.3} vddio box vccd box temp box}
                strong  {process {0.301 1} vddio box vccd box temp box}
            }
        }
    }

    # Step of each axis in a drawn coordinate: mV for the supplies, 0.1 C
    variable heldout_steps {process 0.001 vddio 0.001 vccd 0.001 temp 0.1}
}

# Held-out triples of a band, each a dict of weak, typical and strong corners
proc ::ucpadmod::band::heldout {band} {
    variable heldout_plans
    variable heldout_seed
    box $band
    if {![dict exists $heldout_plans $band]} {
        error "the $band band has no list of held-out points yet"
    }
    variable refused
    set intervals [expr {[dict exists $refused $band] ? [dict get $refused $band] : {}}]
    return [draw_triples $band [dict get $heldout_plans $band] $heldout_seed \
        [training_temperatures $band] 5.0 $intervals]
}

# Draw the triples of a plan from a seed. Given training temperatures in
# levels, every point lies more than distance K from each of them, and a
# rule's temp may be the word coldest, the interval between the two
# lowest levels shrunk by the distance at each end. A point whose T lies
# inside an interval of refused, a list of {low high row} as the band's
# variable refused holds, is drawn again. Without levels and refused the
# draw is the one that made the committed triples.
proc ::ucpadmod::band::draw_triples {band plan seed {levels {}} {distance 5.0} {refused {}}} {
    set box [box $band]
    set grid [grid3 $band]
    set keep [Keep $band $levels $distance $refused]
    set state [Seed $seed]
    set triples {}
    set number 0
    foreach triple $plan {
        incr number
        set result {}
        foreach role {weak typical strong} {
            if {![dict exists $triple $role]} {
                error "held-out triple $number of the $band band has no $role point"
            }
            set name heldout_${number}_$role
            set corner [DrawCorner $band $box $grid [dict get $triple $role] state $name $keep]
            dict set result $role [dict merge $corner [dict create name $name]]
        }
        lappend triples $result
    }
    return $triples
}

# What a draw keeps away from: sorted levels, the distance and the checked
# refused intervals, or an empty dict where there is none of them
proc ::ucpadmod::band::Keep {band levels distance refused} {
    set levels [Levels $levels]
    set refused [check_refused $band $refused]
    if {![llength $levels] && ![llength $refused]} {
        return {}
    }
    return [dict create levels $levels distance [Distance $distance] refused $refused]
}

# Validation corners of a band: count corners drawn over the band's box
# with the held-out generator and steps, from a fresh seed, each named
# validation_K. The first -cold N (4) of them have T drawn from the band's
# low end to one step below -below (0 C), the rest T over the whole box.
# A corner is drawn again while its T lies within -distance K (5, both
# ends included) of one of levels, or while it falls on the three-level
# grid.
proc ::ucpadmod::band::validation {band count seed levels args} {
    variable heldout_steps
    set box [box $band]

    # Read the options
    set options [dict create -cold 4 -below 0.0 -distance 5.0]
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option '$option', expected -cold, -below or -distance"
        }
        dict set options $option $value
    }
    set cold [dict get $options -cold]
    set below [dict get $options -below]

    # Check the count against the cold corners asked for
    if {![string is entier -strict $count] || $count < 1} {
        error "validation count '$count' is no whole number from 1 up"
    }
    if {![string is entier -strict $cold] || $cold < 0} {
        error "-cold '$cold' is no whole number from 0 up"
    }
    if {![string is double -strict $below]} {
        error "-below '$below' is no temperature"
    }
    if {$cold > $count} {
        error "-cold $cold asks for more corners below $below C than the $count drawn"
    }

    # Take the cold range up to one step below -below
    set step [dict get $heldout_steps temp]
    lassign [dict get $box temp] low high
    set top [expr {min($below - $step, $high)}]
    if {$cold > 0 && $top < $low} {
        error "-below $below leaves no temperature of the $band band below it (the band starts at $low C)"
    }

    # Draw the corners
    set keep [dict create levels [Levels $levels] distance [Distance [dict get $options -distance]] \
        refused {}]
    set grid [grid3 $band]
    set state [Seed $seed validation]
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        set rule {process box vddio box vccd box temp box}
        if {$k <= $cold} {
            dict set rule temp [list $low $top]
        }
        set name validation_$k
        set corner [DrawCorner $band $box $grid $rule state $name $keep]
        lappend result [dict merge $corner [dict create name $name]]
    }
    return $result
}

# Draw one corner of a plan, drawing again while it lies on the training
# grid, or with keep, within the distance of a level or in a refused interval
proc ::ucpadmod::band::DrawCorner {band box grid rule stateVar name {keep {}}} {
    upvar 1 $stateVar state
    variable axes
    variable heldout_steps
    set levels {}
    set distance 0.0
    set refused {}
    if {[dict size $keep]} {
        set levels [dict get $keep levels]
        set distance [dict get $keep distance]
        set refused [dict get $keep refused]
    }

    # Take the coldest interval, and refuse a fixed temperature that no
    # draw can move off a level or out of a refused interval
    if {[dict exists $rule temp]} {
        set temp [dict get $rule temp]
        if {$temp eq "coldest"} {
            dict set rule temp [Coldest $levels $distance $name]
        } elseif {[string is double -strict $temp] && [dict size $keep]} {
            set level [Near $temp $levels $distance]
            if {$level ne ""} {
                error [format "held-out point %s has the fixed temperature %g C, within %g K of the training temperature %g C" \
                    $name $temp $distance $level]
            }
            set interval [Holding $refused $temp]
            if {$interval ne ""} {
                lassign $interval low high row
                error [format "held-out point %s has the fixed temperature %g C, inside the refused interval from %g C to %g C (pending row %s)" \
                    $name $temp $low $high $row]
            }
        }
    }

    # Give up after a fixed count, because a plan that holds grid points only would loop
    for {set attempt 0} {$attempt < 100} {incr attempt} {
        set corner {}
        foreach axis $axes {
            if {![dict exists $rule $axis]} {
                error "held-out point $name lacks '$axis'"
            }
            set range [dict get $rule $axis]
            if {$range eq "box"} {
                set range [dict get $box $axis]
            }
            if {[llength $range] == 1} {
                dict set corner $axis [expr {double($range)}]
            } else {
                lassign $range low high
                dict set corner $axis [DrawStep state $low $high [dict get $heldout_steps $axis]]
            }
        }
        check $band $corner
        set taken 0
        foreach point $grid {
            if {[Same $corner $point]} {
                set taken 1
                break
            }
        }
        set temp [dict get $corner temp]
        if {[Near $temp $levels $distance] ne ""} {
            set taken 1
        }
        if {[Holding $refused $temp [dict get $corner process]] ne ""} {
            set taken 1
        }
        if {!$taken} {
            return $corner
        }
    }
    if {[dict size $keep]} {
        error [format "point %s falls on the %s band's training grid, within %g K of a training temperature or inside a refused interval at every one of 100 draws" \
            $name $band $distance]
    }
    error "held-out point $name falls on the $band band's training grid at every draw"
}

# Range of the coldest interval between the two lowest levels, shrunk by
# the distance at each end
proc ::ucpadmod::band::Coldest {levels distance name} {
    if {[llength $levels] < 2} {
        error "held-out point $name asks for the coldest interval, which needs two training temperatures ([llength $levels] given)"
    }
    lassign $levels first second
    set low [expr {$first + $distance}]
    set high [expr {$second - $distance}]
    if {$high <= $low} {
        error [format "held-out point %s asks for the coldest interval, but %g C and %g C lie no more than twice %g K apart" \
            $name $first $second $distance]
    }
    return [list $low $high]
}

# Start the held-out generator from a seed
proc ::ucpadmod::band::Seed {seed {what held-out}} {
    if {![string is entier -strict $seed] || $seed < 1 || $seed > 2147483646} {
        error "$what seed '$seed' is no whole number from 1 to 2147483646"
    }

    # Discard the first draws, which stay near the low end of every range
    # after a small seed (seed 84 gives 84 x 16807 = 1,411,788 first, against
    # a modulus of 2^31 - 1)
    set state $seed
    for {set i 0} {$i < 16} {incr i} {
        Next state
    }
    return $state
}

# Step the generator: the minimal standard generator of Park and Miller,
# 16807 x mod (2^31 - 1). It is written out in integer arithmetic,
# because Tcl's manual promises rand() a linear congruential generator
# but does not fix which one, and integer steps give the same list on
# every machine.
proc ::ucpadmod::band::Next {stateVar} {
    upvar 1 $stateVar state
    set state [expr {(16807 * $state) % 2147483647}]
    return $state
}

# Draw a multiple of a step from low to high, both included
proc ::ucpadmod::band::DrawStep {stateVar low high step} {
    upvar 1 $stateVar state

    # Count in whole steps, so that no floating-point rounding enters the draw
    set first [expr {round($low / $step)}]
    set last [expr {round($high / $step)}]
    if {$last < $first} {
        error "draw range $low to $high is empty"
    }
    set count [expr {$last - $first + 1}]
    set k [expr {$first + ([Next state] - 1) * $count / 2147483646}]

    # Divide by the step's inverse, which is a whole number, so that the
    # value is the nearest double to its decimal
    return [expr {double($k) / round(1.0 / $step)}]
}
