# I-V entry fit tests

lappend auto_path [file join [file dirname [info script]] .. lib]
package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests tools.tcl]

test ivfit-0.1 {the fitter library is built} -body {
    need_fitter
} -result {}

package require ucpadmod::model

# Make a scratch folder
set scratch build/test-tmp/ivfit
file delete -force $scratch
file mkdir $scratch

# Compare two numbers within a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Choose the 20 training corners of the 3v3 band
set corners [::ucpadmod::band::design 3v3 20 130]

# Build training data from named entry functions, in corner order
proc training {entries {header {}}} {
    set result [dict create header $header corners {}]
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

# Set the grid, the mid-supply point near 84 C and a delay entry
set grid {-0.6 -0.5 0.0 1.0 2.97 2.98 5.0}
set hot {process 0 vddio 3.3 vccd 1.775 temp 84}
set rise out_pad.cell_rise.0.01.0

# Define entries as known functions of a corner
#   delay:  3 exp(0.1 p - 0.2 (vddio - 3.3) + 0.001 (temp - 25))
#   inside: quadratic in the corner, in amperes
#   arrhenius: exp of a quadratic in the normalised 1/T, less 1 uA
proc delay {corner} {
    dict with corner {
        expr {3.0 * exp(0.1 * $process - 0.2 * ($vddio - 3.3) + 0.001 * ($temp - 25))}
    }
}
proc inside {corner} {
    dict with corner {
        expr {0.02 + 0.003 * $process + 0.01 * ($vddio - 3.3) - 0.004 * ($vddio - 3.3) ** 2
            + 1e-5 * ($temp - 25) - 0.002 * $process * ($vccd - 1.8)}
    }
}
proc arrhenius {sign corner} {
    set u [lindex [::ucpadmod::band::normalise_reciprocal 3v3 $corner] 3]
    set p [dict get $corner process]
    expr {$sign * (exp(-7.0 - 2.5 * $u + 0.3 * $u * $u + 0.2 * $p) - 1e-6)}
}

# Give every corner the same current
proc constant {value corner} {
    return $value
}

# Current of a diode from PAD to VSSIO at a pad voltage below VSSIO, into
# the pin. The saturation current follows Is0 (T/T0)^3 exp(-Eg/k (1/T - 1/T0))
# with Eg 1.12 eV and T0 = 300.15 K, and grows by exp(0.3 p) with the process.
# Bisection solves I = Is (exp((V - I Rs)/(n k T)) - 1) for the current.
proc diode {voltage corner} {
    set saturation 1e-15
    set emission 1.02
    set series 1.0
    set boltzmann 8.617333262e-5
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set is [expr {$saturation * exp(0.3 * [dict get $corner process]) * ($kelvin / 300.15) ** 3
        * exp(-1.12 / $boltzmann * (1.0 / $kelvin - 1.0 / 300.15))}]
    set thermal [expr {$emission * $boltzmann * $kelvin}]
    set forward [expr {-$voltage}]
    set low 0.0
    set high [expr {$forward / $series}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$middle > $is * (exp(($forward - $middle * $series) / $thermal) - 1.0)} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {-0.5 * ($low + $high)}]
}

test ivfit-1.1 {region and sign of pulldown and gnd_clamp at each rail of the 3v3 band} -body {
    set result {}
    foreach table {pulldown gnd_clamp} {
        foreach voltage {-0.001 0.0 0.001 2.969 2.97 2.971} {
            lappend result [::ucpadmod::surface::iv_sign $table $voltage 2.97]
        }
    }
    set result
} -result {-1 0 0 0 0 1 -1 0 0 0 0 1}

test ivfit-1.2 {region and sign of pullup and power_clamp at each rail of the 3v3 band} -body {
    set result {}
    foreach table {pullup power_clamp} {
        foreach voltage {-0.001 0.0 0.001 2.969 2.97 2.971} {
            lappend result [::ucpadmod::surface::iv_sign $table $voltage 2.97]
        }
    }
    set result
} -result {1 0 0 0 0 -1 1 0 0 0 0 -1}

test ivfit-1.3 {fit takes the lowest VDDIO from the band: 2.97 V is inside, 2.98 V outside} -body {
    set data [training [list iv.pulldown.4 {constant 0.03} iv.pulldown.5 {constant 0.031} \
        iv.power_clamp.4 {constant -1e-9} iv.power_clamp.5 {constant -2e-3}]]
    set fits [::ucpadmod::model::fit 3v3 $data 8 $grid]
    lmap key {iv.pulldown.4 iv.pulldown.5 iv.power_clamp.4 iv.power_clamp.5} {
        list [dict get $fits models $key form] [dict get $fits models $key sign]
    }
} -result {{current 0} {logcurrent 1} {current 0} {logcurrent -1}}

test ivfit-1.4 {iv_sign fails on a table that is not an I-V kind} -body {
    ::ucpadmod::surface::iv_sign clamp -1.0 2.97
} -returnCodes error -result {I-V table "clamp" is not one of pulldown, gnd_clamp, pullup, power_clamp}

test ivfit-1.5 {iv_sign fails on a garbled voltage} -body {
    ::ucpadmod::surface::iv_sign pulldown -0.6x 2.97
} -returnCodes error -result {iv_sign voltage: "-0.6x" is not a finite number}

test ivfit-1.6 {iv_sign fails on a lowest VDDIO of zero} -body {
    ::ucpadmod::surface::iv_sign pulldown -0.6 0
} -returnCodes error -result {lowest VDDIO must be a finite voltage above 0, got 0}

test ivfit-1.7 {the 1/T coordinate runs from +1 at -40 C to -1 at 125 C} -body {
    # At 42.5 C: 1/315.65 = 3.168066e-3, 1/398.15 = 2.511616e-3, 1/233.15 = 4.289084e-3,
    # (2 x 3.168066e-3 - 2.511616e-3 - 4.289084e-3) / (4.289084e-3 - 2.511616e-3) = -0.2614
    lmap temp {-40 42.5 125} {
        set corner [dict create process 0.5 vddio 3.63 vccd 1.6 temp $temp]
        format %.4f [lindex [::ucpadmod::band::normalise_reciprocal 3v3 $corner] 3]
    }
} -result {1.0000 -0.2614 -1.0000}

test ivfit-1.8 {the 1/T coordinates keep the other axes normalised} -body {
    set corner {process 0.5 vddio 3.63 vccd 1.6 temp 0}
    lmap value [lrange [::ucpadmod::band::normalise_reciprocal 3v3 $corner] 0 2] {format %.9f $value}
} -result {0.500000000 1.000000000 -1.000000000}

test ivfit-1.9 {the 1/T coordinates refuse a corner outside the band} -body {
    ::ucpadmod::band::normalise_reciprocal 3v3 {process 0 vddio 3.3 vccd 1.8 temp 126}
} -returnCodes error -result {temp 126 lies outside the 3v3 band's range -40 to 125}

test ivfit-1.10 {lowest gives the band's lowest VDDIO and fails on an unknown axis} -body {
    list [::ucpadmod::band::lowest 3v3 vddio] [catch {::ucpadmod::band::lowest 3v3 vdd} message] $message
} -result {2.97 1 {band 3v3 has no axis 'vdd'}}

test ivfit-2.1 {the transform and its inverse round trip across decades and both signs} -body {
    set result {}
    foreach sign {-1 1} {
        foreach magnitude {1e-9 1e-6 1e-3 0.1} {
            set current [expr {$sign * $magnitude}]
            set value [::ucpadmod::surface::iv_transform $current $sign]
            lappend result [near [::ucpadmod::surface::iv_inverse $value $sign] $current 1e-9]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test ivfit-2.2 {the transform of 1 mA is ln(1.001 mA)} -body {
    # ln(1e-3) = -6.907755279, ln(1.001) = 0.000999500, sum -6.906755779
    format %.9f [::ucpadmod::surface::iv_transform -1e-3 -1]
} -result -6.906755779

test ivfit-2.3 {a current against its sign by less than 0.1 mA maps to zero} -body {
    set value [::ucpadmod::surface::iv_transform 9.9e-5 -1]
    list [format %.9f $value] [expr {abs([::ucpadmod::surface::iv_inverse $value -1]) < 1e-18}]
} -result {-13.815510558 1}

test ivfit-2.4 {the transform fails on a current against its sign by more than 0.1 mA} -body {
    ::ucpadmod::surface::iv_transform -1.01e-4 1
} -returnCodes error -result {current -0.000101 A is against its region's sign (+1) by more than 0.1 mA}

test ivfit-2.5 {the transform fails on the sign of the inside region} -body {
    ::ucpadmod::surface::iv_transform 1e-3 0
} -returnCodes error -result {sign must be -1 or +1, got 0}

test ivfit-2.6 {the transform fails on a sign of 2} -body {
    ::ucpadmod::surface::iv_transform 1e-3 2
} -returnCodes error -result {iv_transform: sign must be -1, 0 or +1, got "2"}

test ivfit-2.7 {the transform fails on a garbled current} -body {
    ::ucpadmod::surface::iv_transform 1e-3A -1
} -returnCodes error -result {iv_transform current: "1e-3A" is not a finite number}

test ivfit-3.1 {a gnd_clamp current 0.101 mA into the pin below VSSIO fails, naming entry and corner} -body {
    set data [training [list iv.gnd_clamp.0 {diode -0.6}]]
    dict set data corners c07 entries iv.gnd_clamp.0 1.01e-4
    ::ucpadmod::model::fit 3v3 $data 8 $grid
} -returnCodes error -result {entry iv.gnd_clamp.0 of corner c07: current 0.000101 A is against its region's sign (-1) by more than 0.1 mA}

test ivfit-3.2 {a gnd_clamp current 0.099 mA into the pin below VSSIO is taken as zero} -body {
    set data [training [list iv.gnd_clamp.0 {diode -0.6}]]
    dict set data corners c07 entries iv.gnd_clamp.0 9.9e-5
    set fits [::ucpadmod::model::fit 3v3 $data 8 $grid]
    list [dict get $fits models iv.gnd_clamp.0 form] [dict get $fits models iv.gnd_clamp.0 n]
} -result {logcurrent 20}

test ivfit-3.3 {a pullup current 0.101 mA out of the pin above VDDIO fails, naming entry and corner} -body {
    set data [training [list iv.pullup.1 {arrhenius 1}]]
    dict set data corners c12 entries iv.pullup.1 -1.01e-4
    ::ucpadmod::model::fit 3v3 $data 8 $grid
} -returnCodes error -result {entry iv.pullup.1 of corner c12: current -0.000101 A is against its region's sign (+1) by more than 0.1 mA}

test ivfit-3.4 {a pullup current 0.099 mA out of the pin above VDDIO is taken as zero} -body {
    set data [training [list iv.pullup.1 {arrhenius 1}]]
    dict set data corners c12 entries iv.pullup.1 -9.9e-5
    dict get [::ucpadmod::model::fit 3v3 $data 8 $grid] models iv.pullup.1 n
} -result 20

test ivfit-4.1 {a diode entry misses its bound at 84 C with the plain quadratic and meets it in 1/T} -body {
    set data [training [list iv.gnd_clamp.0 {diode -0.6}]]
    set low [diode -0.6 {process 0 temp -40}]
    set high [diode -0.6 {process 0 temp 125}]
    puts [format "ivfit: diode at -0.6 V carries %.3g A at -40 C and %.3g A at 125 C" $low $high]

    # Fit the log form through the model and the plain quadratic of the current
    set fits [::ucpadmod::model::fit 3v3 $data 8 $grid]
    set logarithmic [dict get [::ucpadmod::model::predict $fits $hot] iv.gnd_clamp.0]
    set rows {}
    set currents {}
    dict for {id item} [dict get $data corners] {
        lappend rows [::ucpadmod::band::normalise 3v3 [dict get $item corner]]
        lappend currents [dict get $item entries iv.gnd_clamp.0]
    }
    set plain [::ucpadmod::surface::predict_current \
        [::ucpadmod::surface::fit_current $rows $currents 0] [::ucpadmod::band::normalise 3v3 $hot]]

    # Compare both with the diode at 84 C
    set truth [diode -0.6 $hot]
    set bound [::ucpadmod::model::iv_bound $truth]
    set plainRatio [expr {abs($plain - $truth) / $bound}]
    set logRatio [expr {abs($logarithmic - $truth) / $bound}]
    puts [format "ivfit: at 84 C the diode carries %.4g A, the plain quadratic %.4g A (%.3f of the bound), the log form in 1/T %.4g A (%.3f of the bound)" \
        $truth $plain $plainRatio $logarithmic $logRatio]
    list [expr {abs($high / $low) > 1e4}] [expr {$plainRatio > 1.0}] [expr {$logRatio < 1.0}]
} -result {1 1 1}

test ivfit-4.2 {an entry inside the rails is fitted on the current and predicted in amperes} -body {
    set fits [::ucpadmod::model::fit 3v3 [training [list iv.pulldown.3 inside]] 8 $grid]
    set result [dict get $fits models iv.pulldown.3 form]
    foreach corner [list $hot {process -0.5 vddio 3.1 vccd 1.65 temp 110}] {
        lappend result [near [dict get [::ucpadmod::model::predict $fits $corner] iv.pulldown.3] \
            [inside $corner] 1e-6]
    }
    set result
} -result {current 1 1}

test ivfit-4.3 {an entry outside the rails is fitted in 1/T and predicted with its sign} -body {
    set data [training [list iv.pullup.0 {arrhenius 1} iv.power_clamp.6 {arrhenius -1}]]
    set fits [::ucpadmod::model::fit 3v3 $data 8 $grid]
    set result {}
    foreach corner [list $hot {process 0.5 vddio 3.5 vccd 1.9 temp -10}] {
        set predicted [::ucpadmod::model::predict $fits $corner]
        lappend result [near [dict get $predicted iv.pullup.0] [arrhenius 1 $corner] 1e-6] \
            [near [dict get $predicted iv.power_clamp.6] [arrhenius -1 $corner] 1e-6]
    }
    set result
} -result {1 1 1 1}

test ivfit-4.4 {delays keep the log fit beside I-V entries} -body {
    set fits [::ucpadmod::model::fit 3v3 [training [list $rise delay iv.pulldown.3 inside]] 8 $grid]
    list [dict exists $fits models $rise form] \
        [near [dict get [::ucpadmod::model::predict $fits $hot] $rise] [delay $hot] 1e-6] \
        [dict keys [::ucpadmod::model::loo_report $fits]]
} -result {0 1 out_pad.cell_rise}

test ivfit-4.5 {predict refuses an I-V entry outside its training box} -body {
    set data [training [list iv.gnd_clamp.0 {diode -0.6}]]
    dict for {id item} [dict get $data corners] {
        if {[dict get $item corner temp] > 100} {
            dict unset data corners $id entries iv.gnd_clamp.0
        }
    }
    set fits [::ucpadmod::model::fit 3v3 $data 6 $grid]
    ::ucpadmod::model::predict $fits {process 0 vddio 3.3 vccd 1.775 temp 110}
} -returnCodes error -result {entry iv.gnd_clamp.0 was fitted on corners whose temp does not reach this corner's}

test ivfit-4.6 {fit takes the grid from the training header through a training file} -body {
    set data [training [list iv.gnd_clamp.1 {arrhenius -1} iv.pulldown.3 inside] [list iv_grid $grid]]
    set path [file join $scratch header.tcl]
    ::ucpadmod::model::write_training $path [dict get $data header] [dict get $data corners]
    set fits [::ucpadmod::model::fit 3v3 [::ucpadmod::model::read_training $path]]
    list [dict get $fits iv_grid] [dict get $fits models iv.gnd_clamp.1 voltage] \
        [near [dict get [::ucpadmod::model::predict $fits $hot] iv.gnd_clamp.1] [arrhenius -1 $hot] 1e-6]
} -result [list $grid -0.5 1]

test ivfit-4.7 {fit fails on I-V entries without a grid} -body {
    ::ucpadmod::model::fit 3v3 [training [list iv.pulldown.3 inside]]
} -returnCodes error -result {I-V entries need the band's I-V grid, which neither the training header (iv_grid) nor the call gives}

test ivfit-4.8 {fit fails on a grid of the call that differs from the header's} -body {
    set data [training [list iv.pulldown.3 inside] [list iv_grid $grid]]
    ::ucpadmod::model::fit 3v3 $data 8 [lreplace $grid 3 3 1.01]
} -returnCodes error -result {I-V grid of the call differs from the training header's at 1.01, 1.0}

test ivfit-4.9 {fit fails on a grid that is not ascending} -body {
    ::ucpadmod::model::fit 3v3 [training [list iv.pulldown.3 inside]] 8 {-0.6 0.0 0.0 1.0}
} -returnCodes error -result {I-V grid is not ascending at 0.0, 0.0}

test ivfit-4.10 {fit fails on a garbled grid voltage} -body {
    ::ucpadmod::model::fit 3v3 [training [list iv.pulldown.3 inside]] 8 {-0.6 0.0 0,5 1.0}
} -returnCodes error -result {I-V grid voltage '0,5' is no number}

test ivfit-4.11 {the last index of the grid is an entry} -body {
    set fits [::ucpadmod::model::fit 3v3 [training [list iv.pulldown.6 {arrhenius 1}]] 8 $grid]
    list [dict get $fits models iv.pulldown.6 voltage] [dict get $fits models iv.pulldown.6 sign]
} -result {5.0 1}

test ivfit-4.12 {fit fails on an index one past the grid} -body {
    ::ucpadmod::model::fit 3v3 [training [list iv.pulldown.7 {arrhenius 1}]] 8 $grid
} -returnCodes error -result {I-V entry iv.pulldown.7 has index 7 outside the grid of 7 voltages}

test ivfit-4.13 {fit fails on a key that is not an I-V kind} -body {
    ::ucpadmod::model::fit 3v3 [training [list iv.clamp.1 {arrhenius 1}]] 8 $grid
} -returnCodes error -result {I-V entry iv.clamp.1 is not iv.TABLE.K with TABLE one of pulldown, gnd_clamp, pullup, power_clamp}

test ivfit-4.14 {fit fails on a key with a garbled index} -body {
    ::ucpadmod::model::fit 3v3 [training [list iv.pulldown.01 inside]] 8 $grid
} -returnCodes error -result {I-V entry iv.pulldown.01 is not iv.TABLE.K with TABLE one of pulldown, gnd_clamp, pullup, power_clamp}

test ivfit-4.15 {fit fails on a garbled current, naming entry and corner} -body {
    set data [training [list iv.pulldown.3 inside]]
    dict set data corners c04 entries iv.pulldown.3 0.02A
    ::ucpadmod::model::fit 3v3 $data 8 $grid
} -returnCodes error -result {entry iv.pulldown.3 of corner c04 is no current: '0.02A'}

test ivfit-4.16 {fit fails on a current of NaN} -body {
    set data [training [list iv.gnd_clamp.0 {diode -0.6}]]
    dict set data corners c19 entries iv.gnd_clamp.0 NaN
    ::ucpadmod::model::fit 3v3 $data 8 $grid
} -returnCodes error -result {entry iv.gnd_clamp.0 of corner c19 is no current: 'NaN'}

test ivfit-4.17 {fit fails on an I-V entry with fewer corners than the minimum} -body {
    set data [training [list iv.pulldown.3 inside]]
    set kept 0
    dict for {id item} [dict get $data corners] {
        if {[incr kept] > 7} {
            dict unset data corners $id entries iv.pulldown.3
        }
    }
    ::ucpadmod::model::fit 3v3 $data 8 $grid
} -returnCodes error -result {entry iv.pulldown.3 has 7 training corners, fewer than 8}

test ivfit-4.18 {fit_current names the row of a current against its sign} -body {
    ::ucpadmod::surface::fit_current {{-1} {0} {1} {0.5}} {-1e-3 2e-4 -3e-3 -2e-3} -1
} -returnCodes error -result {row 2: current 0.0002 A is against its region's sign (-1) by more than 0.1 mA}

test ivfit-4.19 {predict_current fails on a surface without a sign} -body {
    set model [::ucpadmod::surface::fit {{-1} {0} {1} {0.5}} {1 2 3 2.5}]
    ::ucpadmod::surface::predict_current $model {0.25}
} -returnCodes error -result {predict_current: model has no sign}

# Make an I-V model of the inside region from currents and residuals in amperes
proc ivmodel {table currents residuals ids} {
    dict create form current table $table sign 0 currents $currents loo $residuals ids $ids
}

test ivfit-5.1 {iv_bound is 0.2 mA up to 4 mA and 5 % above it} -body {
    lmap current {3.9e-3 -3.9e-3 4.1e-3 -4.1e-3} {format %.4g [::ucpadmod::model::iv_bound $current]}
} -result {0.0002 0.0002 0.000205 0.000205}

test ivfit-5.2 {iv_loo_report picks the worse entry of a kind in either order} -body {
    # Ratios: 1e-4 / 2e-4 = 0.5 against 1.5e-4 / 2e-4 = 0.75
    set better [ivmodel pulldown {1e-3 2e-3} {1e-4 -5e-5} {c00 c01}]
    set worse [ivmodel pulldown {1e-3 2e-3} {2e-5 -1.5e-4} {c00 c01}]
    set result {}
    foreach models [list [dict create iv.pulldown.1 $better iv.pulldown.2 $worse] \
            [dict create iv.pulldown.2 $worse iv.pulldown.1 $better]] {
        lassign [dict get [::ucpadmod::model::iv_loo_report [dict create band 3v3 models $models]] \
            pulldown] ratio key id
        lappend result [format %.4f $ratio] $key $id
    }
    set result
} -result {0.7500 iv.pulldown.2 c01 0.7500 iv.pulldown.2 c01}

test ivfit-5.3 {iv_loo_report picks the worse corner of an entry in either order} -body {
    set result {}
    foreach residuals {{-1.2e-4 6e-5} {6e-5 -1.2e-4}} ids {{c03 c09} {c09 c03}} {
        set models [dict create iv.gnd_clamp.1 [ivmodel gnd_clamp {-1e-3 -1e-3} $residuals $ids]]
        lassign [dict get [::ucpadmod::model::iv_loo_report [dict create band 3v3 models $models]] \
            gnd_clamp] ratio key id
        lappend result [format %.4f $ratio] $id
    }
    set result
} -result {0.6000 c03 0.6000 c03}

test ivfit-5.4 {iv_loo_report ranks by ratio to the bound, not by amperes} -body {
    # 2 mA of 100 mA is 0.4 of its 5 mA bound; 0.15 mA of 1 mA is 0.75 of 0.2 mA
    set large [ivmodel pullup {0.1} {2e-3} {c00}]
    set small [ivmodel pullup {1e-3} {1.5e-4} {c01}]
    set result {}
    foreach models [list [dict create iv.pullup.3 $large iv.pullup.4 $small] \
            [dict create iv.pullup.4 $small iv.pullup.3 $large]] {
        lassign [dict get [::ucpadmod::model::iv_loo_report [dict create band 3v3 models $models]] \
            pullup] ratio key id
        lappend result [format %.4f $ratio] $key
    }
    set result
} -result {0.7500 iv.pullup.4 0.7500 iv.pullup.4}

test ivfit-5.5 {iv_loo_report converts a log-form residual to amperes} -body {
    # Current -1 mA with residual ln(1.1): the other corners predict
    # -(1.001 mA / 1.1 - 1 uA) = -0.909 mA, an error of 0.091 mA, 0.455 of 0.2 mA
    set model [dict create form logcurrent table gnd_clamp sign -1 currents {-1e-3} \
        loo [list [expr {log(1.1)}]] ids {c05}]
    lassign [dict get [::ucpadmod::model::iv_loo_report \
        [dict create band 3v3 models [dict create iv.gnd_clamp.0 $model]]] gnd_clamp] ratio key id
    list [format %.6f $ratio] $key $id
} -result {0.455000 iv.gnd_clamp.0 c05}

test ivfit-5.6 {iv_loo_report gives one worst per table kind and leaves delays out} -body {
    set data [training [list $rise delay iv.gnd_clamp.0 {diode -0.6} iv.pulldown.3 inside \
        iv.pullup.1 {arrhenius 1}]]
    set report [::ucpadmod::model::iv_loo_report [::ucpadmod::model::fit 3v3 $data 8 $grid]]
    dict for {kind worst} $report {
        puts [format "ivfit: worst leave-one-out error of %-10s %.3f of the bound (%s at %s)" \
            $kind {*}$worst]
    }
    list [lsort [dict keys $report]] [lindex [dict get $report gnd_clamp] 1] \
        [expr {[lindex [dict get $report pulldown] 0] < 1e-6}]
} -result {{gnd_clamp pulldown pullup} iv.gnd_clamp.0 1}

test ivfit-5.7 {iv_loo_report fails on fits without an I-V entry} -body {
    ::ucpadmod::model::iv_loo_report [::ucpadmod::model::fit 3v3 [training [list $rise delay]]]
} -returnCodes error -result {iv_loo_report: the fits hold no I-V entry}

test ivfit-5.8 {iv_loo_report fails on an I-V entry without residuals} -body {
    set model [dict remove [ivmodel pulldown {1e-3} {1e-4} {c00}] loo]
    ::ucpadmod::model::iv_loo_report [dict create band 3v3 models [dict create iv.pulldown.1 $model]]
} -returnCodes error -result {iv_loo_report: I-V entry iv.pulldown.1 has no loo}

test ivfit-5.9 {iv_loo_report fails on a garbled residual} -body {
    set model [ivmodel pulldown {1e-3 2e-3} {1e-4 x} {c00 c01}]
    ::ucpadmod::model::iv_loo_report [dict create band 3v3 models [dict create iv.pulldown.1 $model]]
} -returnCodes error -result {current_errors residual 2: "x" is not a finite number}

test ivfit-5.10 {current_errors fails on residuals of another length} -body {
    ::ucpadmod::surface::current_errors {1e-3 2e-3} {1e-4} 0
} -returnCodes error -result {there are 2 currents but 1 leave-one-out residuals}

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

test ivfit-9.1 {a current at the log form's floor comes back as zero, one just above it does not} -body {
    list [::ucpadmod::surface::iv_inverse [expr {log(1e-6)}] -1] \
        [format %.3g [::ucpadmod::surface::iv_inverse [expr {log(1e-6 + 1e-15)}] -1]]
} -result {0.0 -1e-15}


# Clamp table below VSSIO on a grid through its knee, at the 20 training
# corners and the 10 corners of the clamp design (five temperatures). PAD's
# depth below VSSIO at 1 mA falls 1.6 mV/K and flattens toward the cold end
# over a given scale, as the pad's knee does (its second difference between
# the five temperatures at tt, 3.30 V, 1.775 V was -19, -10 and -5 mV at
# 3 mA, in the clamp probe's runs), with 2 ohm in series and n = 1.1.
set knee_grid {-1.2 -1.0 -0.9 -0.8 -0.75 -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.3 -0.2 -0.1 0.0 1.0}
set knee_corners [concat $corners [::ucpadmod::band::clamp_design 3v3]]
proc knee_current {scale voltage corner {amplitude 0.075}} {
    dict with corner {
        set knee [expr {0.62 - 0.0016 * ($temp - 42.5) - $amplitude * exp(-($temp + 40.0) / $scale)
            + 0.01 * $process}]
        set thermal [expr {1.1 * 8.617333262e-5 * ($temp + 273.15)}]
    }

    # Bisect on ln(I) for the depth that the knee, the junction and the
    # series resistance give
    set low -40.0
    set high 2.0
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set current [expr {exp($middle)}]
        if {$knee + $thermal * log($current / 1e-3) + 2.0 * $current > -$voltage} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {-exp(0.5 * ($low + $high))}]
}
proc knee_training {scale {order {}} {amplitude 0.075}} {
    set data [dict create header {} corners {}]
    set ids {}
    set i 0
    foreach corner $::knee_corners {
        lappend ids [format c%02d $i]
        incr i
    }
    if {$order eq "reverse"} {
        set ids [lreverse $ids]
        set list [lreverse $::knee_corners]
    } else {
        set list $::knee_corners
    }
    foreach id $ids corner $list {
        set entries {}
        set k 0
        foreach v $::knee_grid {
            dict set entries iv.gnd_clamp.$k [expr {$v < 0 ? [knee_current $scale $v $corner $amplitude] : 0.0}]
            incr k
        }
        dict set data corners $id [dict create corner $corner entries $entries]
    }
    return $data
}

# Worst ratio to the bound of a table's rows below VSSIO at a corner
proc knee_worst {fits scale corner {amplitude 0.075}} {
    set predicted [::ucpadmod::model::predict $fits $corner]
    set worst 0.0
    set k 0
    foreach v $::knee_grid {
        if {$v < 0} {
            set truth [knee_current $scale $v $corner $amplitude]
            set worst [expr {max($worst, abs([dict get $predicted iv.gnd_clamp.$k] - $truth)
                / [::ucpadmod::model::iv_bound $truth])}]
        }
        incr k
    }
    return $worst
}

# Points between the training temperatures, two of them the held-out
# triples' typical points
set knee_points {
    {process 0.2 vddio 3.4 vccd 1.7 temp 65}
    {process -0.3 vddio 3.1 vccd 1.8 temp -20}
    {process 0.5 vddio 3.0 vccd 1.65 temp 20}
    {process -0.074 vddio 3.3 vccd 1.775 temp 84.6}
    {process -0.016 vddio 3.073 vccd 1.627 temp 3.2}
    {process -0.8 vddio 3.6 vccd 1.9 temp 110}
}

test ivfit-7.1 {a knee that moves with temperature as the pad's does misses with the log form and is met at fixed currents} -body {
    set fits [::ucpadmod::model::fit 3v3 [knee_training 60.0] 8 $knee_grid]
    set plain $fits
    dict unset plain clamps
    set result {}
    foreach corner $::knee_points {
        set depth [knee_worst $fits 60.0 $corner]
        set log [knee_worst $plain 60.0 $corner]
        puts [format "ivfit: %s C: log form %.3f, fixed currents %.3f of the bound" \
            [dict get $corner temp] $log $depth]
        lappend result [expr {$log > 1.0 ? "log-misses" : "log-meets"}] [expr {$depth < 1.0}]
    }
    set result
} -result {log-misses 1 log-misses 1 log-meets 1 log-misses 1 log-meets 1 log-meets 1}

test ivfit-7.2 {a knee that flattens by 30 mV over 30 K toward the cold end, listed as a miss at -20 C before the design had a level at -19.375 C, is met there now} -body {
    set fits [::ucpadmod::model::fit 3v3 [knee_training 30.0 {} 0.03] 8 $knee_grid]
    set ratio [knee_worst $fits 30.0 {process -0.3 vddio 3.1 vccd 1.8 temp -20} 0.03]
    puts [format "ivfit: %.3f of the bound at -20 C, 0.625 K from a level" $ratio]
    format %.2f $ratio
} -result {0.78}

test ivfit-7.8 {the same knee midway between the two coldest levels, at -29.7 C} -body {
    set fits [::ucpadmod::model::fit 3v3 [knee_training 30.0 {} 0.03] 8 $knee_grid]
    set ratio [knee_worst $fits 30.0 {process -0.3 vddio 3.1 vccd 1.8 temp -29.7} 0.03]
    puts [format "ivfit: %.3f of the bound at -29.7 C" $ratio]
    format %.2f $ratio
} -result {0.96}

test ivfit-7.3 {the clamp fit gives the same tables with the corners in either order} -body {
    set forward [::ucpadmod::model::fit 3v3 [knee_training 60.0] 8 $knee_grid]
    set backward [::ucpadmod::model::fit 3v3 [knee_training 60.0 reverse] 8 $knee_grid]
    set corner [lindex $::knee_points 0]
    set a [::ucpadmod::model::predict $forward $corner]
    set b [::ucpadmod::model::predict $backward $corner]
    set same 1
    dict for {key value} $a {
        if {abs($value - [dict get $b $key]) > 1e-12 * max(abs($value), 1e-9)} {
            set same 0
        }
    }
    list $same [llength [dict get $forward clamps gnd_clamp levels]]
} -result {1 198}

test ivfit-7.4 {a clamp table at four temperatures fails} -body {
    set data [knee_training 60.0]
    dict for {id item} [dict get $data corners] {
        if {[dict get $item corner temp] in {-19.375 21.875 63.125 83.75}} {
            dict unset data corners $id
        }
    }
    ::ucpadmod::model::fit 3v3 $data 8 $knee_grid
} -returnCodes error -result {the gnd_clamp table outside the rails needs corners at 5 temperatures or more, the training data hold 4 (-40, 1.25, 42.5, 125 C)}

test ivfit-7.5 {a corner with a row of the table missing, or a current that falls with depth, fails} -body {
    set data [knee_training 60.0]
    set missing $data
    dict unset missing corners c03 entries iv.gnd_clamp.4
    set garbled $data
    dict set garbled corners c05 entries iv.gnd_clamp.5 -1e-4
    list [catch {::ucpadmod::model::fit 3v3 $missing 8 $knee_grid} a] $a \
        [catch {::ucpadmod::model::fit 3v3 $garbled 8 $knee_grid} b] \
        [string match {the gnd_clamp table of corner c05 does not rise with depth at -0.7 V*} $b]
} -result {1 {corner c03 holds only part of the gnd_clamp table outside the rails} 1 1}

test ivfit-7.6 {a level that a corner's table never reaches fails} -body {
    set data [knee_training 60.0]
    # A table that stays above the lowest level up to -0.1 V
    dict set data corners c07 entries iv.gnd_clamp.14 -2e-5
    dict set data corners c07 entries iv.gnd_clamp.13 -3e-5
    dict set data corners c07 entries iv.gnd_clamp.12 -4e-5
    ::ucpadmod::model::fit 3v3 $data 8 $knee_grid
} -returnCodes error -match glob -result {the gnd_clamp table of corner c07 does not fall through 1e-05 A between -1.2 V and -0.1 V}

test ivfit-7.7 {predicted depths that cross between two levels fail, and rising ones invert between the levels} -body {
    # Two levels, 1 mA and 10 mA, whose surfaces are constants
    set rising [dict create rows {0 1} sign -1 levels [list [expr {log(1e-3)}] [expr {log(1e-2)}]] \
        surfaces [list {terms {{0 0 0 0}} coef 0.6 d 4} {terms {{0 0 0 0}} coef 0.7 d 4}]]
    set crossing [dict replace $rising surfaces [list {terms {{0 0 0 0}} coef 0.7 d 4} {terms {{0 0 0 0}} coef 0.6 d 4}]]
    set corner {process 0 vddio 3.3 vccd 1.8 temp 25}
    set values [::ucpadmod::model::PredictClamp 3v3 $rising gnd_clamp {-0.65 -0.9} $corner \
        {iv.gnd_clamp.0 -1.0 iv.gnd_clamp.1 -2.0}]
    list [format %.4g [dict get $values iv.gnd_clamp.0]] [dict get $values iv.gnd_clamp.1] \
        [catch {::ucpadmod::model::PredictClamp 3v3 $crossing gnd_clamp {-0.65 -0.9} $corner {}} message] $message
} -result {-0.003162 -2.0 1 {the gnd_clamp table's predicted depth does not rise from 0.001 A to 0.01 A at process 0, VDDIO 3.3 V, VCCD 1.8 V, 25 C (0.7 V, then 0.6 V)}}

# Spline form in temperature. Its corners stand at six temperature levels,
# all spaced differently, eight at each; process, VDDIO and VCCD follow
# Weyl sequences, so that no two corners share a value of those axes and
# no prediction point below stands on a training value of VDDIO or VCCD.
set spline_levels {-40 -10 1.25 42.5 83.75 125}
set spline_corners {}
set i 0
foreach temp $spline_levels {
    for {set j 0} {$j < 8} {incr j} {
        incr i
        lappend spline_corners [dict create \
            process [expr {2.0 * fmod($i * 0.41421356237, 1.0) - 1.0}] \
            vddio [expr {2.97 + 0.66 * fmod($i * 0.73205080757, 1.0)}] \
            vccd [expr {1.6 + 0.35 * fmod($i * 0.2360679775, 1.0)}] temp $temp]
    }
}

# Build an entry inside the rails at the spline corners
proc spline_training {function {corners {}}} {
    if {![llength $corners]} {
        set corners $::spline_corners
    }
    set data [dict create header {} corners {}]
    set i 0
    foreach corner $corners {
        dict set data corners [format s%02d $i] \
            [dict create corner $corner entries [dict create iv.pulldown.3 [$function $corner]]]
        incr i
    }
    return $data
}

# Current of a natural cubic spline in T through values at the levels, not
# monotonic, times a linear term in the other axes, plus a quadratic in them
proc spline_current {corner} {
    set basis [::ucpadmod::model::temperature_basis $::spline_levels [dict get $corner temp]]
    set spline 0.0
    foreach value $basis ordinate {0.010 0.013 0.012 0.016 0.015 0.019} {
        set spline [expr {$spline + $value * $ordinate}]
    }
    dict with corner {
        expr {$spline * (1.0 + 0.2 * $process + 0.3 * ($vddio - 3.3) - 0.4 * ($vccd - 1.775))
            + 0.003 * $process ** 2 + 0.004 * ($vccd - 1.775) ** 2
            - 0.002 * ($vddio - 3.3) * ($vccd - 1.775) + 0.001 * $process * $vddio}
    }
}

# Current of a knee whose depth falls 1.6 mV/K and flattens toward the
# cold end by 75 mV over 30 K, so that it peaks near -26.6 C, between the
# two coldest levels
proc knee_like {corner} {
    dict with corner {
        set depth [expr {-0.0016 * ($temp - 42.5) - 0.075 * exp(-($temp + 40.0) / 30.0)}]
        expr {0.02 + 0.002 * $process + 0.005 * ($vddio - 3.3) + 0.05 * $depth}
    }
}

# Return the meets or misses of a ratio to the bound
proc verdict {ratio} {
    expr {$ratio < 1.0 ? "meets" : "misses"}
}

test ivfit-8.1 {the polynomial form is the default and its fits hold no knots} -body {
    set fits [::ucpadmod::model::fit 3v3 [training [list iv.pulldown.3 inside]] 8 $grid]
    list $::ucpadmod::model::temperature_form [dict exists $fits models iv.pulldown.3 knots]
} -result {polynomial 0}

test ivfit-8.2 {the spline form predicts a spline in T times a linear term to rounding at a level, between levels and in the last interval} -setup {
    set ::ucpadmod::model::temperature_form spline
} -body {
    set fits [::ucpadmod::model::fit 3v3 [spline_training spline_current] 8 $grid]
    set model [dict get $fits models iv.pulldown.3]
    puts [format "ivfit: the spline form keeps %d of %d candidate terms on %d corners" \
        [llength [dict get $model terms]] \
        [llength [::ucpadmod::model::SplineCandidates $::spline_levels]] [dict get $model n]]

    # Compare at a level, in the first, an inner and the last interval;
    # the ridge of 1e-9 holds the error above the double's rounding
    set result [list [dict get $model knots]]
    foreach corner {
        {process 0.3 vddio 3.17 vccd 1.71 temp -10}
        {process 0.1 vddio 3.41 vccd 1.92 temp -31}
        {process -0.6 vddio 3.52 vccd 1.83 temp 20}
        {process 0.8 vddio 3.05 vccd 1.66 temp 105}
    } {
        set predicted [dict get [::ucpadmod::model::predict $fits $corner] iv.pulldown.3]
        lappend result [near $predicted [spline_current $corner] 1e-8]
    }
    lappend result [llength [dict get $model terms]]
} -cleanup {
    set ::ucpadmod::model::temperature_form polynomial
} -result {{-40 -10 1.25 42.5 83.75 125} 1 1 1 1 28}

test ivfit-8.3 {a knee that peaks between the two coldest levels is followed better by the spline form than by the polynomial form} -body {
    set corner {process 0.2 vddio 3.2 vccd 1.7 temp -25}
    set truth [knee_like $corner]
    set result {}
    foreach form {polynomial spline} {
        set ::ucpadmod::model::temperature_form $form
        set fits [::ucpadmod::model::fit 3v3 [spline_training knee_like] 8 $grid]
        set predicted [dict get [::ucpadmod::model::predict $fits $corner] iv.pulldown.3]
        set ratio [expr {abs($predicted - $truth) / [::ucpadmod::model::iv_bound $truth]}]
        puts [format "ivfit: at -25 C the %s form keeps %d terms and gives %.5f A for %.5f A, %.3f of the bound" \
            $form [llength [dict get $fits models iv.pulldown.3 terms]] $predicted $truth $ratio]
        lappend result $form [format %.3f $ratio]
    }
    set result
} -cleanup {
    set ::ucpadmod::model::temperature_form polynomial
} -result {polynomial 0.201 spline 0.113}

test ivfit-8.4 {a pullup table in the spline form is fitted inside and outside the rails, predicted and reported} -setup {
    set ::ucpadmod::model::temperature_form spline
} -body {
    set data [training [list iv.pullup.0 {arrhenius 1} iv.pullup.3 inside iv.pullup.6 {arrhenius -1}]]
    set fits [::ucpadmod::model::fit 3v3 $data 8 $grid]
    set result {}
    foreach key {iv.pullup.0 iv.pullup.3 iv.pullup.6} {
        lappend result [dict get $fits models $key form] [dict get $fits models $key knots]
    }

    # Compare inside to rounding and outside with the bound
    foreach corner [list $hot {process -0.5 vddio 3.1 vccd 1.65 temp 110}] {
        set predicted [::ucpadmod::model::predict $fits $corner]
        set worst 0.0
        foreach key {iv.pullup.0 iv.pullup.6} sign {1 -1} {
            set truth [arrhenius $sign $corner]
            set worst [expr {max($worst, abs([dict get $predicted $key] - $truth) / [::ucpadmod::model::iv_bound $truth])}]
        }
        puts [format "ivfit: at %s C the spline form's pullup outside the rails is %.3f of the bound" \
            [dict get $corner temp] $worst]
        lappend result [near [dict get $predicted iv.pullup.3] [inside $corner] 1e-6] [verdict $worst]
    }

    # Report leave-one-out. The corners stand at three temperatures, the
    # spline's knots, so no refit leaves a temperature out and the figure
    # says nothing of the error between them.
    lassign [dict get [::ucpadmod::model::iv_loo_report $fits] pullup] ratio key id
    puts [format "ivfit: worst leave-one-out error of pullup %.3g of the bound (%s at %s)" $ratio $key $id]
    lappend result [expr {$ratio < 1e-3}]
} -cleanup {
    set ::ucpadmod::model::temperature_form polynomial
} -result {logcurrent {-40 42.5 125} current {-40 42.5 125} logcurrent {-40 42.5 125} 1 meets 1 meets 1}

test ivfit-8.5 {a clamp table in the spline form is fitted at fixed currents by PRESS, predicted and reported} -setup {
    set ::ucpadmod::model::temperature_form spline
} -body {
    set fits [::ucpadmod::model::fit 3v3 [knee_training 60.0] 8 $knee_grid]
    set clamp [dict get $fits clamps gnd_clamp]
    set counts [lmap surface [dict get $clamp surfaces] {llength [dict get $surface terms]}]
    set entries [lmap key [lsort -dictionary [dict keys [dict get $fits models]]] {
        llength [dict get $fits models $key terms]
    }]
    puts [format "ivfit: the spline form keeps %d to %d of %d terms at the %d levels and %s terms in the entries, on %d corners" \
        [tcl::mathfunc::min {*}$counts] [tcl::mathfunc::max {*}$counts] \
        [llength [::ucpadmod::model::SplineCandidates [dict get $clamp knots]]] [llength $counts] \
        [join $entries {, }] [llength [dict get $clamp ids]]]

    # Compare the log form and the fixed currents at the points between
    set plain $fits
    dict unset plain clamps
    set result [list [dict get $clamp knots]]
    foreach corner $::knee_points {
        set depth [knee_worst $fits 60.0 $corner]
        set log [knee_worst $plain 60.0 $corner]
        puts [format "ivfit: spline form at %s C: log form %.3f, fixed currents %.3f of the bound" \
            [dict get $corner temp] $log $depth]
        lappend result [verdict $log] [verdict $depth]
    }
    lassign [dict get [::ucpadmod::model::iv_loo_report $fits] gnd_clamp] ratio key id
    puts [format "ivfit: worst leave-one-out error of gnd_clamp %.3f of the bound (%s at %s)" $ratio $key $id]
    lappend result [verdict $ratio]
} -cleanup {
    set ::ucpadmod::model::temperature_form polynomial
} -result {{-40 -19.375 1.25 21.875 42.5 63.125 83.75 125} meets meets meets meets meets meets meets meets meets meets meets meets meets}

test ivfit-8.6 {the spline form refuses a corner outside its knots, for an entry and for a clamp table} -setup {
    set ::ucpadmod::model::temperature_form spline
} -body {
    set cool [lsearch -all -inline -not -glob $::spline_corners {* temp 125}]
    set fits [::ucpadmod::model::fit 3v3 [spline_training spline_current $cool] 8 $grid]
    set corner {process 0 vddio 3.3 vccd 1.775 temp 100}
    set result [list [dict get $fits models iv.pulldown.3 knots]]
    catch {::ucpadmod::model::predict $fits $corner} message
    lappend result $message

    # Ask a clamp of constant depths on four knots
    set clamp [dict create rows {0 1} sign -1 levels [list [expr {log(1e-3)}] [expr {log(1e-2)}]] \
        surfaces {{terms {{0 0 0 0 0 0}} coef 0.6 d 6} {terms {{0 0 0 0 0 0}} coef 0.7 d 6}} \
        knots {-40 1.25 42.5 83.75}]
    catch {::ucpadmod::model::PredictClamp 3v3 $clamp gnd_clamp {-0.65 -0.9} $corner {}} message
    lappend result $message
    join $result \n
} -cleanup {
    set ::ucpadmod::model::temperature_form polynomial
} -result {-40 -10 1.25 42.5 83.75
entry iv.pulldown.3 was fitted on corners whose temp does not reach this corner's
the gnd_clamp table outside the rails was fitted on corners from -40 to 83.75 C, which do not reach 100 C}

test ivfit-8.7 {the spline form refuses an entry at two temperatures and keeps the clamp table's five} -setup {
    set ::ucpadmod::model::temperature_form spline
} -body {
    set data [training [list iv.pulldown.3 inside]]
    dict for {id item} [dict get $data corners] {
        if {[dict get $item corner temp] > 100} {
            dict unset data corners $id
        }
    }
    catch {::ucpadmod::model::fit 3v3 $data 6 $grid} entry
    set data [knee_training 60.0]
    dict for {id item} [dict get $data corners] {
        if {[dict get $item corner temp] in {-19.375 21.875 63.125 83.75}} {
            dict unset data corners $id
        }
    }
    catch {::ucpadmod::model::fit 3v3 $data 8 $knee_grid} clamp
    join [list $entry $clamp] \n
} -cleanup {
    set ::ucpadmod::model::temperature_form polynomial
} -result {entry iv.pulldown.3 has corners at 2 temperatures (-40, 42.5 C), the spline in temperature needs 3 or more
the gnd_clamp table outside the rails needs corners at 5 temperatures or more, the training data hold 4 (-40, 1.25, 42.5, 125 C)}

test ivfit-8.8 {a pulldown entry on fewer corners than candidate terms fits in the spline form} -setup {
    set ::ucpadmod::model::temperature_form spline
} -body {
    set data [training [list iv.pulldown.3 inside]]
    set kept 0
    dict for {id item} [dict get $data corners] {
        if {[incr kept] > 8} {
            dict unset data corners $id entries iv.pulldown.3
        }
    }
    set fits [::ucpadmod::model::fit 3v3 $data 8 $grid]
    set model [dict get $fits models iv.pulldown.3]
    set corner {process -1 vddio 3.3 vccd 1.775 temp 84}
    set predicted [dict get [::ucpadmod::model::predict $fits $corner] iv.pulldown.3]
    set ratio [expr {abs($predicted - [inside $corner]) / [::ucpadmod::model::iv_bound [inside $corner]]}]
    puts [format "ivfit: %d corners keep %d of %d candidate terms, %.3g of the bound at 84 C" \
        [dict get $model n] [llength [dict get $model terms]] \
        [llength [::ucpadmod::model::SplineCandidates [dict get $model knots]]] $ratio]
    list [dict get $model knots] [expr {[llength [dict get $model terms]] <= 6}] [verdict $ratio]
} -cleanup {
    set ::ucpadmod::model::temperature_form polynomial
} -result {{-40 42.5 125} 1 meets}

test ivfit-8.9 {an unknown temperature form fails} -setup {
    set ::ucpadmod::model::temperature_form cubic
} -body {
    ::ucpadmod::model::fit 3v3 [training [list iv.pulldown.3 inside]] 8 $grid
} -cleanup {
    set ::ucpadmod::model::temperature_form polynomial
} -returnCodes error -result {temperature_form must be polynomial or spline, got "cubic"}

cleanupTests
