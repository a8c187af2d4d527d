# Training file, fit and prediction tests

lappend auto_path [file join [file dirname [info script]] .. lib]
package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require ucpadmod::model

# Make a scratch folder
set scratch build/test-tmp/model
file delete -force $scratch
file mkdir $scratch

# Write a text file in the scratch folder
proc write_text {name text} {
    set path [file join $::scratch $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Compare two numbers within a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Define the two entries as known functions of a corner
#   linear:    3 exp(0.1 p - 0.2 (vddio - 3.3) + 0.001 (temp - 25))
#   quadratic: 0.5 exp(0.3 p^2 - 0.1 p (vccd - 1.8) + 0.002 (temp - 25)
#              + 0.05 (vddio - 3.3)^2)
proc linear {corner} {
    dict with corner {
        expr {3.0 * exp(0.1 * $process - 0.2 * ($vddio - 3.3) + 0.001 * ($temp - 25))}
    }
}
proc quadratic {corner} {
    dict with corner {
        expr {0.5 * exp(0.3 * $process ** 2 - 0.1 * $process * ($vccd - 1.8)
            + 0.002 * ($temp - 25) + 0.05 * ($vddio - 3.3) ** 2)}
    }
}

# Choose the 20 training corners of the 3v3 band
set corners [::ucpadmod::band::design 3v3 20 1]

# Build training data from named entry functions, in corner order
proc training {entries} {
    set result [dict create header {} corners {}]
    set i 0
    foreach corner $::corners {
        set values {}
        foreach {key function} $entries {
            dict set values $key [{*}$function $corner]
        }
        dict set result corners [format c%02d $i] [dict create corner $corner entries $values]
        incr i
    }
    return $result
}

# Scale one entry of one corner
proc scaled {data id key factor} {
    set value [dict get $data corners $id entries $key]
    dict set data corners $id entries $key [expr {$value * $factor}]
    return $data
}

# Set the kit corners
set tt {process 0 vddio 3.3 vccd 1.8 temp 25}
set ss {process -1 vddio 3.0 vccd 1.6 temp 100}

set rise out_pad.cell_rise.0.01.0
set slew out_pad.rise_transition.0.01.0

test model-1.1 {write_training and read_training round-trip header and entries} -body {
    set header {netlist_hash 0123abcd band 3v3 mode push_pull corners 2}
    set results [dict create \
        p+0.00_v3.30_c1.800_t+25.0 [dict create corner $tt \
            entries [dict create $rise 1.23456789 $slew 0.5 cap.PAD.first 2.5e-05]] \
        p-1.00_v3.00_c1.600_t+100.0 [dict create corner $ss \
            entries [dict create $rise 2.75 $slew 1.125 cap.PAD.first 3e-05]]]
    set path [file join $scratch round.tcl]
    ::ucpadmod::model::write_training $path $header $results
    set data [::ucpadmod::model::read_training $path]

    # Compare the header, the corners and each entry as a number
    set same [expr {[dict get $data header] eq $header}]
    dict for {id item} $results {
        if {[dict get $data corners $id corner] ne [dict get $item corner]} {
            set same 0
        }
        set read [dict get $data corners $id entries]
        if {[lsort [dict keys $read]] ne [lsort [dict keys [dict get $item entries]]]} {
            set same 0
        }
        dict for {key value} [dict get $item entries] {
            if {[dict get $read $key] != $value} {
                set same 0
            }
        }
    }
    list $same [lsort [dict keys [dict get $data corners]]] [file exists $path.tmp]
} -result {1 {p+0.00_v3.30_c1.800_t+25.0 p-1.00_v3.00_c1.600_t+100.0} 0}

test model-1.2 {write_training keeps nine significant digits} -body {
    set path [file join $scratch digits.tcl]
    ::ucpadmod::model::write_training $path {} \
        [dict create c00 [dict create corner $tt entries [dict create $rise 1.234567891234]]]
    dict get [::ucpadmod::model::read_training $path] corners c00 entries $rise
} -result 1.23456789

test model-1.3 {read_training fails on a missing file} -body {
    ::ucpadmod::model::read_training [file join $scratch absent.tcl]
} -returnCodes error -match glob -result {training file not found: *absent.tcl}

test model-1.4 {read_training fails on a line it does not know} -body {
    ::ucpadmod::model::read_training [write_text unknown.tcl \
        "header band 3v3\nsample c00 {process 0} {a 1}\n"]
} -returnCodes error -match glob -result {*unknown.tcl:2: line not understood}

test model-1.5 {read_training fails on an unbalanced line} -body {
    ::ucpadmod::model::read_training [write_text unbalanced.tcl \
        "# comment\ncorner c00 {process 0 vddio 3.3 vccd 1.8 temp 25} \{a 1\n"]
} -returnCodes error -match glob -result {*unbalanced.tcl:2: line not understood}

test model-1.6 {read_training fails on a corner that is no dict} -body {
    ::ucpadmod::model::read_training [write_text odd.tcl \
        "corner c00 {process 0 vddio} {a 1}\n"]
} -returnCodes error -match glob -result {*odd.tcl:1: corner c00 is garbled}

test model-1.7 {read_training fails on an entry that is no number} -body {
    ::ucpadmod::model::read_training [write_text word.tcl \
        "corner c00 {process 0 vddio 3.3 vccd 1.8 temp 25} {a 1 b 1.2x}\n"]
} -returnCodes error -match glob -result {*word.tcl:1: entry b of corner c00 is no number: '1.2x'}

test model-1.8 {read_training fails on an entry of NaN} -body {
    ::ucpadmod::model::read_training [write_text nan.tcl \
        "corner c00 {process 0 vddio 3.3 vccd 1.8 temp 25} {a 1 b NaN}\n"]
} -returnCodes error -match glob -result {*nan.tcl:1: entry b of corner c00 is no number*}

test model-1.9 {read_training fails on a file without corners} -body {
    ::ucpadmod::model::read_training [write_text empty.tcl \
        "# only a header\nheader band 3v3\n"]
} -returnCodes error -match glob -result {*empty.tcl: no corner}

test model-2.1 {predict returns the fitted functions at the kit corners} -body {
    puts "model: fitting two entries on [llength $corners] corners"
    set fits [::ucpadmod::model::fit 3v3 [training [list $rise linear $slew quadratic]]]
    set result {}
    foreach corner [list $tt $ss] {
        set predicted [::ucpadmod::model::predict $fits $corner]
        lappend result [lsort [dict keys $predicted]] \
            [near [dict get $predicted $rise] [linear $corner] 1e-6] \
            [near [dict get $predicted $slew] [quadratic $corner] 1e-6]
    }
    set result
} -result [list [lsort [list $rise $slew]] 1 1 [lsort [list $rise $slew]] 1 1]

test model-2.2 {predict at a training corner returns its entry} -body {
    set fits [::ucpadmod::model::fit 3v3 [training [list $slew quadratic]]]
    set corner [lindex $corners 5]
    near [dict get [::ucpadmod::model::predict $fits $corner] $slew] [quadratic $corner] 1e-6
} -result 1

test model-2.3 {predict refuses a corner outside the band} -body {
    set fits [::ucpadmod::model::fit 3v3 [training [list $rise linear]]]
    ::ucpadmod::model::predict $fits {process 0 vddio 1.8 vccd 1.8 temp 25}
} -returnCodes error -result {vddio 1.8 lies outside the 3v3 band's range 2.97 to 3.63}

test model-3.1 {an entry that a corner lacks is fitted on the other corners} -body {
    set data [training [list $rise linear $slew quadratic]]
    dict unset data corners c07 entries $slew
    set fits [::ucpadmod::model::fit 3v3 $data]
    list [dict get $fits models $slew n] [dict get $fits models $rise n]
} -result {19 20}

test model-3.2 {the surface of an entry that a corner lacks still predicts it} -body {
    set data [training [list $rise linear $slew quadratic]]
    dict unset data corners c00 entries $slew
    set fits [::ucpadmod::model::fit 3v3 $data]
    near [dict get [::ucpadmod::model::predict $fits $tt] $slew] [quadratic $tt] 1e-6
} -result 1

test model-3.5 {a corner may lack a whole kind, and its surfaces refuse corners outside their box} -body {
    set inputs pad_in.cell_rise.0.01.0
    set data [training [list $rise linear $inputs quadratic]]
    dict for {id item} [dict get $data corners] {
        if {[dict get $item corner process] > 0} {
            dict unset data corners $id entries $inputs
        }
    }
    set fits [::ucpadmod::model::fit 3v3 $data]
    set inside [::ucpadmod::model::predict $fits $tt]
    set outside [catch {::ucpadmod::model::predict $fits {process 0.5 vddio 3.3 vccd 1.8 temp 25}} message]
    list [near [dict get $inside $inputs] [quadratic $tt] 1e-6] $outside $message
} -result {1 1 {entry pad_in.cell_rise.0.01.0 was fitted on corners whose process does not reach this corner's}}

test model-3.6 {fit fails on an entry with fewer corners than the minimum} -body {
    set inputs pad_in.cell_rise.0.01.0
    set data [training [list $rise linear $inputs quadratic]]
    set kept 0
    dict for {id item} [dict get $data corners] {
        if {[incr kept] > 7} {
            dict unset data corners $id entries $inputs
        }
    }
    ::ucpadmod::model::fit 3v3 $data
} -returnCodes error -result {entry pad_in.cell_rise.0.01.0 has 7 training corners, fewer than 8}

test model-3.3 {fit fails on an entry of zero} -body {
    set data [training [list $rise linear $slew quadratic]]
    dict set data corners c11 entries $slew 0
    ::ucpadmod::model::fit 3v3 $data
} -returnCodes error -result "entry $slew of corner c11 is not positive: 0"

test model-3.4 {fit fails on a negative entry} -body {
    set data [training [list $rise linear]]
    dict set data corners c03 entries $rise -1.5
    ::ucpadmod::model::fit 3v3 $data
} -returnCodes error -result "entry $rise of corner c03 is not positive: -1.5"

# Name two entries of one kind and one of another kind
set early out_pad.cell_rise.0.01.0
set late out_pad.cell_rise.1.5.0
set other out_pad.cell_fall.0.01.0

# Report the worst entry of a kind and its error rounded to 1e-4 %
proc worst {report kind} {
    lassign [dict get $report $kind] pct key
    list [format %.4f $pct] $key
}

test model-4.1 {loo_report picks the noisy entry when it comes first} -body {
    # Raise one corner's entry by 5 %: the other 19 corners fit the clean
    # function exactly, so that corner's leave-one-out error is 5 %
    set data [scaled [training [list $early linear $late linear $other linear]] c07 $early 1.05]
    set report [::ucpadmod::model::loo_report [::ucpadmod::model::fit 3v3 $data]]
    list [lsort [dict keys $report]] [worst $report out_pad.cell_rise] \
        [expr {[lindex [dict get $report out_pad.cell_fall] 0] < 1e-4}]
} -result [list {out_pad.cell_fall out_pad.cell_rise} [list 5.0000 $early] 1]

test model-4.2 {loo_report picks the noisy entry when it comes last} -body {
    set data [scaled [training [list $early linear $late linear $other linear]] c07 $late 1.05]
    set report [::ucpadmod::model::loo_report [::ucpadmod::model::fit 3v3 $data]]
    worst $report out_pad.cell_rise
} -result [list 5.0000 $late]

test model-4.3 {loo_report takes the worst residual of either sign, in either order} -body {
    # A residual r is an error of |exp(r) - 1|: -0.06 gives 5.82 %, 0.05 gives 5.13 %
    set small [dict create loo {0.01 0.05 -0.02}]
    set large [dict create loo {0.02 -0.06 0.001}]
    set result {}
    foreach models [list [dict create a.b.1 $small a.b.2 $large] \
            [dict create a.b.2 $large a.b.1 $small]] {
        lappend result [worst [::ucpadmod::model::loo_report \
            [dict create band 3v3 models $models]] a.b]
    }
    set result
} -result {{5.8235 a.b.2} {5.8235 a.b.2}}

# Set the six temperature levels, all spaced differently
set levels {-40 -10 1.25 42.5 83.75 125}

# Round a list of values for comparison
proc rounded {values} {
    lmap value $values {format %.12f $value}
}

test model-5.1 {the temperature basis is 1 at its own knot and 0 at the others} -body {
    set rows {}
    foreach knot $levels {
        lappend rows [lmap value [::ucpadmod::model::temperature_basis $levels $knot] {format %.12g $value}]
    }
    join $rows \n
} -result {1 0 0 0 0 0
0 1 0 0 0 0
0 0 1 0 0 0
0 0 0 1 0 0
0 0 0 0 1 0
0 0 0 0 0 1}

test model-5.2 {the temperature basis reproduces a constant and a straight line off the knots} -body {
    set result {}
    foreach t {-33.3 -2 17 60 100.5 124.9} {
        set constant 0.0
        set line 0.0
        foreach value [::ucpadmod::model::temperature_basis $levels $t] knot $levels {
            set constant [expr {$constant + 2.5 * $value}]
            set line [expr {$line + (0.3 - 0.02 * $knot) * $value}]
        }
        lappend result [expr {abs($constant - 2.5) < 1e-12}] \
            [expr {abs($line - (0.3 - 0.02 * $t)) < 1e-12}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test model-5.3 {the natural spline through three knots takes its hand-calculated value} -body {
    # Knots 0, 1, 3 with values 2, 4, 1: h0 = 1, h1 = 2, M0 = M2 = 0, and
    # 2 (h0 + h1) M1 = 6 ((1 - 4) / 2 - (4 - 2) / 1) gives M1 = -3.5. On
    # [1, 3] at t = 2, a = b = 0.5 and a^3 - a = -0.375, so
    # S = 0.5 x 4 + 0.5 x 1 - 0.375 x (-3.5) x 2^2 / 6 = 3.375; the same
    # sum with unit values gives the basis -0.25, 0.875, 0.375
    set basis [::ucpadmod::model::temperature_basis {0 1 3} 2]
    set value 0.0
    foreach n $basis y {2 4 1} {
        set value [expr {$value + $n * $y}]
    }
    list [rounded $basis] [format %.12f $value]
} -result {{-0.250000000000 0.875000000000 0.375000000000} 3.375000000000}

test model-5.4 {the temperature basis is the same with the knots in either order} -body {
    set result {}
    foreach t {-25 1.25 30 104.375} {
        lappend result [expr {[rounded [::ucpadmod::model::temperature_basis $levels $t]]
            eq [rounded [::ucpadmod::model::temperature_basis [lreverse $levels] $t]]}]
    }
    set result
} -result {1 1 1 1}

test model-5.5 {the temperature basis refuses t just outside its knots} -body {
    set result {}
    foreach t {-40.000001 125.000001} {
        catch {::ucpadmod::model::temperature_basis $levels $t} message
        lappend result $message
    }
    join $result \n
} -result {temperature_basis: -40.000001 C lies outside the knots' range -40 to 125 C
temperature_basis: 125.000001 C lies outside the knots' range -40 to 125 C}

test model-5.6 {the temperature basis refuses garbled knots, a garbled t, two knots and two equal knots} -body {
    set result {}
    foreach {knots t} {{-40 1.25x 125} 0 {-40 NaN 125} 0 {-40 42.5 125} 25C {-40 125} 0
            {-40 42.5 42.5000005 125} 0} {
        catch {::ucpadmod::model::temperature_basis $knots $t} message
        lappend result $message
    }

    # Try a knot list that is no list
    lappend result [catch {::ucpadmod::model::temperature_basis "\{-40 1.25 125" 0}]
    join $result \n
} -result {temperature_basis: "1.25x" is not a finite temperature
temperature_basis: "NaN" is not a finite temperature
temperature_basis: "25C" is not a finite temperature
temperature_basis: need 3 knots or more, got "-40 125"
temperature_basis: knots 42.5 and 42.5000005 are equal
1}

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

cleanupTests
