# Response-surface fits and training designs

package require Tcl 8.6

namespace eval ::ucpadmod::surface {
    variable library [file normalize [file join [file dirname [info script]] .. .. build ext libucpadmodfit.so]]
    namespace export fit predict doptimal logdet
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

# Fit a quadratic response surface with PRESS term selection
proc ::ucpadmod::surface::fit {X y args} {
    set options [Options fit $args {-ridge 1e-9 -order 2 -terms {}}]
    set order [Order [dict get $options -order] fit]
    set ridge [Number [dict get $options -ridge] "fit -ridge"]
    if {$ridge < 0} {
        error "fit: ridge must be >= 0, got $ridge"
    }

    # Check shapes before values
    set n [llength $X]
    if {[llength $y] != $n} {
        error "fit: X has $n rows but y has [llength $y] values"
    }
    if {$n < 3} {
        error "fit: need at least 3 rows, got $n"
    }
    lassign [Rows $X "fit X"] d points
    set values {}
    set i 0
    foreach value $y {
        lappend values [Number $value "fit y value [incr i]"]
    }

    # Fit in C++ and copy the result out
    set terms [dict get $options -terms]
    if {[llength $terms] > 0} {
        set exponents [Exponents $terms $d "fit -terms"]
        set handle [ucpadmodfit::fitTerms $points $d $values $exponents $ridge]
    } else {
        set handle [ucpadmodfit::fitSelect $points $d $values $order $ridge]
    }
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
    if {[catch {dict size $model}] || ![dict exists $model terms]
            || ![dict exists $model coef] || ![dict exists $model d]} {
        error "predict: model is not a surface dict with terms, coef and d"
    }
    set d [dict get $model d]
    if {![string is integer -strict $d] || $d < 1} {
        error "predict: model has a bad dimension \"$d\""
    }
    if {[llength $x] != $d} {
        error "predict: x has [llength $x] coordinates, model needs $d"
    }
    set terms [dict get $model terms]
    set coefficients {}
    foreach value [dict get $model coef] {
        lappend coefficients [Number $value "predict model coef"]
    }
    if {[llength $terms] != [llength $coefficients] || [llength $terms] == 0} {
        error "predict: model has [llength $terms] terms and [llength $coefficients] coefficients"
    }
    set exponents [Exponents $terms $d "predict model"]
    set point {}
    foreach value $x {
        lappend point [Number $value "predict x"]
    }
    return [ucpadmodfit::predict $exponents $coefficients $point]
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

package provide ucpadmod::surface 1.0
