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

# Corners of a band's disabled state between the training temperatures,
# at the quarter points of the band's temperature range: at each, half of
# the corners of the process and supply box and its centre, the two
# temperatures taking opposite halves
proc ::ucpadmod::band::clamp_design {band} {
    set box [box $band]
    lassign [dict get $box temp] cold hot
    set result {}
    foreach quarter {1 3} half {
        {-1 -1 -1  1  1 -1  1 -1  1 -1  1  1}
        { 1 -1 -1 -1  1 -1 -1 -1  1  1  1  1}
    } {
        foreach {p v c} [concat $half {0 0 0}] {
            set corner [dict create temp [expr {$cold + 0.25 * $quarter * ($hot - $cold)}]]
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
    # Seed of the held-out draw, which is made once: a new seed would move
    # every held-out point away from the direct runs already made at it
    variable heldout_seed 84

    # Plan of each band's held-out triples. A single number is fixed, a
    # pair is an inclusive range to draw from, and the word box draws over
    # the band's own range. The first triple's typical point lies at mid
    # supply near 84 C, off the training temperatures, where the clamp
    # knees are judged.
    variable heldout_plans {
        3v3 {
            {
                weak    {process -0.5 vddio 2.97 vccd 1.60 temp 125}
                typical {process {-0.3 0.3} vddio 3.30 vccd 1.775 temp {82 86}}
                strong  {process 0.5 vddio 3.63 vccd 1.95 temp -40}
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
    return [draw_triples $band [dict get $heldout_plans $band] $heldout_seed]
}

# Draw the triples of a plan from a seed
proc ::ucpadmod::band::draw_triples {band plan seed} {
    set box [box $band]
    set grid [grid3 $band]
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
            set corner [DrawCorner $band $box $grid [dict get $triple $role] state $name]
            dict set result $role [dict merge $corner [dict create name $name]]
        }
        lappend triples $result
    }
    return $triples
}

# Draw one corner of a plan, drawing again while it lies on the training grid
proc ::ucpadmod::band::DrawCorner {band box grid rule stateVar name} {
    upvar 1 $stateVar state
    variable axes
    variable heldout_steps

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
        if {!$taken} {
            return $corner
        }
    }
    error "held-out point $name falls on the $band band's training grid at every draw"
}

# Start the held-out generator from a seed
proc ::ucpadmod::band::Seed {seed} {
    if {![string is entier -strict $seed] || $seed < 1 || $seed > 2147483646} {
        error "held-out seed '$seed' is no whole number from 1 to 2147483646"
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
