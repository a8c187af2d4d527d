# Response-surface fits and training designs

package require Tcl 8.6

namespace eval ::ucpadmod::surface {
    variable library [file normalize [file join [file dirname [info script]] .. .. build ext libucpadmodfit.so]]
    namespace export fit predict doptimal logdet iv_sign iv_transform iv_inverse \
        fit_current predict_current current_errors
}

# Load the compiled fitter
if {![file exists $::ucpadmod::surface::library]} {
    error "ucpadmod::surface: $::ucpadmod::surface::library is missing; build it with make -C src"
}
load $::ucpadmod::surface::library Ucpadmodfit

# Parse trailing options against their defaults
proc ::ucpadmod::surface::Options {command arguments defaults} {
    if {[llength $arguments] % 2 != 0} {
        error "$command: options must come in name value pairs"
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "$command: unknown option $name, expected one of [join [dict keys $defaults] {, }]"
        }
        dict set options $name $value
    }
    return $options
}

# Check one number and return it as a double
proc ::ucpadmod::surface::Number {value what} {
    if {[catch {expr {double($value)}} number] || $number in {Inf -Inf}} {
        error "$what: \"$value\" is not a finite number"
    }
    return $number
}

# Flatten a list of equal-length rows into one list
proc ::ucpadmod::surface::Rows {rows what} {
    set width [llength [lindex $rows 0]]
    if {$width < 1} {
        error "$what: row 1 is empty"
    }
    set flat {}
    set i 0
    foreach row $rows {
        incr i
        if {[llength $row] != $width} {
            error "$what: row $i has [llength $row] coordinates, row 1 has $width"
        }
        foreach value $row {
            lappend flat [Number $value "$what row $i"]
        }
    }
    return [list $width $flat]
}

# Check one order
proc ::ucpadmod::surface::Order {order command} {
    if {$order ni {1 2}} {
        error "$command: order must be 1 or 2, got \"$order\""
    }
    return $order
}

# Flatten exponent vectors of a given length
proc ::ucpadmod::surface::Exponents {terms width what} {
    set flat {}
    foreach term $terms {
        if {[llength $term] != $width} {
            error "$what: term \"$term\" does not have $width exponents"
        }
        foreach exponent $term {
            if {![string is integer -strict $exponent] || $exponent < 0} {
                error "$what: term \"$term\" has an exponent that is not a whole number >= 0"
            }
            lappend flat $exponent
        }
    }
    return $flat
}

# Check a candidate list: the intercept first, no term twice
proc ::ucpadmod::surface::Candidates {terms width what} {
    if {[llength $terms] == 0} {
        error "$what: the candidate list is empty"
    }
    set flat [Exponents $terms $width $what]
    foreach exponent [lindex $terms 0] {
        if {$exponent != 0} {
            error "$what: the first candidate \"[lindex $terms 0]\" is not the intercept"
        }
    }
    set seen {}
    foreach term $terms {
        set key [lmap exponent $term {expr {int($exponent)}}]
        if {[dict exists $seen $key]} {
            error "$what: term \"$term\" appears twice"
        }
        dict set seen $key 1
    }
    return $flat
}

# Fit a quadratic response surface with PRESS term selection, or select
# from the given candidates, or fit the given terms
proc ::ucpadmod::surface::fit {X y args} {
    set options [Options fit $args {-ridge 1e-9 -order 2 -terms {} -candidates {}}]
    if {[dict exists $args -terms] && [dict exists $args -candidates]} {
        error "fit: give -terms or -candidates, not both"
    }
    set order [Order [dict get $options -order] fit]
    set ridge [Number [dict get $options -ridge] "fit -ridge"]
    if {$ridge < 0} {
        error "fit: ridge must be >= 0, got $ridge"
    }

    # Check the rows and values
    lassign [Data fit $X $y] n d points values

    # Fit in C++ and copy the result out
    set terms [dict get $options -terms]
    if {[dict exists $args -candidates]} {
        set exponents [Candidates [dict get $options -candidates] $d "fit -candidates"]
        set handle [ucpadmodfit::fitSelectFrom $points $d $values $exponents $ridge]
    } elseif {[llength $terms] > 0} {
        set exponents [Exponents $terms $d "fit -terms"]
        set handle [ucpadmodfit::fitTerms $points $d $values $exponents $ridge]
    } else {
        set handle [ucpadmodfit::fitSelect $points $d $values $order $ridge]
    }
    return [Model $handle $n $d]
}

# Check the rows and values of a fit, shapes before values
proc ::ucpadmod::surface::Data {command X y} {
    set n [llength $X]
    if {[llength $y] != $n} {
        error "$command: X has $n rows but y has [llength $y] values"
    }
    if {$n < 3} {
        error "$command: need at least 3 rows, got $n"
    }
    lassign [Rows $X "$command X"] d points
    set values {}
    set i 0
    foreach value $y {
        lappend values [Number $value "$command y value [incr i]"]
    }
    return [list $n $d $points $values]
}

# Copy a fit out of its C++ handle and free the handle
proc ::ucpadmod::surface::Model {handle n d} {
    try {
        set flat [ucpadmodfit::SurfaceFit_exponents $handle]
        set model [dict create \
            terms {} \
            coef [ucpadmodfit::SurfaceFit_coefficients $handle] \
            press [ucpadmodfit::SurfaceFit_press $handle] \
            loo [ucpadmodfit::SurfaceFit_leaveOneOut $handle] \
            rms [ucpadmodfit::SurfaceFit_rms $handle] \
            n $n \
            d $d]
    } finally {
        rename $handle {}
    }

    # Split exponents into one vector per term
    set terms {}
    for {set k 0} {$k < [llength $flat]} {incr k $d} {
        lappend terms [lrange $flat $k [expr {$k + $d - 1}]]
    }
    dict set model terms $terms
    return $model
}

# Evaluate a fitted surface at one point
proc ::ucpadmod::surface::predict {model x} {
    lassign [Surface $model $x predict] exponents coefficients point
    return [ucpadmodfit::predict $exponents $coefficients $point]
}

# Check a surface dict and a point, and flatten them for C++
proc ::ucpadmod::surface::Surface {model x command} {
    if {[catch {dict size $model}] || ![dict exists $model terms]
            || ![dict exists $model coef] || ![dict exists $model d]} {
        error "$command: model is not a surface dict with terms, coef and d"
    }
    set d [dict get $model d]
    if {![string is integer -strict $d] || $d < 1} {
        error "$command: model has a bad dimension \"$d\""
    }
    if {[llength $x] != $d} {
        error "$command: x has [llength $x] coordinates, model needs $d"
    }
    set terms [dict get $model terms]
    set coefficients {}
    foreach value [dict get $model coef] {
        lappend coefficients [Number $value "$command model coef"]
    }
    if {[llength $terms] != [llength $coefficients] || [llength $terms] == 0} {
        error "$command: model has [llength $terms] terms and [llength $coefficients] coefficients"
    }
    set exponents [Exponents $terms $d "$command model"]
    set point {}
    foreach value $x {
        lappend point [Number $value "$command x"]
    }
    return [list $exponents $coefficients $point]
}

# Choose a D-optimal subset of candidate rows
proc ::ucpadmod::surface::doptimal {candidates count seed args} {
    set options [Options doptimal $args {-order 2}]
    set order [Order [dict get $options -order] doptimal]
    if {![string is integer -strict $count]} {
        error "doptimal: count \"$count\" is not an integer"
    }
    if {![string is wideinteger -strict $seed]} {
        error "doptimal: seed \"$seed\" is not an integer"
    }
    lassign [Rows $candidates "doptimal candidates"] d points
    return [ucpadmodfit::dOptimal $points $d $count $seed $order]
}

# Return log det(A'A) of chosen candidate rows
proc ::ucpadmod::surface::logdet {candidates rows args} {
    set options [Options logdet $args {-order 2}]
    set order [Order [dict get $options -order] logdet]
    foreach row $rows {
        if {![string is integer -strict $row]} {
            error "logdet: row index \"$row\" is not an integer"
        }
    }
    lassign [Rows $candidates "logdet candidates"] d points
    return [ucpadmodfit::logDet $points $d $rows $order]
}

# Check the sign of an I-V region
proc ::ucpadmod::surface::Sign {sign command} {
    if {$sign ni {-1 0 1 +1}} {
        error "$command: sign must be -1, 0 or +1, got \"$sign\""
    }
    return [expr {int($sign)}]
}

# Sign of the region of an I-V grid voltage, 0 inside the rails
proc ::ucpadmod::surface::iv_sign {table voltage vddio_low} {
    return [ucpadmodfit::ivSign $table [Number $voltage "iv_sign voltage"] \
        [Number $vddio_low "iv_sign lowest VDDIO"]]
}

# Fitted value of a current outside the rails
proc ::ucpadmod::surface::iv_transform {current sign} {
    return [ucpadmodfit::ivTransform [Number $current "iv_transform current"] \
        [Sign $sign iv_transform]]
}

# Current of a fitted value outside the rails
proc ::ucpadmod::surface::iv_inverse {value sign} {
    return [ucpadmodfit::ivInverse [Number $value "iv_inverse value"] [Sign $sign iv_inverse]]
}

# Fit an I-V entry, on its transform where the sign is not 0, selecting
# terms of the given order or from the given candidates
proc ::ucpadmod::surface::fit_current {X currents sign args} {
    set options [Options fit_current $args {-ridge 1e-9 -order 2 -candidates {}}]
    set order [Order [dict get $options -order] fit_current]
    set ridge [Number [dict get $options -ridge] "fit_current -ridge"]
    if {$ridge < 0} {
        error "fit_current: ridge must be >= 0, got $ridge"
    }
    set sign [Sign $sign fit_current]
    lassign [Data fit_current $X $currents] n d points values
    if {[dict exists $args -candidates]} {
        set exponents [Candidates [dict get $options -candidates] $d "fit_current -candidates"]
        set handle [ucpadmodfit::fitCurrentFrom $points $d $values $sign $exponents $ridge]
    } else {
        set handle [ucpadmodfit::fitCurrent $points $d $values $sign $order $ridge]
    }
    set model [Model $handle $n $d]
    dict set model sign $sign
    return $model
}

# Evaluate an I-V surface at one point, in amperes
proc ::ucpadmod::surface::predict_current {model x} {
    lassign [Surface $model $x predict_current] exponents coefficients point
    if {![dict exists $model sign]} {
        error "predict_current: model has no sign"
    }
    set sign [Sign [dict get $model sign] predict_current]
    return [ucpadmodfit::predictCurrent $exponents $coefficients $point $sign]
}

# Leave-one-out errors of an I-V fit in amperes, current less prediction
proc ::ucpadmod::surface::current_errors {currents residuals sign} {
    set sign [Sign $sign current_errors]
    set i 0
    set checked [lmap value $currents {Number $value "current_errors current [incr i]"}]
    set i 0
    set loo [lmap value $residuals {Number $value "current_errors residual [incr i]"}]
    return [ucpadmodfit::currentErrors $checked $loo $sign]
}

package provide ucpadmod::surface 1.0
