# Corner band tests

lappend auto_path [file join [file dirname [info script]] .. lib]
package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require ucpadmod::band

# Make a scratch folder
set scratch build/test-tmp/band
file delete -force $scratch
file mkdir $scratch

# Check the compiled fitter, built by make -C src
source [file join $root tests tools.tcl]

test band-0.1 {the fitter library is built} -body {
    need_fitter
} -result {}

set middle {process 0 vddio 3.30 vccd 1.775 temp 42.5}

# Round each number of a list, without a sign on zero
proc rounded {values} {
    lmap value $values {format %.9f [expr {abs($value) < 1e-12 ? 0.0 : $value}]}
}

# Name a corner by its four coordinates
proc key {corner} {
    format "%g/%g/%g/%g" [dict get $corner process] [dict get $corner vddio] \
        [dict get $corner vccd] [dict get $corner temp]
}

test band-1.1 {a corner 1 mV above the 3v3 band fails} -body {
    ::ucpadmod::band::check 3v3 [dict replace $middle vddio 3.631]
} -returnCodes error -result {vddio 3.631 lies outside the 3v3 band's range 2.97 to 3.63}

test band-1.2 {a corner 1 mV below the 3v3 band fails} -body {
    ::ucpadmod::band::check 3v3 [dict replace $middle vddio 2.969]
} -returnCodes error -result {vddio 2.969 lies outside the 3v3 band's range 2.97 to 3.63}

test band-1.3 {the ends of the 3v3 band pass} -body {
    set passed {}
    foreach corner [list {process -1 vddio 2.97 vccd 1.60 temp -40} \
            {process 1 vddio 3.63 vccd 1.95 temp 125}] {
        lappend passed [expr {[::ucpadmod::band::check 3v3 $corner] eq $corner}]
    }
    set passed
} -result {1 1}

test band-1.4 {a vccd of the 1v8 band outside fails with its range} -body {
    ::ucpadmod::band::check 1v8 {process 0 vddio 1.8 vccd 1.96 temp 25}
} -returnCodes error -result {vccd 1.96 lies outside the 1v8 band's range 1.60 to 1.95}

test band-1.5 {an unknown band fails} -body {
    ::ucpadmod::band::check 2v5 $middle
} -returnCodes error -result {unknown band '2v5', expected one of 3v3, 1v8, 5v0}

test band-2.1 {normalise gives -1 at the low ends} -body {
    rounded [::ucpadmod::band::normalise 3v3 {process -1 vddio 2.97 vccd 1.60 temp -40}]
} -result {-1.000000000 -1.000000000 -1.000000000 -1.000000000}

test band-2.2 {normalise gives +1 at the high ends} -body {
    rounded [::ucpadmod::band::normalise 3v3 {process 1 vddio 3.63 vccd 1.95 temp 125}]
} -result {1.000000000 1.000000000 1.000000000 1.000000000}

test band-2.3 {normalise gives 0 in the middle of each axis} -body {
    rounded [::ucpadmod::band::normalise 3v3 $middle]
} -result {0.000000000 0.000000000 0.000000000 0.000000000}

test band-2.4 {normalise keeps the axes apart} -body {
    rounded [::ucpadmod::band::normalise 3v3 {process 0.5 vddio 2.97 vccd 1.95 temp 42.5}]
} -result {0.500000000 -1.000000000 1.000000000 0.000000000}

test band-3.1 {kit corner tt_tt_025C_1v80_3v30} -body {
    set corner [::ucpadmod::band::kit_corner tt_tt_025C_1v80_3v30]
    list [dict get $corner process] [dict get $corner temp] \
        [format %.3f [dict get $corner vccd]] [format %.3f [dict get $corner vddio]]
} -result {0 25 1.800 3.300}

test band-3.2 {kit corner ss_ss_100C_1v60_3v00} -body {
    set corner [::ucpadmod::band::kit_corner ss_ss_100C_1v60_3v00]
    list [dict get $corner process] [dict get $corner temp] \
        [format %.3f [dict get $corner vccd]] [format %.3f [dict get $corner vddio]]
} -result {-1 100 1.600 3.000}

test band-3.3 {kit corner ss_ss_n40C_1v60_1v65 lies at -40 C} -body {
    set corner [::ucpadmod::band::kit_corner ss_ss_n40C_1v60_1v65]
    list [dict get $corner temp] [format %.3f [dict get $corner vddio]]
} -result {-40 1.650}

test band-3.4 {a skew kit corner fails} -body {
    ::ucpadmod::band::kit_corner ss_ff_025C_1v80_3v30
} -returnCodes error -match glob -result {*is a skew corner*}

test band-3.5 {a garbled kit corner fails} -body {
    ::ucpadmod::band::kit_corner tt_tt_025C_1v8_3v30
} -returnCodes error -match glob -result {kit corner 'tt_tt_025C_1v8_3v30' not understood*}

test band-3.6 {the name nokit fails} -body {
    ::ucpadmod::band::kit_corner nokit
} -returnCodes error -match glob -result {kit corner 'nokit' not understood*}

test band-3.7 {a hundredths field of 08 reads as a decimal number} -body {
    set corner [::ucpadmod::band::kit_corner tt_tt_025C_1v80_3v08]
    format %.3f [dict get $corner vddio]
} -result 3.080

test band-4.1 {the three-level grid has 81 distinct corners} -body {
    set corners [::ucpadmod::band::grid3 3v3]
    list [llength $corners] [llength [lsort -unique [lmap corner $corners {key $corner}]]]
} -result {81 81}

test band-4.2 {the full sweep has 600 corners} -body {
    ::ucpadmod::band::sweep_count
} -result 600

test band-5.1 {a design holds 20 distinct corners of the grid} -body {
    puts "band: choosing 20 corners with seed 7"
    set grid [lmap corner [::ucpadmod::band::grid3 3v3] {key $corner}]
    set chosen [lmap corner [::ucpadmod::band::design 3v3 20 7] {key $corner}]
    set outside [lmap name $chosen {expr {$name in $grid ? [continue] : $name}}]
    list [llength $chosen] [llength [lsort -unique $chosen]] $outside
} -result {20 20 {}}

test band-5.2 {the same seed gives the same design} -body {
    expr {[::ucpadmod::band::design 3v3 20 7] eq [::ucpadmod::band::design 3v3 20 7]}
} -result 1

test band-5.3 {an excluded corner stays out of the design} -body {
    set chosen [::ucpadmod::band::design 3v3 20 7]
    set excluded [lindex $chosen 0]
    puts "band: leaving out [key $excluded]"
    set again [lmap corner [::ucpadmod::band::design 3v3 20 7 [list $excluded]] {key $corner}]
    list [llength $again] [expr {[key $excluded] in $again}]
} -result {20 0}

puts "band: checking the training temperatures"

test band-6.1 {the 3v3 band's training temperatures are those of the grid and the clamp design} -body {
    ::ucpadmod::band::training_temperatures 3v3
} -result {-40 -19.375 1.25 21.875 42.5 63.125 83.75 125}

test band-6.2 {an extra level takes its place among the training temperatures} -setup {
    set saved $::ucpadmod::band::extra_levels
    set ::ucpadmod::band::extra_levels {3v3 {-20 42.5}}
} -body {
    ::ucpadmod::band::training_temperatures 3v3
} -cleanup {
    set ::ucpadmod::band::extra_levels $saved
} -result {-40 -20 -19.375 1.25 21.875 42.5 63.125 83.75 125}

test band-6.3 {a garbled extra level or one outside the band fails} -setup {
    set saved $::ucpadmod::band::extra_levels
} -body {
    set messages {}
    foreach levels {{-2O} {125.1} {-40.1}} {
        set ::ucpadmod::band::extra_levels [list 3v3 $levels]
        catch {::ucpadmod::band::training_temperatures 3v3} message
        lappend messages $message
    }
    join $messages \n
} -cleanup {
    set ::ucpadmod::band::extra_levels $saved
} -result {extra training temperature '-2O' of the 3v3 band is no number
extra training temperature 125.1 C lies outside the 3v3 band's range -40 to 125
extra training temperature -40.1 C lies outside the 3v3 band's range -40 to 125}

set levels [::ucpadmod::band::training_temperatures 3v3]

test band-7.1 {a corner 5.0 K from a level fails and one 5.1 K from it passes, on both sides} -body {
    set results {}
    foreach temp {47.5 47.6 37.5 37.4} {
        set corner [dict create temp $temp name validation_1]
        if {[catch {::ucpadmod::band::check_distance $corner $::levels 5.0} message]} {
            lappend results $message
        } else {
            lappend results "kept at [dict get $message temp] C"
        }
    }
    join $results \n
} -result {the corner validation_1 at 47.5 C lies within 5 K of the training temperature 42.5 C
kept at 47.6 C
the corner validation_1 at 37.5 C lies within 5 K of the training temperature 42.5 C
kept at 37.4 C}

test band-7.2 {the nearest level within the distance is named, with the levels in either order} -body {
    # 44 C lies 4 K from 40 C and 1.5 K from 42.5 C
    lmap levels {{40 42.5} {42.5 40}} {
        catch {::ucpadmod::band::check_distance {temp 44} $levels 5.0} message
        set message
    }
} -result {{the corner at 44 C lies within 5 K of the training temperature 42.5 C} {the corner at 44 C lies within 5 K of the training temperature 42.5 C}}

test band-7.3 {a garbled level, a negative distance or a corner without T fails} -body {
    list [catch {::ucpadmod::band::check_distance {temp 20} {-40 1,25} 5.0} a] $a \
        [catch {::ucpadmod::band::check_distance {temp 20} {-40} -1} b] $b \
        [catch {::ucpadmod::band::check_distance {process 0} {-40} 5.0} c] $c
} -result {1 {training temperature '1,25' is no number} 1 {distance '-1' is no number of kelvin from 0 up} 1 {corner has no temperature to compare with the training temperatures}}

puts "band: checking the refused intervals"

test band-8.1 {the 3v3 band refuses the temperatures strictly between 1.25 C and 21.875 C, by its pending row} -body {
    lmap temp {-20 1.25 1.3 12.7 21.8 21.875 25} {
        ::ucpadmod::band::refused_row 3v3 [dict create temp $temp]
    }
} -result {{} {} ucpadmod:ibis:iv_cool ucpadmod:ibis:iv_cool ucpadmod:ibis:iv_cool {} {}}

test band-8.2 {a corner just inside a refused interval gives its row, one at an end or just outside none} -setup {
    set saved $::ucpadmod::band::refused
    set ::ucpadmod::band::refused {3v3 {{-40 1.25 ucpadmod:ibis:iv_cold}}}
} -body {
    lmap temp {-40 -39.9 1.2 1.25 1.3} {
        list $temp [::ucpadmod::band::refused_row 3v3 [dict create temp $temp]]
    }
} -cleanup {
    set ::ucpadmod::band::refused $saved
} -result {{-40 {}} {-39.9 ucpadmod:ibis:iv_cold} {1.2 ucpadmod:ibis:iv_cold} {1.25 {}} {1.3 {}}}

test band-8.3 {the first interval that holds a corner gives the row} -setup {
    set saved $::ucpadmod::band::refused
    set ::ucpadmod::band::refused {3v3 {{-40 1.25 ucpadmod:ibis:iv_cold} {-20 10 ucpadmod:ibis:clamp_cold}}}
} -body {
    lmap temp {-30 -10 5} {::ucpadmod::band::refused_row 3v3 [dict create temp $temp]}
} -cleanup {
    set ::ucpadmod::band::refused $saved
} -result {ucpadmod:ibis:iv_cold ucpadmod:ibis:iv_cold ucpadmod:ibis:clamp_cold}

test band-8.4 {an interval with low at or above high, a garbled end or row name fails} -setup {
    set saved $::ucpadmod::band::refused
} -body {
    set messages {}
    foreach interval {
        {1.25 1.25 ucpadmod:ibis:iv_cold}
        {1.25 -40 ucpadmod:ibis:iv_cold}
        {-40 1.2x ucpadmod:ibis:iv_cold}
        {-40 1.25 iv_cold}
        {-40 1.25 ucpadmod:ibis}
        {-40 1.25}
    } {
        set ::ucpadmod::band::refused [list 3v3 [list $interval]]
        catch {::ucpadmod::band::refused_row 3v3 {temp -20}} message
        lappend messages $message
    }
    join $messages \n
} -cleanup {
    set ::ucpadmod::band::refused $saved
} -result {refused interval 1 of the 3v3 band runs from 1.25 C to 1.25 C, so its low end is not below its high end
refused interval 1 of the 3v3 band runs from 1.25 C to -40 C, so its low end is not below its high end
refused interval 1 of the 3v3 band has the end '1.2x', which is no number
refused interval 1 of the 3v3 band names the row 'iv_cold', which is no NAME:CHECK:ITEM key
refused interval 1 of the 3v3 band names the row 'ucpadmod:ibis', which is no NAME:CHECK:ITEM key
refused interval 1 of the 3v3 band is not {low high row ?process?}: -40 1.25}

test band-8.5 {an interval with a process range refuses only the corners above its low end and up to its high end} -setup {
    set saved $::ucpadmod::band::refused
    set ::ucpadmod::band::refused {3v3 {{1.25 83.75 ucpadmod:ibis:iv_process_end {0.5 1}}}}
} -body {
    lmap corner {
        {process 0.501 temp 42.5} {process 0.5 temp 42.5} {process 1 temp 42.5}
        {process 1 temp 1.25} {process 1 temp 83.8} {temp 42.5}
    } {
        ::ucpadmod::band::refused_row 3v3 $corner
    }
} -cleanup {
    set ::ucpadmod::band::refused $saved
} -result {ucpadmod:ibis:iv_process_end {} ucpadmod:ibis:iv_process_end {} {} {}}

test band-8.6 {a garbled process range fails} -setup {
    set saved $::ucpadmod::band::refused
} -body {
    set messages {}
    foreach range {{0.5} {1 0.5} {0.5 x}} {
        set ::ucpadmod::band::refused [list 3v3 [list [list 1.25 83.75 ucpadmod:ibis:iv_process_end $range]]]
        catch {::ucpadmod::band::refused_row 3v3 {process 1 temp 42.5}} message
        lappend messages $message
    }
    join $messages \n
} -cleanup {
    set ::ucpadmod::band::refused $saved
} -result {refused interval 1 of the 3v3 band has the process range '0.5', which is no {low high}
refused interval 1 of the 3v3 band has the process range '1 0.5', whose ends are no numbers in order
refused interval 1 of the 3v3 band has the process range '0.5 x', whose ends are no numbers in order}

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

cleanupTests
