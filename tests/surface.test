# Response-surface fitter tests

package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

lappend auto_path [file join [file dirname [info script]] .. lib]
package require ucpadmod::surface
namespace import ::ucpadmod::surface::*

# Compare two numbers within a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Look up the coefficient of one term
proc coefficient {model term} {
    set index [lsearch -exact [dict get $model terms] $term]
    if {$index < 0} {
        return 0.0
    }
    lindex [dict get $model coef] $index
}

# Make scattered points in 2-D
proc scatter {count} {
    set points {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend points [list [expr {sin(1.3 * $k)}] [expr {cos(2.1 * $k)}]]
    }
    return $points
}

# Make the 3-level grid in 2-D
proc grid2 {} {
    set points {}
    foreach a {-1 0 1} {
        foreach b {-1 0 1} {
            lappend points [list $a $b]
        }
    }
    return $points
}

test surface-1.1 {1-D fit matches the hand-computed least-squares solution} -body {
    # Data: y = 1 + 2x + 3x^2 at x = -1 -0.5 0 0.5 1, plus 0.1 at x = 0.
    # Normal equations for 1, x, x^2: sums 5, 0, 2.5 (x^2), 0 (x^3), 2.125 (x^4).
    # The exact part returns (1, 2, 3); the perturbation adds A'p = (0.1, 0, 0).
    # The x column is orthogonal to the others, so the slope stays 2.
    # Even block [[5 2.5] [2.5 2.125]] has det 10.625 - 6.25 = 4.375 = 35/8:
    #   intercept 1 + 2.125 * 0.1 / 4.375 = 1 + 17/350
    #   x^2       3 - 2.5 * 0.1 / 4.375   = 3 - 2/35
    set model [fit {{-1} {-0.5} {0} {0.5} {1}} {2 0.75 1.1 2.75 6} \
        -terms {{0} {1} {2}}]
    list [near [coefficient $model {0}] [expr {1 + 17.0 / 350}] 1e-6] \
        [near [coefficient $model {1}] 2.0 1e-6] \
        [near [coefficient $model {2}] [expr {3 - 2.0 / 35}] 1e-6] \
        [dict get $model n] [dict get $model d]
} -result {1 1 1 5 1}

test surface-1.2 {4-D exact quadratic with a cross term predicts off the grid} -body {
    set truth {{a b c e} {
        expr {0.5 + $a - 2*$b + 0.3*$c*$c + 1.5*$a*$e - 0.7*$b*$c}
    }}
    set X {}
    set y {}
    foreach a {-1 0 1} {
        foreach b {-1 0 1} {
            foreach c {-1 0 1} {
                foreach e {-1 0 1} {
                    lappend X [list $a $b $c $e]
                    lappend y [apply $truth $a $b $c $e]
                }
            }
        }
    }
    set model [fit $X $y]
    set errors {}
    foreach x {{0.3 -0.7 0.45 0.9} {-0.55 0.2 -0.8 0.35} {0.95 0.95 -0.1 -0.6}} {
        lappend errors [near [predict $model $x] [apply $truth {*}$x] 1e-6]
    }
    set errors
} -result {1 1 1}

test surface-2.1 {PRESS selection adds no x2 term when y depends on x1 only} -body {
    set X [scatter 20]
    set y {}
    foreach point $X {
        lassign $point a b
        lappend y [expr {1 + 2*$a - 0.8*$a*$a}]
    }
    set model [fit $X $y]
    set x2Terms 0
    foreach term [dict get $model terms] {
        if {[lindex $term 1] > 0} {
            incr x2Terms
        }
    }
    list $x2Terms [lsort [dict get $model terms]]
} -result {0 {{0 0} {1 0} {2 0}}}

test surface-2.2 {PRESS selection keeps a needed cross term} -body {
    set X [scatter 20]
    set y {}
    foreach point $X {
        lassign $point a b
        lappend y [expr {1 + 2*$a + 0.5*$b + 1.2*$a*$b}]
    }
    set model [fit $X $y]
    list [expr {{1 1} in [dict get $model terms]}] \
        [near [coefficient $model {1 1}] 1.2 1e-6]
} -result {1 1}

test surface-3.1 {hat-matrix leave-one-out residuals equal brute-force refits} -body {
    # Use no ridge so that the refits solve exactly the same problem
    set X [scatter 12]
    set y {}
    set k 0
    foreach point $X {
        lassign $point a b
        lappend y [expr {1 + $a - 0.5*$b + 0.1*sin(7.7 * [incr k])}]
    }
    set terms {{0 0} {1 0} {0 1} {1 1}}
    set model [fit $X $y -terms $terms -ridge 0]

    # Refit without each point in turn
    set matches {}
    set sum 0.0
    for {set i 0} {$i < 12} {incr i} {
        set reduced [fit [lreplace $X $i $i] [lreplace $y $i $i] -terms $terms -ridge 0]
        set residual [expr {[lindex $y $i] - [predict $reduced [lindex $X $i]]}]
        lappend matches [near [lindex [dict get $model loo] $i] $residual 1e-9]
        set sum [expr {$sum + $residual * $residual}]
    }
    list [lsort -unique $matches] [near [dict get $model press] $sum 1e-9]
} -result {1 1}

test surface-4.1 {fit fails on rows of unequal length} -body {
    fit {{-1 0} {0} {1 0}} {1 2 3}
} -returnCodes error -result {fit X: row 2 has 1 coordinates, row 1 has 2}

test surface-4.2 {fit fails on a garbled number} -body {
    fit {{-1} {1.0x} {1}} {1 2 3}
} -returnCodes error -result {fit X row 2: "1.0x" is not a finite number}

test surface-4.3 {fit fails on NaN} -body {
    fit {{-1} {0} {1}} {1 NaN 3}
} -returnCodes error -result {fit y value 2: "NaN" is not a finite number}

test surface-4.4 {fit fails when X and y differ in length} -body {
    fit {{-1} {0} {1}} {1 2}
} -returnCodes error -result {fit: X has 3 rows but y has 2 values}

test surface-4.5 {fit fails on fewer than 3 rows} -body {
    fit {{-1} {1}} {1 2}
} -returnCodes error -result {fit: need at least 3 rows, got 2}

test surface-4.6 {fit fails on a point with leverage 1} -body {
    fit {{-1} {0} {1}} {1 2 4} -terms {{0} {1} {2}}
} -returnCodes error -match glob -result {point 1 has leverage 1:*}

test surface-4.7 {predict fails on a wrong-length point} -body {
    predict [fit {{-1} {0} {1} {2}} {1 2 3 4} -terms {{0} {1}}] {0.5 0.5}
} -returnCodes error -result {predict: x has 2 coordinates, model needs 1}

test surface-4.8 {predict fails on a garbled model} -body {
    predict {terms {{0} {1}} coef {1.0}} {0.5}
} -returnCodes error -result {predict: model is not a surface dict with terms, coef and d}

test surface-5.1 {doptimal gives the same design for the same seed in two processes} -body {
    set first [doptimal [grid2] 6 17]
    set script [list lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]]
    append script "\npackage require ucpadmod::surface"
    append script "\nputs \[::ucpadmod::surface::doptimal [list [grid2]] 6 17\]"
    set second [exec [info nameofexecutable] << $script]
    expr {$first eq $second}
} -result 1

test surface-5.2 {doptimal designs from two seeds have the same log det} -body {
    set first [logdet [grid2] [doptimal [grid2] 6 1]]
    set second [logdet [grid2] [doptimal [grid2] 6 2]]
    list [expr {$first > -Inf && $second > -Inf}] [near $first $second 1e-6]
} -result {1 1}

test surface-5.3 {doptimal on the 3-level grid finds the best of all 6-point subsets} -body {
    set design [doptimal [grid2] 6 5]

    # Search all 84 subsets of 6 from 9 by their 3 left-out rows
    set best -Inf
    for {set i 0} {$i < 9} {incr i} {
        for {set j [expr {$i + 1}]} {$j < 9} {incr j} {
            for {set k [expr {$j + 1}]} {$k < 9} {incr k} {
                set rows {}
                for {set r 0} {$r < 9} {incr r} {
                    if {$r ni [list $i $j $k]} {
                        lappend rows $r
                    }
                }
                set best [expr {max($best, [logdet [grid2] $rows])}]
            }
        }
    }
    list [llength [lsort -unique -integer $design]] [expr {$design eq [lsort -integer $design]}] \
        [near [logdet [grid2] $design] $best 1e-9]
} -result {6 1 1}

test surface-5.4 {doptimal fails with count below the term count} -body {
    doptimal [grid2] 5 1
} -returnCodes error -result {count 5 is below the 6 terms of an order-2 model}

test surface-5.5 {doptimal fails with count above the candidate count} -body {
    doptimal [grid2] 10 1
} -returnCodes error -result {count 10 exceeds the 9 candidates}

# Fit a quadratic in 2-D with a little scatter, by selection
proc scattered {count} {
    set X [scatter $count]
    set y {}
    set k 0
    foreach point $X {
        lassign $point a b
        lappend y [expr {1 + 2*$a - 0.8*$a*$a + 0.3*$a*$b + 0.01*sin(5.0 * [incr k])}]
    }
    return [list $X $y]
}

# List the candidates of the 2-D quadratic in fitSelect's order
set quadratic {{0 0} {1 0} {0 1} {2 0} {0 2} {1 1}}

test surface-6.1 {selection from the quadratic's candidates gives the terms and coefficients of fitSelect} -body {
    lassign [scattered 15] X y
    set chosen [fit $X $y]
    set given [fit $X $y -candidates $quadratic]
    puts "surface: both selections keep [llength [dict get $chosen terms]] of 6 terms"
    list [expr {[dict get $given terms] eq [dict get $chosen terms]}] \
        [expr {[dict get $given coef] eq [dict get $chosen coef]}] \
        [expr {[dict get $given loo] eq [dict get $chosen loo]}] [dict get $given terms]
} -result {1 1 1 {{0 0} {1 0} {2 0} {1 1}}}

test surface-6.2 {fit_current from the quadratic's candidates equals its default selection on both transforms} -body {
    lassign [scattered 15] X y
    set result {}
    foreach sign {0 -1} {
        set currents [lmap value $y {expr {$sign == 0 ? $value : -exp($value - 8.0)}}]
        set chosen [fit_current $X $currents $sign]
        set given [fit_current $X $currents $sign -candidates $quadratic]
        lappend result [expr {$given eq $chosen}]
    }
    set result
} -result {1 1}

test surface-6.3 {selection picks only from the candidates it is given} -body {
    lassign [scattered 15] X y
    dict get [fit $X $y -candidates {{0 0} {0 1} {1 0}}] terms
} -result {{0 0} {1 0}}

test surface-6.4 {a candidate list that does not start with the intercept fails} -body {
    lassign [scattered 15] X y
    fit $X $y -candidates {{1 0} {0 0} {2 0}}
} -returnCodes error -result {fit -candidates: the first candidate "1 0" is not the intercept}

test surface-6.5 {a candidate list with a repeated term fails} -body {
    lassign [scattered 15] X y
    fit_current $X $y 0 -candidates {{0 0} {1 0} {0 1} {1 0}}
} -returnCodes error -result {fit_current -candidates: term "1 0" appears twice}

test surface-6.6 {a candidate of the wrong length fails} -body {
    lassign [scattered 15] X y
    fit $X $y -candidates {{0 0} {1 0 0}}
} -returnCodes error -result {fit -candidates: term "1 0 0" does not have 2 exponents}

test surface-6.7 {fit fails when given both terms and candidates} -body {
    lassign [scattered 15] X y
    fit $X $y -terms {{0 0} {1 0}} -candidates $quadratic
} -returnCodes error -result {fit: give -terms or -candidates, not both}

test surface-6.8 {the extension refuses a bad candidate list on its own} -body {
    set points {0 0 1 1 2 4 3 9 4 16}
    set values {1 2 3 5 8}
    set result {}
    foreach exponents {{1 0 0 0} {0 0 1 0 1 0} {0 0 1}} {
        catch {ucpadmodfit::fitSelectFrom $points 2 $values $exponents 1e-9} message
        lappend result $message
    }
    set result
} -result {{candidate 1 must be the intercept, all exponents 0} {candidate 3 appears twice} {candidates must be exponent vectors of 2 entries each}}

cleanupTests
