# Result collection tests

lappend auto_path [file join [file dirname [info script]] .. lib]
package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require ucpadmod::characterise

# Make a scratch folder
set scratch build/test-tmp/collect
file delete -force $scratch
file mkdir $scratch

# Compare two numbers within a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Write a text file
proc write_text {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Write a manifest as jobs writes it
proc write_manifest {folder jobs} {
    set text "# Written by ucpadmod characterise: one entry a job\n"
    foreach job $jobs {
        append text [list job $job] \n
    }
    write_text [file join $folder manifest.tcl] $text
}

# Write an ngspice log with the given lines after the run's header
proc write_log {path lines} {
    set text "\nNote: No compatibility mode selected!\n\n\n"
    append text "Circuit: OUT to PAD transients into one load on PAD\n\n"
    append text "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\n"
    append text "Using SPARSE 1.3 as Direct Linear Solver\n\n"
    append text "Initial Transient Solution\n--------------------------\n\n"
    append text " Reference value :  2.10000e-08\nNo. of Data Rows : 1507\n"
    foreach line $lines {
        append text $line \n
    }
    write_text $path $text
}

# Format the meas line of a delay in seconds
proc meas_line {delay} {
    format "ucpadmod_meas_rise  =  %e targ=  %e trig=  %e" $delay [expr {1.25e-9 + $delay}] 1.25e-9
}

# Write time-value pairs of equal-length columns as wrdata does
#   cut: keep this many lines and this many numbers of the next one
proc write_wave {path time columns {cut {}}} {
    set lines {}
    set n 0
    foreach t $time {
        set words {}
        foreach column $columns {
            lappend words [format %.9e $t] [format %.9e [lindex $column $n]]
        }
        lappend lines $words
        incr n
    }
    if {$cut ne ""} {
        lassign $cut count numbers
        set lines [lrange $lines 0 $count-1]
        if {$numbers > 0} {
            lappend lines [lrange [lindex $lines end] 0 $numbers-1]
        }
    }
    set text ""
    foreach words $lines {
        append text " " [join $words "  "] \n
    }
    write_text $path $text
}

# Hold the two edges of one out_pad job, 0.6 ns input transition
set edges [list \
    [dict create direction rise transition 0.6 start 1e-9 ramp 1e-9 end 1.1e-8] \
    [dict create direction fall transition 0.6 start 1.1e-8 ramp 1e-9 end 2.1e-8]]
set tt {process 0 vddio 3.3 vccd 1.8 temp 25}
set hot {process 0.5 vddio 3.0 vccd 1.6 temp 100}

# Make the OUT and PAD waves of a corner; PAD ramps take rise and fall ns
#   OUT rises from 1 to 1.5 ns (50 % at 1.25 ns) and falls from 11 to 12 ns
#   (50 % at 11.5 ns); PAD rises from 1.5 ns and falls from 12 ns, so
#   cell_rise = 0.25 + rise / 2, cell_fall = 0.5 + fall / 2, and each
#   20-80 % time is 0.6 of its ramp
proc out_pad_wave {path corner rise fall {cut {}}} {
    set vccd [dict get $corner vccd]
    set vddio [dict get $corner vddio]
    set ns {0 1 1.5}
    lappend ns [expr {1.5 + $rise}] 11 12 [expr {12 + $fall}] 21
    set time [lmap t $ns {expr {$t * 1e-9}}]
    set out [list 0 0 $vccd $vccd $vccd 0 0 0]
    set pad [list 0 0 0 $vddio $vddio $vddio 0 0]
    write_wave $path $time [list $out $pad [lrepeat 8 $vddio] [lrepeat 8 $vccd]] $cut
}

# Build a run folder of one out_pad job: its corners and their waves
#   waves: rise and fall ramp of PAD per corner, in ns
proc out_pad_folder {name corners waves lines {cut {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    write_manifest $folder [list [dict create name vt_g1_l0 kind out_pad load 0.01 \
        load_index 0 edges $::edges corners $corners]]
    set run [file join $folder vt_g1_l0]
    write_log [file join $run ngspice.log] $lines
    set i 0
    foreach corner $corners {
        lassign [lindex $waves $i] rise fall
        out_pad_wave [file join $run wave$i.dat] $corner $rise $fall $cut
        incr i
    }
    return $folder
}

# Show the entries of a corner rounded to 1e-9 ns
proc entries {results corner} {
    set id [::ucpadmod::characterise::corner_id $corner]
    set shown {}
    dict for {key value} [dict get $results $id entries] {
        lappend shown $key [format %.9f $value]
    }
    lsort -stride 2 $shown
}

# By hand for ramps of 2 and 0.5 ns: rise 1.25 ns, 1.2 ns; fall 0.75 ns, 0.3 ns
set hand [list \
    out_pad.cell_fall.0.6.0 0.750000000 out_pad.cell_rise.0.6.0 1.250000000 \
    out_pad.fall_transition.0.6.0 0.300000000 out_pad.rise_transition.0.6.0 1.200000000]

test collect-1.1 {collect measures one out_pad job of one corner} -body {
    puts "collect: measuring a made-up out_pad run"
    set folder [out_pad_folder clean [list $tt] {{2 0.5}} \
        [list [meas_line 1.25e-9] "ucpadmod done 0"]]
    set results [::ucpadmod::characterise::collect $folder]
    list [dict keys $results] [dict get $results p+0.00_v3.30_c1.800_t+25.0 corner] \
        [entries $results $tt]
} -result [list p+0.00_v3.30_c1.800_t+25.0 $tt $hand]

test collect-1.2 {collect keeps each corner of a job with its own wave and meas} -body {
    # By hand for the second corner, ramps of 3 and 1 ns: rise 1.75 ns,
    # 1.8 ns; fall 1 ns, 0.6 ns
    set folder [out_pad_folder two [list $tt $hot] {{2 0.5} {3 1}} \
        [list [meas_line 1.25e-9] "ucpadmod done 0" [meas_line 1.75e-9] "ucpadmod done 1"]]
    set results [::ucpadmod::characterise::collect $folder]
    list [entries $results $tt] [entries $results $hot]
} -result [list $hand [list \
    out_pad.cell_fall.0.6.0 1.000000000 out_pad.cell_rise.0.6.0 1.750000000 \
    out_pad.fall_transition.0.6.0 0.600000000 out_pad.rise_transition.0.6.0 1.800000000]]

# The cross-check allows 1e-13 s plus 1e-3 of meas: around a parsed 1.25 ns,
# meas may lie from 1.248651 ns to 1.251351 ns

test collect-2.1 {a meas 1.4 ps above the parsed delay fails the cross-check} -body {
    set folder [out_pad_folder above [list $tt] {{2 0.5}} \
        [list [meas_line 1.2514e-9] "ucpadmod done 0"]]
    ::ucpadmod::characterise::collect $folder
} -returnCodes error -result {first rise: parsed delay 1.25e-09 s differs from meas 1.2514e-09 s}

test collect-2.2 {a meas 1.3 ps above the parsed delay passes the cross-check} -body {
    set folder [out_pad_folder above_inside [list $tt] {{2 0.5}} \
        [list [meas_line 1.2513e-9] "ucpadmod done 0"]]
    entries [::ucpadmod::characterise::collect $folder] $tt
} -result $hand

test collect-2.3 {a meas 1.4 ps below the parsed delay fails the cross-check} -body {
    set folder [out_pad_folder below [list $tt] {{2 0.5}} \
        [list [meas_line 1.2486e-9] "ucpadmod done 0"]]
    ::ucpadmod::characterise::collect $folder
} -returnCodes error -result {first rise: parsed delay 1.25e-09 s differs from meas 1.2486e-09 s}

test collect-2.4 {a meas 1.3 ps below the parsed delay passes the cross-check} -body {
    set folder [out_pad_folder below_inside [list $tt] {{2 0.5}} \
        [list [meas_line 1.2487e-9] "ucpadmod done 0"]]
    entries [::ucpadmod::characterise::collect $folder] $tt
} -result $hand

test collect-3.1 {collect fails when the meas line is missing} -body {
    set folder [out_pad_folder no_meas [list $tt] {{2 0.5}} [list "ucpadmod done 0"]]
    ::ucpadmod::characterise::collect $folder
} -returnCodes error -match glob -result {*ngspice.log: 0 meas results of the first rise for 1 corners}

test collect-3.2 {collect fails when the run did not finish} -body {
    set folder [out_pad_folder unfinished [list $tt] {{2 0.5}} [list [meas_line 1.25e-9]]]
    ::ucpadmod::characterise::collect $folder
} -returnCodes error -match glob -result {*ngspice.log: run 0 did not finish}

test collect-3.3 {collect fails on an error line in the log} -body {
    set folder [out_pad_folder error [list $tt] {{2 0.5}} \
        [list "Error: unknown subckt: xpad out pad" [meas_line 1.25e-9] "ucpadmod done 0"]]
    ::ucpadmod::characterise::collect $folder
} -returnCodes error -match glob -result {*ngspice.log: ngspice reported: Error: unknown subckt: xpad out pad}

test collect-3.4 {collect fails on a wave file cut inside its last line} -body {
    # Keep seven full lines of 8 numbers and 3 numbers of the eighth line
    set folder [out_pad_folder cut [list $tt] {{2 0.5}} \
        [list [meas_line 1.25e-9] "ucpadmod done 0"] {7 3}]
    ::ucpadmod::characterise::collect $folder
} -returnCodes error -match glob -result {*wave0.dat:8: expected 8 numbers, found 3}

test collect-3.5 {collect fails on a wave file that ends before the last edge} -body {
    # Keep seven full lines, the last at 12.5 ns
    set folder [out_pad_folder short [list $tt] {{2 0.5}} \
        [list [meas_line 1.25e-9] "ucpadmod done 0"] {7 0}]
    ::ucpadmod::characterise::collect $folder
} -returnCodes error -match glob -result {*wave0.dat: ends at 1.250000000e-08 s before the stop time 2.1e-8 s}

test collect-3.6 {collect fails on a missing manifest} -body {
    file mkdir [file join $scratch bare]
    ::ucpadmod::characterise::collect [file join $scratch bare]
} -returnCodes error -match glob -result {no manifest in *bare}

# Load the pad's pins and capacitance windows
set pad [::ucpadmod::pad::load pads/sky130_fd_io__top_gpiov2.tcl]
set pins [::ucpadmod::characterise::pins $pad]
set windows [lindex [::ucpadmod::characterise::pincap_drivers $pad push_pull] 3]

# Give pin k a capacitance of 0.01 (k + 1) pF on its first window and
# 0.003 pF more on its second
proc capacitance {pin edge} {
    set k [lsearch -exact $::pins $pin]
    expr {0.01 * ($k + 1) + ($edge eq "second" ? 0.003 : 0.0)}
}

# Write the pincap wave: each window holds a triangle of current from 0.5
# to 2.5 ns after its start, of area C times the rail, into the pin on the
# first window and out of it on the second
proc pincap_wave {path corner} {
    set rails [dict create vddio [dict get $corner vddio] vccd [dict get $corner vccd]]
    set time 0.0
    set currents [dict create]
    foreach pin $::pins {
        dict set currents $pin 0.0
    }
    set k 0
    foreach window $::windows {
        set pin [dict get $window pin]
        set edge [expr {$k % 2 ? "second" : "first"}]
        set sign [expr {$k % 2 ? -1.0 : 1.0}]
        set charge [expr {[capacitance $pin $edge] * 1e-12 * [dict get $rails [dict get $window rail]]}]
        set start [dict get $window start]
        foreach offset {0 0.5e-9 1.5e-9 2.5e-9} peak {0 0 1 0} {
            lappend time [expr {$start + $offset}]
            foreach other $::pins {
                dict lappend currents $other [expr {$other eq $pin ? $peak * $sign * $charge / 1e-9 : 0.0}]
            }
        }
        incr k
    }
    lappend time [dict get [lindex $::windows end] end]
    set columns [list [lrepeat [llength $time] [dict get $corner vddio]] \
        [lrepeat [llength $time] [dict get $corner vccd]]]
    foreach pin $::pins {
        lappend columns [concat [dict get $currents $pin] 0.0]
    }
    write_wave $path $time $columns
}

test collect-4.1 {collect gives each pin its charge over its rail in pF} -body {
    puts "collect: measuring a made-up pincap run of [llength $pins] pins"
    set folder [file join $scratch pincap]
    write_manifest $folder [list [dict create name cap_g1 kind pincap pins $pins \
        edges $windows corners [list $hot]]]
    write_log [file join $folder cap_g1 ngspice.log] [list "ucpadmod done 0"]
    pincap_wave [file join $folder cap_g1 wave0.dat] $hot
    set results [::ucpadmod::characterise::collect $folder]
    set entries [dict get $results [::ucpadmod::characterise::corner_id $hot] entries]
    set misses {}
    foreach pin $pins {
        foreach edge {first second} {
            set expected [capacitance $pin $edge]
            if {![near [dict get $entries cap.$pin.$edge] $expected 1e-6]} {
                lappend misses "$pin $edge: [dict get $entries cap.$pin.$edge], not $expected"
            }
        }
    }
    list [dict size $entries] [expr {"PAD" in $pins}] $misses
} -result {16 1 {}}

# Build a run folder of one PAD to IN job of one corner: PAD rises from
# 1 to 1.5 ns and falls from 11 to 12 ns; IN rises from 1.5 to 2 ns and
# falls from 12 to 12.5 ns in VCCD, so by hand cell_rise is 1.75 - 1.25 =
# 0.5 ns, cell_fall 12.25 - 11.5 = 0.75 ns, and each IN transition 0.3 ns
#   cut: keep this many lines of the wave and so many numbers of the next
proc pad_in_folder {name corner lines {cut {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    write_manifest $folder [list [dict create name arcs_g1_c0_l0 kind pad_in load 0.01 \
        load_index 0 edges $::edges corners [list $corner]]]
    set run [file join $folder arcs_g1_c0_l0]
    write_log [file join $run ngspice.log] $lines
    set vccd [dict get $corner vccd]
    set vddio [dict get $corner vddio]
    set time [lmap t {0 1 1.5 2 11 12 12.5 21} {expr {$t * 1e-9}}]
    set pad [list 0 0 $vddio $vddio $vddio 0 0 0]
    set in [list 0 0 0 $vccd $vccd $vccd 0 0]
    write_wave [file join $run wave0.dat] $time \
        [list $pad $in [lrepeat 8 $vddio] [lrepeat 8 $vccd]] $cut
    return $folder
}

# Format a meas line of the first edge of one direction
proc meas_named {direction delay} {
    format "ucpadmod_meas_%s  =  %e targ=  %e trig=  %e" $direction $delay 0 0
}

test collect-8.1 {collect measures a PAD to IN job and checks both first edges against meas} -body {
    set folder [pad_in_folder pad_in_clean $tt \
        [list [meas_named rise 0.5e-9] [meas_named fall 0.75e-9] "ucpadmod done 0"]]
    entries [::ucpadmod::characterise::collect $folder] $tt
} -result {pad_in.cell_fall.0.6.0 0.750000000 pad_in.cell_rise.0.6.0 0.500000000 pad_in.fall_transition.0.6.0 0.300000000 pad_in.rise_transition.0.6.0 0.300000000}

test collect-8.2 {a PAD to IN meas of the first fall at twice the parsed delay fails} -body {
    set folder [pad_in_folder pad_in_double $tt \
        [list [meas_named rise 0.5e-9] [meas_named fall 1.5e-9] "ucpadmod done 0"]]
    ::ucpadmod::characterise::collect $folder
} -returnCodes error -result {first fall: parsed delay 7.5e-10 s differs from meas 1.5e-09 s}

test collect-8.9 {PAD to IN meas values of swapped edges fail} -body {
    set folder [pad_in_folder pad_in_swapped $tt \
        [list [meas_named rise 0.75e-9] [meas_named fall 0.5e-9] "ucpadmod done 0"]]
    ::ucpadmod::characterise::collect $folder
} -returnCodes error -result {first rise: parsed delay 5e-10 s differs from meas 7.5e-10 s}

test collect-8.3 {a PAD to IN job without its fall meas fails} -body {
    set folder [pad_in_folder pad_in_no_fall $tt [list [meas_named rise 0.5e-9] "ucpadmod done 0"]]
    ::ucpadmod::characterise::collect $folder
} -returnCodes error -match glob -result {*ngspice.log: 0 meas results of the first fall for 1 corners}

test collect-8.4 {a PAD to IN log with an error line fails, naming its corner and edge} -body {
    set folder [pad_in_folder pad_in_error $hot [list \
        {doAnalyses: TRAN:  Timestep too small; time = 1.15e-08, timestep = 1.25e-20: trouble with node "xdut.in"} \
        "tran simulation(s) aborted" [meas_named rise 0.5e-9] "ucpadmod done 0"]]
    ::ucpadmod::characterise::collect $folder
} -returnCodes error -match glob -result "1 job(s) failed:\njob arcs_g1_c0_l0, corner p+0.50_v3.00_c1.600_t+100.0 (process 0.5, VDDIO 3 V, VCCD 1.6 V, 100 C), PAD fall edge of 0.6 ns at 1.15e-08 s: *ngspice reported: doAnalyses: TRAN:  Timestep too small*"

test collect-8.5 {a PAD to IN wave file cut inside a line fails} -body {
    set folder [pad_in_folder pad_in_cut $tt \
        [list [meas_named rise 0.5e-9] [meas_named fall 0.75e-9] "ucpadmod done 0"] {5 3}]
    ::ucpadmod::characterise::collect $folder
} -returnCodes error -match glob -result {*wave0.dat:6: expected 8 numbers, found 3}

test collect-8.6 {Locate names the second corner of a job whose first corner finished} -body {
    set log [write_text [file join $scratch locate ngspice.log] \
        "ucpadmod done 0\ndoAnalyses: TRAN:  Timestep too small; time = 2e-09, timestep = 1e-20\n"]
    ::ucpadmod::characterise::Locate [dict create name vt_g1_l0 kind out_pad \
        edges $edges corners [list $tt $hot]] $log
} -result {job vt_g1_l0, corner p+0.50_v3.00_c1.600_t+100.0 (process 0.5, VDDIO 3 V, VCCD 1.6 V, 100 C), OUT rise edge of 0.6 ns at 2e-09 s}

test collect-8.7 {Locate names the first corner that did not finish, edge not known} -body {
    set log [write_text [file join $scratch locate_unfinished ngspice.log] "ucpadmod done 0\n"]
    ::ucpadmod::characterise::Locate [dict create name vt_g1_l0 kind out_pad \
        edges $edges corners [list $tt $hot]] $log
} -result {job vt_g1_l0, corner p+0.50_v3.00_c1.600_t+100.0 (process 0.5, VDDIO 3 V, VCCD 1.6 V, 100 C), edge not known}

test collect-8.8 {collect lists every failed job, not only the first} -body {
    set folder [file join $scratch two_failed]
    file delete -force $folder
    write_manifest $folder [list \
        [dict create name a kind pad_in load 0.01 load_index 0 edges $edges corners [list $tt]] \
        [dict create name b kind pad_in load 0.1 load_index 1 edges $edges corners [list $hot]]]
    write_text [file join $folder a ngspice.log] "singular matrix\n"
    write_text [file join $folder b ngspice.log] "iteration limit reached\n"
    ::ucpadmod::characterise::collect $folder
} -returnCodes error -match glob -result "2 job(s) failed:\njob a, corner p+0.00_v3.30_c1.800_t+25.0 *\njob b, corner p+0.50_v3.00_c1.600_t+100.0 *"

# Tell finished runs from unfinished ones
test collect-5.1 {finished is true when every run of a job printed its tag} -body {
    set run [file join $scratch finished]
    file mkdir $run
    set f [open [file join $run ngspice.log] w]
    puts $f "ucpadmod done 0\nucpadmod done 1"
    close $f
    ::ucpadmod::characterise::finished $run 2
} -result 1

test collect-5.2 {finished is false when one run is missing} -body {
    ::ucpadmod::characterise::finished [file join $scratch finished] 3
} -result 0

test collect-5.3 {finished is false without a log} -body {
    ::ucpadmod::characterise::finished [file join $scratch nowhere] 1
} -result 0

# Leave a job out of the collection
test collect-6.1 {collect fails on a job whose run is missing} -body {
    set folder [file join $scratch skipped]
    file mkdir $folder
    set f [open [file join $folder manifest.tcl] w]
    puts $f "# Written by the test\njob {name lost kind pad_in load 0.1 load_index 1 edges {} corners {{process 0 vddio 3.3 vccd 1.8 temp 25}}}"
    close $f
    ::ucpadmod::characterise::collect $folder
} -returnCodes error -match glob -result {*job lost, corner p+0.00_v3.30_c1.800_t+25.0 *, edge not known: ngspice log not found: *lost*}

test collect-6.2 {collect leaves out a skipped job} -body {
    ::ucpadmod::characterise::collect [file join $scratch skipped] {lost}
} -result {}

# Write the jobs of two corners, some loads only
package require ucpadmod::pad
set pad [::ucpadmod::pad::load pads/sky130_fd_io__top_gpiov2.tcl]
set job_corners {{process 0.0 vddio 3.3 vccd 1.8 temp 25} {process 0.0 vddio 3.63 vccd 1.95 temp -40}}

test collect-7.1 {jobs writes every load, the PAD to IN loads and the capacitance run} -body {
    set jobs [::ucpadmod::characterise::jobs $pad push_pull $job_corners \
        [file join $scratch jobs_all] tests/cases/netlist_good.spice]
    lmap job $jobs {lindex $job 0}
} -result {vt_g1_l0 vt_g1_l1 vt_g1_l2 vt_g1_l3 vt_g1_l4 vt_g1_l5 vt_g1_l6 arcs_g1_c0_l0 arcs_g1_c1_l0 arcs_g1_c0_l1 arcs_g1_c1_l1 arcs_g1_c0_l2 arcs_g1_c1_l2 cap_g1}

test collect-7.4 {jobs writes only the PAD to IN loads it is given, one corner a job} -body {
    set jobs [::ucpadmod::characterise::jobs $pad push_pull $job_corners \
        [file join $scratch jobs_pad_in] tests/cases/netlist_good.spice pad_in {} {0}]
    set manifest [::ucpadmod::characterise::manifest [file join $scratch jobs_pad_in]]
    list [lmap job $jobs {lindex $job 0}] [lmap entry $manifest {dict get $entry load}] \
        [lmap entry $manifest {llength [dict get $entry corners]}]
} -result {{arcs_g1_c0_l0 arcs_g1_c1_l0} {0.01 0.01} {1 1}}

test collect-7.2 {jobs writes only the OUT to PAD loads it is given, by their index} -body {
    set jobs [::ucpadmod::characterise::jobs $pad push_pull $job_corners \
        [file join $scratch jobs_some] tests/cases/netlist_good.spice out_pad {3 4}]
    set manifest [::ucpadmod::characterise::manifest [file join $scratch jobs_some]]
    list [lmap job $jobs {lindex $job 0}] [lmap entry $manifest {dict get $entry load}]
} -result {{vt_g1_l3 vt_g1_l4} {6 10}}

test collect-7.3 {every deck stops where its last edge's window ends, to twelve digits} -body {
    # A stop written to nine digits fell up to 3.6e-9 of itself short of the
    # window's end once the edges lasted index / 0.40966
    set far 0.0
    foreach entry [::ucpadmod::characterise::manifest [file join $scratch jobs_all]] {
        set end [dict get [lindex [dict get $entry edges] end] end]
        set f [open [file join $scratch jobs_all [dict get $entry name] deck.sp]]
        regexp {(?n)^tran \S+ (\S+) } [read $f] -> stop
        close $f
        set far [expr {max($far, abs($stop - $end) / $end)}]
    }
    expr {$far < 1e-11}
} -result 1

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

cleanupTests
