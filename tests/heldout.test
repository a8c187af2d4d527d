# Held-out point tests

lappend auto_path [file join [file dirname [info script]] .. lib]
package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require ucpadmod::band

# Show a corner as its name and four rounded numbers
proc shown {corner} {
    format "%s %.3f %.3f %.3f %.1f" [dict get $corner name] [dict get $corner process] \
        [dict get $corner vddio] [dict get $corner vccd] [dict get $corner temp]
}

# Whether a corner equals a point of the band's training grid
proc on_grid {band corner} {
    foreach point [::ucpadmod::band::grid3 $band] {
        if {[::ucpadmod::band::Same $corner $point]} {
            return 1
        }
    }
    return 0
}

# Whether a value is a whole multiple of a step
proc on_step {value step} {
    expr {abs($value / $step - round($value / $step)) < 1e-6}
}

puts "heldout: drawing the held-out list of the 3v3 band"
set triples [::ucpadmod::band::heldout 3v3]
lassign $triples first second

test heldout-1.1 {the 3v3 band has two named triples} -body {
    lmap triple $triples {
        list [dict keys $triple] [lmap role {weak typical strong} {dict get $triple $role name}]
    }
} -result {{{weak typical strong} {heldout_1_weak heldout_1_typical heldout_1_strong}} {{weak typical strong} {heldout_2_weak heldout_2_typical heldout_2_strong}}}

test heldout-1.2 {two calls give the same list} -body {
    expr {[::ucpadmod::band::heldout 3v3] eq $triples}
} -result 1

test heldout-1.3 {the list holds the drawn values of seed 40817} -body {
    set rows {}
    foreach triple $triples {
        dict for {role corner} $triple {
            lappend rows [shown $corner]
        }
    }
    join $rows \n
} -result {heldout_1_weak -0.500 2.970 1.600 98.3
heldout_1_typical -0.170 3.300 1.775 74.9
heldout_1_strong 0.500 3.630 1.950 -31.8
heldout_2_weak -0.620 3.207 1.829 48.5
heldout_2_typical -0.280 3.511 1.752 -25.0
heldout_2_strong 0.442 2.972 1.606 55.3}

test heldout-1.4 {every point lies inside the box, on its steps and off the grid} -body {
    set misses {}
    foreach triple $triples {
        dict for {role corner} $triple {
            if {[catch {::ucpadmod::band::check 3v3 $corner} message]} {
                lappend misses "[dict get $corner name]: $message"
            }
            if {[on_grid 3v3 $corner]} {
                lappend misses "[dict get $corner name] is a training-grid point"
            }
            foreach axis {process vddio vccd temp} step {0.001 0.001 0.001 0.1} {
                if {![on_step [dict get $corner $axis] $step]} {
                    lappend misses "[dict get $corner name]: $axis not a multiple of $step"
                }
            }
        }
    }
    set misses
} -result {}

test heldout-1.5 {no point is a point of the training design} -body {
    set design [::ucpadmod::band::design 3v3 20 130]
    set hits {}
    foreach triple $triples {
        dict for {role corner} $triple {
            foreach point $design {
                if {[::ucpadmod::band::Same $corner $point]} {
                    lappend hits [dict get $corner name]
                }
            }
        }
    }
    set hits
} -result {}

test heldout-2.1 {the first triple's weak point holds p = -0.5 and the low supplies, between the two hottest training temperatures} -body {
    set weak [dict get $first weak]
    list [dict get $weak process] [dict get $weak vddio] [dict get $weak vccd] \
        [expr {[dict get $weak temp] >= 88.8 && [dict get $weak temp] <= 120.0}]
} -result {-0.5 2.97 1.6 1}

test heldout-2.2 {the first triple's strong point holds p = +0.5 and the high supplies, in the coldest interval} -body {
    set strong [dict get $first strong]
    list [dict get $strong process] [dict get $strong vddio] [dict get $strong vccd] \
        [expr {[dict get $strong temp] >= -35.0 && [dict get $strong temp] <= -24.375}]
} -result {0.5 3.63 1.95 1}

test heldout-2.3 {the first triple's typical point lies at mid supply between 42.5 C and 83.75 C} -body {
    set typical [dict get $first typical]
    set temp [dict get $typical temp]
    set process [dict get $typical process]
    list [dict get $typical vddio] [dict get $typical vccd] \
        [expr {$temp >= 47.6 && $temp <= 78.7}] [expr {$process >= -0.3 && $process <= 0.3}]
} -result {3.3 1.775 1 1}

test heldout-2.4 {the first triple holds three different VDDIO values} -body {
    llength [lsort -unique -real [lmap role {weak typical strong} {dict get $first $role vddio}]]
} -result 3

test heldout-3.1 {the second triple's process coordinates lie in their ranges} -body {
    list [expr {[dict get $second weak process] < -0.3}] \
        [expr {abs([dict get $second typical process]) <= 0.3}] \
        [expr {[dict get $second strong process] > 0.3}]
} -result {1 1 1}

test heldout-3.2 {the second triple's supplies and temperatures are drawn off the grid levels} -body {
    set levels {vddio {2.97 3.3 3.63} vccd {1.6 1.775 1.95} temp {-40.0 42.5 125.0}}
    set hits {}
    foreach role {weak typical strong} {
        dict for {axis values} $levels {
            set value [dict get $second $role $axis]
            foreach level $values {
                if {abs($value - $level) < 1e-9} {
                    lappend hits "$role $axis $value"
                }
            }
        }
    }
    set hits
} -result {}

test heldout-4.1 {a band with no list fails} -body {
    ::ucpadmod::band::heldout 1v8
} -returnCodes error -result {the 1v8 band has no list of held-out points yet}

test heldout-4.2 {an unknown band fails} -body {
    ::ucpadmod::band::heldout nokit
} -returnCodes error -result {unknown band 'nokit', expected one of 3v3, 1v8, 5v0}

test heldout-5.1 {the generator gives Park and Miller's check value} -body {
    # Take the check value of Park and Miller's "Random number generators:
    # good ones are hard to find": from seed 1, step 10,000 gives 1,043,618,065
    set state 1
    for {set i 0} {$i < 10000} {incr i} {
        ::ucpadmod::band::Next state
    }
    set state
} -result 1043618065

test heldout-5.2 {a seed just inside each limit passes and just past it fails} -body {
    lmap seed {0 1 2147483646 2147483647 -1 x 1.5} {
        expr {[catch {::ucpadmod::band::Seed $seed}] ? "refused" : "taken"}
    }
} -result {refused taken taken refused refused refused refused}

test heldout-5.3 {a draw reaches both ends of its range and nothing outside} -body {
    set state [::ucpadmod::band::Seed 84]
    set seen {}
    for {set i 0} {$i < 300} {incr i} {
        lappend seen [::ucpadmod::band::DrawStep state -0.002 0.002 0.001]
    }
    lsort -unique -real $seen
} -result {-0.002 -0.001 0.0 0.001 0.002}

test heldout-5.4 {a range of one value gives it, and an empty range fails} -body {
    set state [::ucpadmod::band::Seed 84]
    list [::ucpadmod::band::DrawStep state 84.6 84.6 0.1] \
        [catch {::ucpadmod::band::DrawStep state 0.301 0.3 0.001} message] $message
} -result {84.6 1 {draw range 0.301 to 0.3 is empty}}

test heldout-5.5 {another seed gives another list} -body {
    set plan [dict get $::ucpadmod::band::heldout_plans 3v3]
    expr {[::ucpadmod::band::draw_triples 3v3 $plan 40818 [::ucpadmod::band::training_temperatures 3v3]] ne $triples}
} -result 1

test heldout-6.1 {a plan that holds grid points only fails} -body {
    set plan {{weak {process {-1 -1} vddio 2.97 vccd 1.60 temp 125}
               typical {process 0 vddio 3.30 vccd 1.775 temp 84}
               strong {process 1 vddio 3.63 vccd 1.95 temp -40}}}
    ::ucpadmod::band::draw_triples 3v3 $plan 84
} -returnCodes error -result {held-out point heldout_1_weak falls on the 3v3 band's training grid at every draw}

test heldout-6.2 {a plan with a point 1 mV outside the box fails} -body {
    set plan {{weak {process -0.5 vddio 2.969 vccd 1.60 temp 125}
               typical {process 0 vddio 3.30 vccd 1.775 temp 84}
               strong {process 0.5 vddio 3.63 vccd 1.95 temp -40}}}
    ::ucpadmod::band::draw_triples 3v3 $plan 84
} -returnCodes error -result {vddio 2.969 lies outside the 3v3 band's range 2.97 to 3.63}

test heldout-6.3 {a plan lacking a point or an axis fails} -body {
    set lacking_point {{weak {process -0.5 vddio 2.97 vccd 1.60 temp 125}
                        strong {process 0.5 vddio 3.63 vccd 1.95 temp -40}}}
    set lacking_axis {{weak {process -0.5 vddio 2.97 vccd 1.60}
                       typical {process 0 vddio 3.30 vccd 1.775 temp 84}
                       strong {process 0.5 vddio 3.63 vccd 1.95 temp -40}}}
    list [catch {::ucpadmod::band::draw_triples 3v3 $lacking_point 84} message] $message \
        [catch {::ucpadmod::band::draw_triples 3v3 $lacking_axis 84} message] $message
} -result {1 {held-out triple 1 of the 3v3 band has no typical point} 1 {held-out point heldout_1_weak lacks 'temp'}}

# Whether a corner lies within a distance of a level, both ends included
proc near_level {corner levels distance} {
    foreach level $levels {
        if {abs([dict get $corner temp] - $level) <= $distance + 1e-9} {
            return 1
        }
    }
    return 0
}

set levels [::ucpadmod::band::training_temperatures 3v3]
puts "heldout: drawing 12 validation corners of the 3v3 band with seed 84"
set validation [::ucpadmod::band::validation 3v3 12 84 $levels]

test heldout-8.1 {the validation draw gives the count asked for, named in order} -body {
    lmap corner $validation {dict get $corner name}
} -result {validation_1 validation_2 validation_3 validation_4 validation_5 validation_6 validation_7 validation_8 validation_9 validation_10 validation_11 validation_12}

test heldout-8.2 {the first four validation corners lie below 0 C} -body {
    set cold [lmap corner $validation {expr {[dict get $corner temp] < 0 ? [dict get $corner name] : [continue]}}]
    list [expr {[llength $cold] >= 4}] [lrange $cold 0 3]
} -result {1 {validation_1 validation_2 validation_3 validation_4}}

test heldout-8.3 {no validation corner lies within 5 K of a training temperature or on the grid} -body {
    set misses {}
    foreach corner $validation {
        if {[catch {::ucpadmod::band::check 3v3 $corner} message]} {
            lappend misses "[dict get $corner name]: $message"
        }
        if {[near_level $corner $levels 5.0]} {
            lappend misses "[dict get $corner name] at [dict get $corner temp] C"
        }
        if {[on_grid 3v3 $corner]} {
            lappend misses "[dict get $corner name] is a training-grid point"
        }
        foreach axis {process vddio vccd temp} step {0.001 0.001 0.001 0.1} {
            if {![on_step [dict get $corner $axis] $step]} {
                lappend misses "[dict get $corner name]: $axis not a multiple of $step"
            }
        }
    }
    set misses
} -result {}

test heldout-8.4 {the same seed gives the same validation corners and another seed others} -body {
    list [expr {[::ucpadmod::band::validation 3v3 12 84 $levels] eq $validation}] \
        [expr {[::ucpadmod::band::validation 3v3 12 85 $levels] ne $validation}]
} -result {1 1}

test heldout-8.5 {levels in either order give the same validation corners} -body {
    expr {[::ucpadmod::band::validation 3v3 12 84 [lreverse $levels]] eq $validation}
} -result 1

test heldout-8.6 {a draw 5.0 K from a level is drawn again and one 5.1 K from it kept} -body {
    # Draw T from -40.0 and -39.9 only: a level at -45 C refuses -40.0
    # at 5 K, and at 5.1 K refuses both
    set temps {}
    for {set seed 1} {$seed <= 20} {incr seed} {
        set corner [lindex [::ucpadmod::band::validation 3v3 1 $seed {-45} -cold 1 -below -39.8] 0]
        lappend temps [dict get $corner temp]
    }
    list [lsort -unique -real $temps] \
        [catch {::ucpadmod::band::validation 3v3 1 1 {-45} -cold 1 -below -39.8 -distance 5.1} message] $message
} -result {-39.9 1 {point validation_1 falls on the 3v3 band's training grid, within 5.1 K of a training temperature or inside a refused interval at every one of 100 draws}}

test heldout-8.7 {a count that the draw cannot meet fails} -body {
    # Levels 10 K apart leave no T farther than 5 K from all of them
    set dense {}
    for {set t -40} {$t <= 130} {incr t 10} {
        lappend dense $t
    }
    list [catch {::ucpadmod::band::validation 3v3 3 84 $levels} a] $a \
        [catch {::ucpadmod::band::validation 3v3 12 84 $dense} b] $b \
        [catch {::ucpadmod::band::validation 3v3 0 84 $levels} c] $c \
        [catch {::ucpadmod::band::validation 3v3 12 84 $levels -below -40} d] $d
} -result {1 {-cold 4 asks for more corners below 0.0 C than the 3 drawn} 1 {point validation_1 falls on the 3v3 band's training grid, within 5 K of a training temperature or inside a refused interval at every one of 100 draws} 1 {validation count '0' is no whole number from 1 up} 1 {-below -40 leaves no temperature of the 3v3 band below it (the band starts at -40 C)}}

test heldout-8.8 {a garbled level, a seed out of range or an unknown option fails} -body {
    list [catch {::ucpadmod::band::validation 3v3 12 84 {-40 1.25 4z.5}} a] $a \
        [catch {::ucpadmod::band::validation 3v3 12 2147483647 $levels} b] $b \
        [catch {::ucpadmod::band::validation 3v3 12 84 $levels -colder 2} c] $c \
        [catch {::ucpadmod::band::validation 3v3 12 84 $levels -cold} d] $d \
        [catch {::ucpadmod::band::validation 3v3 12 84 $levels -distance -5} e] $e
} -result {1 {training temperature '4z.5' is no number} 1 {validation seed '2147483647' is no whole number from 1 to 2147483646} 1 {unknown option '-colder', expected -cold, -below or -distance} 1 {option -cold has no value} 1 {distance '-5' is no number of kelvin from 0 up}}

# Plan of triples whose typical point lies in the coldest interval
set cold_plan {}
for {set i 0} {$i < 10} {incr i} {
    lappend cold_plan {
        weak    {process {-1 -0.301} vddio box vccd box temp box}
        typical {process {-0.3 0.3} vddio box vccd box temp coldest}
        strong  {process {0.301 1} vddio box vccd box temp box}
    }
}
puts "heldout: drawing 10 triples with a cold typical point"
set cold_triples [::ucpadmod::band::draw_triples 3v3 $cold_plan 84 $levels]

test heldout-9.1 {the coldest interval runs from -35 C to -24.375 C, with the levels in either order} -body {
    lmap order [list $levels [lreverse $levels]] {
        ::ucpadmod::band::Coldest [::ucpadmod::band::Levels $order] 5.0 heldout_1_typical
    }
} -result {{-35.0 -24.375} {-35.0 -24.375}}

test heldout-9.2 {every cold typical point lies inside the coldest interval on its 0.1 C steps} -body {
    set misses {}
    foreach triple $cold_triples {
        set corner [dict get $triple typical]
        set temp [dict get $corner temp]
        if {$temp <= -35.0 || $temp >= -3.75 || ![on_step $temp 0.1]} {
            lappend misses "[dict get $corner name] at $temp C"
        }
    }
    set misses
} -result {}

test heldout-9.3 {every point drawn with levels lies farther than 5 K from every level} -body {
    set misses {}
    foreach triple $cold_triples {
        dict for {role corner} $triple {
            if {[near_level $corner $levels 5.0]} {
                lappend misses "[dict get $corner name] at [dict get $corner temp] C"
            }
            if {[on_grid 3v3 $corner]} {
                lappend misses "[dict get $corner name] is a training-grid point"
            }
        }
    }
    set misses
} -result {}

test heldout-9.4 {levels in either order give the same triples} -body {
    expr {[::ucpadmod::band::draw_triples 3v3 $cold_plan 84 [lreverse $levels]] eq $cold_triples}
} -result 1

test heldout-9.5 {the committed triples are the draw of the committed plan and seed with the training temperatures} -body {
    set plan [dict get $::ucpadmod::band::heldout_plans 3v3]
    list [expr {[::ucpadmod::band::draw_triples 3v3 $plan $::ucpadmod::band::heldout_seed \
        [::ucpadmod::band::training_temperatures 3v3] 5.0 {}] eq $triples}] \
        [catch {::ucpadmod::band::draw_triples 3v3 $plan $::ucpadmod::band::heldout_seed}]
} -result {1 1}

test heldout-9.6 {a fixed temperature within 5 K of a level fails, naming the point} -body {
    set plan {{weak {process -0.5 vddio 2.97 vccd 1.60 temp 125}
               typical {process 0 vddio 3.30 vccd 1.775 temp 75}
               strong {process 0.5 vddio 3.63 vccd 1.95 temp 100}}}
    set near {{weak {process -0.5 vddio 2.97 vccd 1.60 temp 47.5}
               typical {process 0 vddio 3.30 vccd 1.775 temp 75}
               strong {process 0.5 vddio 3.63 vccd 1.95 temp 100}}}
    set far [lreplace $near 0 0 [dict replace [lindex $near 0] weak {process -0.5 vddio 2.97 vccd 1.60 temp 47.6}]]
    list [catch {::ucpadmod::band::draw_triples 3v3 $plan 84 $levels} a] $a \
        [catch {::ucpadmod::band::draw_triples 3v3 $near 84 $levels} b] $b \
        [dict get [lindex [::ucpadmod::band::draw_triples 3v3 $far 84 $levels] 0] weak temp]
} -result {1 {held-out point heldout_1_weak has the fixed temperature 125 C, within 5 K of the training temperature 125 C} 1 {held-out point heldout_1_weak has the fixed temperature 47.5 C, within 5 K of the training temperature 42.5 C} 47.6}

test heldout-9.7 {the coldest interval without two levels, or between levels too close, fails} -body {
    list [catch {::ucpadmod::band::draw_triples 3v3 $cold_plan 84} a] $a \
        [catch {::ucpadmod::band::draw_triples 3v3 $cold_plan 84 {-40}} b] $b \
        [catch {::ucpadmod::band::draw_triples 3v3 $cold_plan 84 {-40 -30 125}} c] $c \
        [catch {::ucpadmod::band::draw_triples 3v3 $cold_plan 84 {-40 1.25 x}} d] $d
} -result {1 {held-out point heldout_1_typical asks for the coldest interval, which needs two training temperatures (0 given)} 1 {held-out point heldout_1_typical asks for the coldest interval, which needs two training temperatures (1 given)} 1 {held-out point heldout_1_typical asks for the coldest interval, but -40 C and -30 C lie no more than twice 5 K apart} 1 {training temperature 'x' is no number}}

test heldout-9.8 {a point inside a refused interval is drawn again, and a fixed one fails} -body {
    # Refuse everything above 1.25 C, which leaves the coldest interval
    set refused {{1.25 125 ucpadmod:ibis:iv_warm}}
    set plan [lrange $cold_plan 0 2]
    set warm {}
    foreach triple [::ucpadmod::band::draw_triples 3v3 $plan 84 $levels 5.0 $refused] {
        dict for {role corner} $triple {
            set temp [dict get $corner temp]
            if {$temp <= -35.0 || $temp >= -3.75} {
                lappend warm "[dict get $corner name] at $temp C"
            }
        }
    }
    set fixed {{weak {process -0.5 vddio 2.97 vccd 1.60 temp 30}
                typical {process 0 vddio 3.30 vccd 1.775 temp coldest}
                strong {process 0.5 vddio 3.63 vccd 1.95 temp -20}}}
    list $warm [catch {::ucpadmod::band::draw_triples 3v3 $fixed 84 $levels 5.0 $refused} message] $message
} -result {{} 1 {held-out point heldout_1_weak has the fixed temperature 30 C, inside the refused interval from 1.25 C to 125 C (pending row ucpadmod:ibis:iv_warm)}}

test heldout-9.9 {a garbled refused interval fails the draw} -body {
    ::ucpadmod::band::draw_triples 3v3 $cold_plan 84 $levels 5.0 {{125 1.25 ucpadmod:ibis:iv_warm}}
} -returnCodes error -result {refused interval 1 of the 3v3 band runs from 125 C to 1.25 C, so its low end is not below its high end}

test heldout-7.1 {the held-out report equals what its script prints} -body {
    puts "heldout: running doc/runs/heldout.tcl"
    set printed [exec [info nameofexecutable] doc/runs/heldout.tcl]
    set f [open doc/reports/heldout_points.md]
    set committed [string trimright [read $f] \n]
    close $f
    expr {$printed eq $committed}
} -result 1

cleanupTests
