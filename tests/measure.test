# Waveform measurement tests

lappend auto_path [file join [file dirname [info script]] .. lib]
package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require ucpadmod::measure

# Make a scratch folder
set scratch build/test-tmp/measure
file delete -force $scratch
file mkdir $scratch

set cases tests/cases

# Check ngspice, which simulates the capacitance case
source [file join $root tests tools.tcl]

test measure-0.1 {ngspice is on PATH} -body {
    need_program ngspice
} -result {}

# Compare two numbers within an absolute tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Write a log: the clean one with one line added before the first tag
proc log_with {name line} {
    set f [open $::cases/measure_clean.log]
    set text [read $f]
    close $f
    set path [file join $::scratch $name.log]
    set f [open $path w]
    puts -nonewline $f [string map [list "ucpadmod done 0\n" "$line\nucpadmod done 0\n"] $text]
    close $f
    return $path
}

# Show the measured edges in ps
proc picoseconds {measured} {
    lmap m $measured {
        list [dict get $m direction] [dict get $m transition_in] \
            [format %.3f [expr {[dict get $m delay] * 1e12}]] \
            [format %.3f [expr {[dict get $m transition] * 1e12}]]
    }
}

# Hold a two-edge waveform: OUT between 0 and 1.8 V, PAD between 0 and 3.3 V
#   rise: OUT 1 to 2 ns, 50 % at 1.5 ns; PAD 2 to 4 ns, 50 % at 3 ns,
#         20 % at 2.4 ns, 80 % at 3.6 ns: delay 1.5 ns, transition 1.2 ns
#   fall: OUT 11 to 11.5 ns, 50 % at 11.25 ns; PAD 12 to 13 ns, 50 % at
#         12.5 ns, 80 % at 12.2 ns, 20 % at 12.8 ns: delay 1.25 ns, transition 0.6 ns
set pair_time [lmap t {0 1 2 4 11 11.5 12 13 21} {expr {$t * 1e-9}}]
set pair_input {0 0 1.8 1.8 1.8 0 0 0 0}
set pair_output {0 0 0 3.3 3.3 3.3 3.3 0 0}
set windows [list {direction rise transition 0.6 start 1e-9 end 11e-9} \
    {direction fall transition 0.3 start 11e-9 end 21e-9}]

# Keep PAD at a level after its fall
proc settled_at {level} {
    lreplace $::pair_output end-1 end $level $level
}

# Accept a charge of 1.5 pF times the swing, with the swing's sign, within 0.5 %
proc one_and_a_half_pF {charge swing} {
    set capacitance [expr {$charge / $swing}]
    expr {$charge * $swing > 0 && abs($capacitance - 1.5e-12) <= 0.005 * 1.5e-12}
}

test measure-1.1 {read_wrdata reads a good file into columns} -body {
    lassign [::ucpadmod::measure::read_wrdata $cases/measure_good.dat 2 3e-9] time first second
    list [llength $time] [lindex $time end] [lindex $first 2] [lindex $second 3]
} -result {4 3.00000000e-09 1.00000000e+00 3.00000000e+00}

test measure-1.2 {read_wrdata fails on a truncated last line} -body {
    ::ucpadmod::measure::read_wrdata $cases/measure_truncated.dat 2
} -returnCodes error -match glob -result {*measure_truncated.dat:4: expected 4 numbers, found 3}

test measure-1.3 {read_wrdata fails on a garbled number} -body {
    ::ucpadmod::measure::read_wrdata $cases/measure_garbled.dat 2
} -returnCodes error -match glob -result {*measure_garbled.dat:2: '3.2000q000e+00' is no finite number}

test measure-1.4 {read_wrdata fails on a missing file} -body {
    ::ucpadmod::measure::read_wrdata $scratch/absent.dat 2
} -returnCodes error -match glob -result {waveform file not found: *absent.dat}

test measure-1.5 {read_wrdata fails on a file that ends before the stop time} -body {
    ::ucpadmod::measure::read_wrdata $cases/measure_good.dat 2 4e-9
} -returnCodes error -match glob -result {*measure_good.dat: ends at 3.00000000e-09 s before the stop time 4e-9 s}

test measure-2.1 {crossing interpolates the exact time} -body {
    # 0.3 of the way up a 0-to-1 ramp from 1 to 2 ns
    set t [::ucpadmod::measure::crossing {0 1e-9 2e-9 3e-9} {0 0 1 1} 0.3 rise 0 3e-9]
    near $t 1.3e-9 1e-21
} -result 1

test measure-2.2 {crossing interpolates within an uneven step} -body {
    # 2.64 V on a 3.3-to-0 V fall from 12 to 13 ns lies at 12.2 ns
    set t [::ucpadmod::measure::crossing $pair_time $pair_output 2.64 fall 11e-9 21e-9]
    near $t 12.2e-9 1e-21
} -result 1

test measure-2.3 {a waveform that never crosses fails} -body {
    ::ucpadmod::measure::crossing {0 1e-9 2e-9 3e-9} {0 0 0.4 0.4} 0.5 rise 0 3e-9
} -returnCodes error -result {waveform never crosses 0.5 (rise) between 0 and 3e-9 s}

test measure-2.4 {a glitch that crosses twice fails} -body {
    ::ucpadmod::measure::crossing {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0 0 1 0 1 1} 0.5 rise 0 5e-9
} -returnCodes error -match glob -result {waveform crosses 0.5*}

test measure-2.5 {a rise is found after an earlier fall} -body {
    set t [::ucpadmod::measure::crossing {0 1e-9 2e-9 4e-9 5e-9 6e-9} {1 1 0 0 1 1} 0.5 rise 0 6e-9]
    near $t 4.5e-9 1e-21
} -result 1

test measure-2.6 {a fall is found after an earlier rise} -body {
    set t [::ucpadmod::measure::crossing {0 1e-9 2e-9 4e-9 5e-9 6e-9} {0 0 1 1 0 0} 0.5 fall 0 6e-9]
    near $t 4.5e-9 1e-21
} -result 1

test measure-2.7 {a crossing outside the window does not count} -body {
    # The ramp back crosses at 7.5 ns, past the window's end at 6 ns
    set t [::ucpadmod::measure::crossing {0 1e-9 2e-9 5e-9 10e-9} {0 0 1 1 0} 0.5 rise 0 6e-9]
    near $t 1.5e-9 1e-21
} -result 1

test measure-3.1 {edges give each delay and transition} -body {
    picoseconds [::ucpadmod::measure::edges $pair_time $pair_input $pair_output 1.8 3.3 $windows]
} -result {{rise 0.6 1500.000 1200.000} {fall 0.3 1250.000 600.000}}

test measure-3.2 {PAD 0.0329 V above ground, inside 1 % of 3.3 V, passes} -body {
    llength [::ucpadmod::measure::edges $pair_time $pair_input [settled_at 0.0329] 1.8 3.3 $windows]
} -result 2

test measure-3.3 {PAD 0.0331 V above ground, outside 1 % of 3.3 V, fails} -body {
    ::ucpadmod::measure::edges $pair_time $pair_input [settled_at 0.0331] 1.8 3.3 $windows
} -returnCodes error -result {fall edge at 1.1e-08 s: output at 0.0331 V, not within 1 % of 0 V by the next edge}

test measure-3.3a {a transient that stops 0.4 fs short of the last window reads its last point} -body {
    # The deck wrote the stop time to nine digits, 21 ns less 0.4 fs
    set short [lreplace $pair_time end end 2.09999996e-08]
    picoseconds [::ucpadmod::measure::edges $short $pair_input $pair_output 1.8 3.3 $windows]
} -result {{rise 0.6 1500.000 1200.000} {fall 0.3 1250.000 600.000}}

test measure-3.3b {a late fall that has not settled at the last point still fails} -body {
    set short [lreplace $pair_time end end 2.09999996e-08]
    ::ucpadmod::measure::edges $short $pair_input [settled_at 0.0331] 1.8 3.3 $windows
} -returnCodes error -result {fall edge at 1.1e-08 s: output at 0.0331 V, not within 1 % of 0 V by the next edge}

test measure-3.4 {PAD 0.0331 V below 3.3 V after a rise fails} -body {
    set low [lreplace $pair_output 3 6 3.2669 3.2669 3.2669 3.2669]
    ::ucpadmod::measure::edges $pair_time $pair_input $low 1.8 3.3 [lrange $windows 0 0]
} -returnCodes error -result {rise edge at 1e-09 s: output at 3.267 V, not within 1 % of 3.3 V by the next edge}

test measure-4.1 {a clean log passes} -body {
    ::ucpadmod::measure::check_log $cases/measure_clean.log {0 1}
} -result {}

test measure-4.2 {an ngspice error line fails} -body {
    ::ucpadmod::measure::check_log [log_with error "Error: unknown subckt: xpad out pad"] {0 1}
} -returnCodes error -match glob -result {*error.log: ngspice reported: Error: unknown subckt: xpad out pad}

test measure-4.3 {a timestep too small fails} -body {
    ::ucpadmod::measure::check_log [log_with timestep \
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-20: trouble with node \"pad\""] {0 1}
} -returnCodes error -match glob -result {*timestep.log: ngspice reported: doAnalyses: TRAN:  Timestep too small*}

test measure-4.4 {a singular matrix fails} -body {
    ::ucpadmod::measure::check_log [log_with singular "Warning: singular matrix:  check node pad"] {0 1}
} -returnCodes error -match glob -result {*singular.log: ngspice reported: Warning: singular matrix*}

test measure-4.4a {an operating point from the transient op after failed stepping passes} -body {
    ::ucpadmod::measure::check_log [log_with optran [join {
        "Warning: True gmin stepping failed" "Note: Starting source stepping"
        "Warning: source stepping failed" "Note: Transient op started"
        "Note: Transient op finished successfully"} \n]] {0 1}
} -result {}

test measure-4.4b {a failed transient op fails} -body {
    ::ucpadmod::measure::check_log [log_with optran_failed [join {
        "Warning: source stepping failed" "Note: Transient op started"
        "Error: Transient op failed, timestep too small"
        "Error: The operating point could not be simulated successfully."} \n]] {0 1}
} -returnCodes error -match glob -result {*optran_failed.log: ngspice reported: Error: Transient op failed, timestep too small}

test measure-4.5 {a missing tag fails} -body {
    ::ucpadmod::measure::check_log $cases/measure_clean.log {0 1 2}
} -returnCodes error -match glob -result {*measure_clean.log: run 2 did not finish}

test measure-4.6 {a tag that only starts an expected one does not count} -body {
    ::ucpadmod::measure::check_log $cases/measure_clean.log {0 1 10}
} -returnCodes error -match glob -result {*run 10 did not finish}

test measure-5.1 {charge integrates a triangle pulse exactly} -body {
    # 1 mA peak over 2 ns: 0.5 * 2 ns * 1 mA = 1 pC
    set q [::ucpadmod::measure::charge {0 1e-9 2e-9 3e-9} {0 1e-3 0 0} 0 3e-9]
    near $q 1e-12 1e-24
} -result 1

test measure-5.2 {charge cuts the window inside a step} -body {
    # From 0.5 to 1.5 ns: 1 pC less two corners of 0.5 * 0.5 ns * 0.5 mA
    set q [::ucpadmod::measure::charge {0 1e-9 2e-9 3e-9} {0 1e-3 0 0} 0.5e-9 1.5e-9]
    near $q 0.75e-12 1e-24
} -result 1

test measure-6.1 {the capacitance check refuses a factor of 2 and a sign error} -body {
    list [one_and_a_half_pF 4.95e-12 3.3] [one_and_a_half_pF 9.9e-12 3.3] \
        [one_and_a_half_pF 2.475e-12 3.3] [one_and_a_half_pF -4.95e-12 3.3] \
        [one_and_a_half_pF 4.95e-12 -3.3] [one_and_a_half_pF -4.95e-12 -3.3]
} -result {1 0 0 0 0 1}

test measure-6.2 {charge into 1.0 pF and 0.5 pF gives 1.5 pF} -body {
    # By hand: C = 1.0 + 0.5 pF; a 3.3 V swing moves Q = C V = 4.95 pC,
    # into the capacitors on the rise and out of them on the fall
    set f [open $scratch/cap.cir w]
    puts $f "Capacitance of 1.0 pF and 0.5 pF in parallel"
    puts $f "vramp src 0 pwl(0 0 1n 3.3 5n 3.3 6n 0)"
    puts $f "vsense src top dc 0"
    puts $f "c1 top 0 1.000p"
    puts $f "c2 top 0 0.5p"
    puts $f ".control"
    puts $f "tran 10p 10n"
    puts $f "wrdata cap.dat i(vsense)"
    puts $f "echo \"ucpadmod done cap\""
    puts $f "quit"
    puts $f ".endc"
    puts $f ".end"
    close $f
    puts "measure: running ngspice on $scratch/cap.cir"
    set here [pwd]
    cd $scratch
    try {
        exec ngspice -b cap.cir > cap.log 2>@1
    } finally {
        cd $here
    }
    ::ucpadmod::measure::check_log $scratch/cap.log {cap}
    lassign [::ucpadmod::measure::read_wrdata $scratch/cap.dat 1 10e-9] cap_time current
    set rise [::ucpadmod::measure::charge $cap_time $current 0 5e-9]
    set fall [::ucpadmod::measure::charge $cap_time $current 5e-9 10e-9]
    puts [format "measure: rise %.4f pC, fall %.4f pC" [expr {$rise * 1e12}] [expr {$fall * 1e12}]]
    list [expr {$rise > 0}] [one_and_a_half_pF $rise 3.3] [one_and_a_half_pF $fall -3.3]
} -result {1 1 1}

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

cleanupTests
