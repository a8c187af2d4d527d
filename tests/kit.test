# Kit bench tests

package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
lappend auto_path [file join [file dirname [info script]] .. lib]
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require ucpadmod::kit
package require ucpadmod::libread
package require ucpadmod::liberty

# Make a scratch folder
set scratch build/test-tmp/kit
file delete -force $scratch
file mkdir $scratch

set cases tests/cases
set ties {IB_MODE_SEL 0 VTRIP_SEL 0 ENABLE_H 1 HLD_H_N 1 ENABLE_VDDIO 1
    ENABLE_VDDA_H 1 ENABLE_INP_H 0 ENABLE_VSWITCH_H 0 HLD_OVR 0
    ANALOG_EN 0 ANALOG_POL 0 ANALOG_SEL 0}

# Hold the locked bound on the median error, in percent
set bound 10

# Make an arc with one table
proc arc {pin related when name index_1 index_2 values} {
    dict create pin $pin related_pin $related timing_type combinational when $when \
        tables [dict create $name [dict create index_1 $index_1 index_2 $index_2 \
            values $values]]
}

# Set our side to 110 everywhere on a 2x2 grid
set flat {{110 110} {110 110}}

# Kit entries against 110 and their errors:
#   100 -> 10 %, 110 -> 0 %, 55 -> 100 %, 220 -> 50 %

test kit-1.1 {median error 9.9 % lies below the bound} -body {
    # Kit points inside our grid: x1 in {0.1, 0.5}, x2 in {2, 3}; x2 = 8
    # lies beyond our last column 4 and is left out.  Our cell_rise:
    #   (0.1, 2) = 101                               ->  1 %
    #   (0.1, 3) = (101 + 119) / 2 = 110             -> 10 %
    #   (0.5, 2) = (101 + 118.6) / 2 = 109.8         ->  9.8 %
    #   (0.5, 3) = (101 + 119 + 118.6 + 141.4) / 4 = 120 -> 20 %
    # Sorted 1, 9.8, 10, 20: median (9.8 + 10) / 2 = 9.9
    puts "kit: comparing ours_below.lib with kit_synthetic.lib"
    set result [::ucpadmod::kit::bench $cases/ours_below.lib $cases/kit_synthetic.lib $ties]
    set median [dict get $result median_error_pct]
    list [expr {abs($median - 9.9) < 1e-9}] [expr {$median < $bound}] \
        [dict get $result count] [format %.9f [dict get $result worst error_pct]] \
        [dict get $result worst index_1] [dict get $result worst index_2]
} -result {1 1 4 20.000000000 0.5 3.0}

test kit-1.2 {median error 10.1 % lies above the bound} -body {
    # As kit-1.1 with row 2 of ours at 119.4 and 140.6:
    #   (0.5, 2) = (101 + 119.4) / 2 = 110.2         -> 10.2 %
    #   (0.5, 3) = (101 + 119 + 119.4 + 140.6) / 4 = 120 -> 20 %
    # Sorted 1, 10, 10.2, 20: median (10 + 10.2) / 2 = 10.1
    puts "kit: comparing ours_above.lib with kit_synthetic.lib"
    set result [::ucpadmod::kit::bench $cases/ours_above.lib $cases/kit_synthetic.lib $ties]
    set median [dict get $result median_error_pct]
    list [expr {abs($median - 10.1) < 1e-9}] [expr {$median > $bound}] \
        [dict get $result count]
} -result {1 1 4}

test kit-1.3 {the result names the matched arc and its compared tables} -body {
    set result [::ucpadmod::kit::bench $cases/ours_below.lib $cases/kit_synthetic.lib $ties]
    list [dict get $result matched] [dict get $result unmatched_ours] \
        [dict get $result worst table]
} -result {{{pin PAD related_pin OUT timing_type combinational when {!OE_N & !SLOW} kit_when {!SLOW & !OE_N} tables cell_rise count 4}} {} cell_rise}

test kit-2.1 {median of an odd count} -body {
    # Errors 10, 0, 100: sorted 0, 10, 100, median 10
    set ours [list [arc PAD OUT "" cell_rise {0 1} {0 1} $flat]]
    set kit [list [arc PAD OUT "" cell_rise {0.5} {0 0.5 1} {{100 110 55}}]]
    set result [::ucpadmod::kit::compare $ours $kit {}]
    list [dict get $result median_error_pct] [dict get $result count]
} -result {10.0 3}

test kit-2.2 {median of an even count} -body {
    # Errors 10, 0, 100, 50: sorted 0, 10, 50, 100, median (10 + 50) / 2 = 30
    set ours [list [arc PAD OUT "" cell_rise {0 1} {0 1} $flat]]
    set kit [list [arc PAD OUT "" cell_rise {0 1} {0 1} {{100 110} {55 220}}]]
    set result [::ucpadmod::kit::compare $ours $kit {}]
    list [dict get $result median_error_pct] [dict get $result count] \
        [::ucpadmod::kit::median {4 1 3 2}] [::ucpadmod::kit::median {5 1 3}]
} -result {30.0 4 2.5 3}

test kit-2.3 {unequal errors in either order give the same median and worst} -body {
    # Arc PAD: errors 10, 0 (kit 100, 110); arc IN: errors 100, 50 (kit 55, 220)
    set ours_pad [arc PAD OUT "" cell_rise {0 1} {0 1} $flat]
    set ours_in [arc IN PAD "" cell_rise {0 1} {0 1} $flat]
    set kit_pad [arc PAD OUT "" cell_rise {0.5} {0 1} {{100 110}}]
    set kit_in [arc IN PAD "" cell_rise {0.5} {0 1} {{55 220}}]
    set kit_in_reversed [arc IN PAD "" cell_rise {0.5} {0 1} {{220 55}}]
    set first [::ucpadmod::kit::compare [list $ours_pad $ours_in] \
        [list $kit_pad $kit_in] {}]
    set second [::ucpadmod::kit::compare [list $ours_in $ours_pad] \
        [list $kit_in $kit_pad] {}]
    set third [::ucpadmod::kit::compare [list $ours_in $ours_pad] \
        [list $kit_pad $kit_in_reversed] {}]
    list [dict get $first median_error_pct] \
        [expr {[dict get $first median_error_pct] == [dict get $second median_error_pct]}] \
        [expr {[dict get $first median_error_pct] == [dict get $third median_error_pct]}] \
        [expr {[dict get $first worst] eq [dict get $second worst]}] \
        [dict get $first worst error_pct] [dict get $third worst error_pct] \
        [dict get $first worst pin] [dict get $third worst pin]
} -result {30.0 1 1 1 100.0 100.0 IN IN}

test kit-3.1 {when reduction drops agreeing ties and ignores order and parentheses} -body {
    list [::ucpadmod::kit::reduce "(  !IB_MODE_SEL & !VTRIP_SEL )" $ties] \
        [::ucpadmod::kit::reduce "ENABLE_H & !INP_DIS & OE_N & DM\[2\] & !IB_MODE_SEL" $ties] \
        [::ucpadmod::kit::reduce "(!IB_MODE_SEL) & ((DM\[2\]) & !INP_DIS) & OE_N" $ties] \
        [::ucpadmod::kit::reduce "(  IB_MODE_SEL )" $ties] \
        [::ucpadmod::kit::reduce "A & !A" {}]
} -result {{1 {}} {1 {!INP_DIS {DM[2]} OE_N}} {1 {!INP_DIS {DM[2]} OE_N}} {0 {}} {0 {}}}

test kit-3.2 {a kit arc that contradicts a tie is dropped, one that agrees is kept} -body {
    # With IB_MODE_SEL tied to 0 the first kit arc never applies; the second
    # reduces to {!OE_N} like ours and is the one compared (error 10 %)
    set ours [list [arc PAD OUT "!OE_N" cell_rise {0 1} {0 1} $flat]]
    set kit [list \
        [arc PAD OUT "(  IB_MODE_SEL & !OE_N )" cell_rise {0 1} {0 1} {{55 55} {55 55}}] \
        [arc PAD OUT "( !OE_N & !IB_MODE_SEL )" cell_rise {0 1} {0 1} {{100 100} {100 100}}]]
    set result [::ucpadmod::kit::compare $ours $kit $ties]
    list [dict get $result median_error_pct] [dict get [lindex [dict get $result matched] 0] kit_when]
} -result {10.0 {( !OE_N & !IB_MODE_SEL )}}

test kit-3.3 {without the tie both kit arcs differ from ours and nothing matches} -body {
    set ours [list [arc PAD OUT "!OE_N" cell_rise {0 1} {0 1} $flat]]
    set kit [list \
        [arc PAD OUT "(  IB_MODE_SEL & !OE_N )" cell_rise {0 1} {0 1} {{55 55} {55 55}}] \
        [arc PAD OUT "( !OE_N & !IB_MODE_SEL )" cell_rise {0 1} {0 1} {{100 100} {100 100}}]]
    ::ucpadmod::kit::compare $ours $kit {}
} -returnCodes error -result {no kit arc matches PAD from OUT (combinational, when "!OE_N")}

test kit-3.4 {two kit arcs matching one of ours is an error} -body {
    set ours [list [arc PAD OUT "!OE_N" cell_rise {0 1} {0 1} $flat]]
    set kit [list \
        [arc PAD OUT "!OE_N" cell_rise {0 1} {0 1} {{100 100} {100 100}}] \
        [arc PAD OUT "!OE_N & !IB_MODE_SEL" cell_rise {0 1} {0 1} {{100 100} {100 100}}]]
    ::ucpadmod::kit::compare $ours $kit $ties
} -returnCodes error -result {our arc 0 (PAD from OUT): 2 kit arcs match, with when "!OE_N", "!OE_N & !IB_MODE_SEL"}

test kit-3.5 {a when that is not a conjunction fails} -body {
    list [catch {::ucpadmod::kit::reduce "A | B" {}} message] $message \
        [catch {::ucpadmod::kit::reduce "!(A & B)" {}} message] $message
} -result {1 {when "A | B" is not a conjunction of literals} 1 {when "!(A & B)" is not a conjunction of literals}}

test kit-4.1 {kit points just past our grid ends count within 1e-6} -body {
    # 0 and 1 are our ends; 1.0000005 lies within 1e-6 relative, 1.00001 not
    set ours [list [arc PAD OUT "" cell_rise {0 1} {0 1} $flat]]
    set kit [list [arc PAD OUT "" cell_rise {0.5} {0 1.0000005 1.00001} {{100 100 55}}]]
    set result [::ucpadmod::kit::compare $ours $kit {}]
    list [dict get $result count] [dict get $result median_error_pct]
} -result {2 10.0}

test kit-4.2 {nothing compared is an error} -body {
    set ours [list [arc PAD OUT "" cell_rise {0 1} {0 1} $flat]]
    set kit [list [arc PAD OUT "" cell_rise {2 3} {0 1} {{100 100} {100 100}}]]
    ::ucpadmod::kit::compare $ours $kit {}
} -returnCodes error -result {nothing compared: no kit index point lies inside our tables}

test kit-4.3 {garbled arcs and ties fail} -body {
    set ours [list [arc PAD OUT "" cell_rise {0 1} {0 1} $flat]]
    set good [arc PAD OUT "" cell_rise {0 1} {0 1} {{100 100} {100 100}}]
    set results {}
    foreach kit [list \
            [list [arc PAD OUT "" cell_rise {0 1} {0 1} {{100 100} {100}}]] \
            [list [arc PAD OUT "" cell_rise {1 0} {0 1} {{100 100} {100 100}}]] \
            [list [arc PAD OUT "" cell_rise {0 1} {0 1} {{100 100} {100 x}}]] \
            [list [dict remove $good when]]] {
        catch {::ucpadmod::kit::compare $ours $kit {}} message
        lappend results $message
    }
    catch {::ucpadmod::kit::compare $ours [list $good] {OE_N 2}} message
    lappend results $message
    join $results \n
} -result {kit arc 0 (PAD from OUT) cell_rise: a row has 1 entries for 2 index_2 entries
kit arc 0 (PAD from OUT) cell_rise: index_1 is not strictly ascending
kit arc 0 (PAD from OUT) cell_rise values: 'x' is not a finite number
kit arc 0 has no when
tie of OE_N is '2', not 0 or 1}

test kit-5.1 {a missing kit file fails} -body {
    ::ucpadmod::kit::bench $cases/ours_below.lib $cases/no_such_kit.lib $ties
} -returnCodes error -result {Liberty file not found: tests/cases/no_such_kit.lib}

test kit-5.2 {garbled kit files fail} -body {
    set results {}
    foreach name {kit_garbled kit_short_row kit_truncated} {
        catch {::ucpadmod::kit::bench $cases/ours_below.lib $cases/$name.lib $ties} message
        lappend results $message
    }
    join $results \n
} -result {tests/cases/kit_garbled.lib:26: cell_rise, values row 0: '1OO' is not a number
tests/cases/kit_short_row.lib:26: cell_rise: values row 1 has 2 entries, index_2 has 3
tests/cases/kit_truncated.lib: unexpected end of file inside group 'pin' opened at line 19 (unbalanced braces?)}

test kit-5.3 {a made-up kit corner has no kit file} -body {
    ::ucpadmod::kit::kit_path nokit
} -returnCodes error -match glob -result {no kit Liberty file for corner nokit: *}

test kit-5.4 {no PDK_ROOT, no kit file} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        ::ucpadmod::kit::kit_path tt_tt_025C_1v80_3v30
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -result {PDK_ROOT is not set}

test kit-6.1 {the kit's tt file parses into the expected arcs} -body {
    set path [::ucpadmod::kit::kit_path tt_tt_025C_1v80_3v30]
    puts "kit: reading [file tail $path]"
    set start [clock milliseconds]
    set kit_arcs [::ucpadmod::libread::arcs [::ucpadmod::libread::read $path]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "kit: [llength $kit_arcs] arcs in $seconds s"

    # Find the two arcs this project models
    set found {}
    foreach arc $kit_arcs {
        set key [list [dict get $arc pin] [dict get $arc related_pin] \
            [dict get $arc timing_type] [dict get $arc when]]
        if {$key in {
            {PAD OUT combinational {!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW}}
            {IN PAD combinational {!IB_MODE_SEL & !VTRIP_SEL}}
        }} {
            set shape {}
            dict for {name table} [dict get $arc tables] {
                lappend shape $name [llength [dict get $table index_1]]x[llength \
                    [lindex [dict get $table values] 0]]
            }
            lappend found [dict get $arc pin] [dict get $arc related_pin] $shape
        }
    }
    list [expr {$seconds < 5}] $found
} -result {1 {IN PAD {cell_rise 12x7 rise_transition 12x7 cell_fall 12x7 fall_transition 12x7} PAD OUT {cell_rise 7x7 rise_transition 7x7 cell_fall 7x7 fall_transition 7x7}}}

test kit-6.2 {our two arcs match the kit's tt arcs under the pad's ties} -body {
    # Made-up surfaces on the index points of our own characterisation
    set pad_index_1 {0.01 0.26 0.76 1.5}
    set pad_index_2 {1.11 1.48 3.45 15.6 51.1}
    set in_index_2 {0.005 0.05 0.5 1.5}
    set pad_rows [lmap x1 $pad_index_1 {lmap x2 $pad_index_2 {expr {3 + 0.4 * $x1 + 0.8 * $x2}}}]
    set in_rows [lmap x1 $pad_index_1 {lmap x2 $in_index_2 {expr {1.2 + 0.3 * $x1 + 0.9 * $x2}}}]
    set core {related_power_pin VCCD related_ground_pin VSSD}
    set lib [dict create \
        library sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30 \
        generator {ucpadmod kit test, made-up surfaces} \
        corner {name tt_tt_025C_1v80_3v30 process 0 vddio 3.30 vccd 1.80 temp 25} \
        voltages {VCCD 1.8 VCCHIB 1.8 VDDIO 3.3 VSSIO 0 VSSD 0} \
        cell sky130_fd_io__top_gpiov2 \
        pins [list \
            [dict create name OUT direction input capacitance 0.004 {*}$core] \
            [dict create name OE_N direction input capacitance 0.004 {*}$core] \
            [dict create name DM direction input bus {2 0} capacitance 0.006 {*}$core] \
            [dict create name SLOW direction input capacitance 0.004 {*}$core] \
            [dict create name INP_DIS direction input capacitance 0.004 {*}$core] \
            [dict create name PAD direction inout capacitance 1.1 function OUT \
                three_state OE_N is_pad true related_power_pin VDDIO \
                related_ground_pin VSSIO] \
            [dict create name IN direction output function (PAD&!INP_DIS) \
                related_power_pin VCCHIB related_ground_pin VSSD]] \
        arcs [list \
            [dict create pin PAD related_pin OUT timing_type combinational \
                timing_sense positive_unate \
                when {!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW} \
                index_1 $pad_index_1 index_2 $pad_index_2 \
                cell_rise $pad_rows cell_fall $pad_rows \
                rise_transition $pad_rows fall_transition $pad_rows] \
            [dict create pin IN related_pin PAD timing_type combinational \
                timing_sense positive_unate when "" \
                index_1 $pad_index_1 index_2 $in_index_2 \
                cell_rise $in_rows cell_fall $in_rows \
                rise_transition $in_rows fall_transition $in_rows]]]
    ::ucpadmod::liberty::write $scratch/ours_tt.lib $lib

    puts "kit: comparing ours_tt.lib with the kit's tt file"
    set result [::ucpadmod::kit::bench $scratch/ours_tt.lib \
        [::ucpadmod::kit::kit_path tt_tt_025C_1v80_3v30] $ties]
    puts "kit: median [format %.2f [dict get $result median_error_pct]] %\
        over [dict get $result count] entries, worst\
        [format %.1f [dict get $result worst error_pct]] %"

    # Count the kit index points inside our grids, four tables each
    set kit_arcs [::ucpadmod::libread::arcs [::ucpadmod::libread::read \
        [::ucpadmod::kit::kit_path tt_tt_025C_1v80_3v30]]]
    set expected {}
    foreach {pin related when ours_index_2} [list \
            PAD OUT {!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW} $pad_index_2 \
            IN PAD {!IB_MODE_SEL & !VTRIP_SEL} $in_index_2] {
        foreach arc $kit_arcs {
            if {[dict get $arc pin] ne $pin || [dict get $arc related_pin] ne $related
                || [dict get $arc timing_type] ne "combinational"
                || [dict get $arc when] ne $when} {
                continue
            }
            set table [dict get $arc tables cell_rise]
            set rows 0
            foreach x [dict get $table index_1] {
                incr rows [expr {$x >= 0.01 && $x <= 1.5}]
            }
            set columns 0
            foreach x [dict get $table index_2] {
                incr columns [expr {$x >= [lindex $ours_index_2 0]
                    && $x <= [lindex $ours_index_2 end]}]
            }
            lappend expected $pin $when [expr {4 * $rows * $columns}]
        }
    }

    set matched {}
    foreach arc [dict get $result matched] {
        lappend matched [dict get $arc pin] [dict get $arc kit_when] [dict get $arc count]
    }
    list [expr {$matched eq $expected}] [llength [dict get $result matched]] \
        [expr {[dict get $result count] > 0}] [dict get $result unmatched_ours]
} -result {1 2 1 {}}

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

cleanupTests
