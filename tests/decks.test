# Deck writer tests

lappend auto_path [file join [file dirname [info script]] .. lib]
package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require ucpadmod::pad
package require ucpadmod::decks

# Make a scratch folder
set scratch build/test-tmp/decks
file delete -force $scratch
file mkdir $scratch

set cases tests/cases

# Read the kit's netlist only where the kit is installed
testConstraint kit [expr {[info exists ::env(PDK_ROOT)] && [file readable \
    [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_io spice sky130_fd_io.spice]]}]

# Hold a small pad with one tie of each kind and one mode
set pad [dict create cell demo_cell \
    ties {VDDIO {value vddio use supply} VCCD {value vccd use supply}
          VSSD {value 0 use ground} AMUX {value open use unused}} \
    modes {push_pull {dm 110 slow 0} slow_pull {dm 011 slow 1}}]

# Settle each edge 5 ns plus 1 ns per ns of transition
proc window {transition} {
    expr {5e-9 + 1e-9 * $transition}
}

# Show the times of each edge in ns
proc nanoseconds {edges} {
    lmap edge $edges {
        list [dict get $edge direction] [dict get $edge transition] \
            [format %.4f [expr {[dict get $edge start] * 1e9}]] \
            [format %.4f [expr {[dict get $edge ramp] * 1e9}]] \
            [format %.4f [expr {[dict get $edge end] * 1e9}]]
    }
}

test decks-1.1 {process -1 is the whole ss step} -body {
    ::ucpadmod::decks::section -1
} -result {ss 1.0}

test decks-1.2 {process -0.5 is half the ss step} -body {
    ::ucpadmod::decks::section -0.5
} -result {ss 0.5}

test decks-1.3 {process 0 is no ff step} -body {
    ::ucpadmod::decks::section 0
} -result {ff 0.0}

test decks-1.4 {process 1 is the whole ff step} -body {
    ::ucpadmod::decks::section 1
} -result {ff 1.0}

test decks-1.5 {process 1.001 fails} -body {
    ::ucpadmod::decks::section 1.001
} -returnCodes error -result {process coordinate '1.001' lies outside -1 to 1}

test decks-1.6 {process -1.001 fails} -body {
    ::ucpadmod::decks::section -1.001
} -returnCodes error -result {process coordinate '-1.001' lies outside -1 to 1}

test decks-1.7 {a garbled process fails} -body {
    ::ucpadmod::decks::section 0.5x
} -returnCodes error -result {process coordinate '0.5x' lies outside -1 to 1}

test decks-2.1 {fill repeats the block once per corner} -body {
    ::ucpadmod::decks::fill $cases/decks_template.sp {VDDIO 3.3} {
        {TEMP 25 WAVE w0.dat TAG 0}
        {TEMP 100 WAVE w1.dat TAG 1 VDDIO 3.0}
    }
} -result {Deck writer test on 3.3 V
vvddio vddio 0 dc 3.3
.control
option temp=25
wrdata w0.dat v(pad)
echo "ucpadmod done 0"
option temp=100
wrdata w1.dat v(pad)
echo "ucpadmod done 1"
.endc
.end
}

test decks-2.2 {fill fails on a field with no value} -body {
    ::ucpadmod::decks::fill $cases/decks_template.sp {VDDIO 3.3} {{TEMP 25 WAVE w0.dat}}
} -returnCodes error -match glob -result {*decks_template.sp: field TAG has no value}

test decks-2.3 {fill fails on a template without a corner block} -body {
    ::ucpadmod::decks::fill $cases/decks_noblock.sp {VDDIO 3.3} {{TEMP 25}}
} -returnCodes error -match glob -result {*decks_noblock.sp: no *@corner ... *@end block}

test decks-2.4 {fill fails on an empty corner list} -body {
    ::ucpadmod::decks::fill $cases/decks_template.sp {VDDIO 3.3} {}
} -returnCodes error -match glob -result {*decks_template.sp: no corner to simulate}

test decks-2.5 {fill fails on a missing template} -body {
    ::ucpadmod::decks::fill $scratch/absent.sp {} {{TEMP 25}}
} -returnCodes error -match glob -result {deck template not found: *absent.sp}

test decks-3.1 {two transitions give a rise and a fall each, end to start} -body {
    # Ramps 0.6 / 0.6 = 1 ns and 1.2 / 0.6 = 2 ns; windows 5.6 and 6.2 ns
    nanoseconds [::ucpadmod::decks::edges {0.6 1.2} window]
} -result {{rise 0.6 1.0000 1.0000 7.6000} {fall 0.6 7.6000 1.0000 14.2000} {rise 1.2 14.2000 2.0000 22.4000} {fall 1.2 22.4000 2.0000 30.6000}}

test decks-3.2 {a straight ramp of transition / 0.6 spends the transition from 20 to 80 %} -body {
    set edge [lindex [::ucpadmod::decks::edges {0.76} window] 0]
    format %.6f [expr {0.6 * [dict get $edge ramp] * 1e9}]
} -result 0.760000

test decks-4.1 {pwl holds each edge's ramp between the rails} -body {
    ::ucpadmod::decks::pwl [::ucpadmod::decks::edges {0.6 1.2} window]
} -result {0 0 1e-09 0 2e-09 1 7.6e-09 1 8.6e-09 0 1.42e-08 0 1.62e-08 1 2.24e-08 1 2.44e-08 0}

test decks-5.1 {instance maps ties and signals in port order} -body {
    ::ucpadmod::decks::instance $pad {OUT out PAD pad} {OUT VSSD PAD VDDIO AMUX VCCD}
} -result {xpad out 0 pad vddio nc_amux vccd demo_cell}

test decks-5.2 {a signal overrides a tie of the same port} -body {
    ::ucpadmod::decks::instance $pad {VCCD vccd_probe} {VDDIO VCCD}
} -result {xpad vddio vccd_probe demo_cell}

test decks-5.3 {a port neither tied nor driven fails} -body {
    ::ucpadmod::decks::instance $pad {OUT out} {OUT VSSD SLOW}
} -returnCodes error -result {port SLOW is neither tied nor driven}

test decks-5.4 {the real pad's instance covers every kit port, folded} -constraints kit -body {
    set real [::ucpadmod::pad::load pads/sky130_fd_io__top_gpiov2.tcl]
    set ports [::ucpadmod::pad::kit_ports $real]
    set text [::ucpadmod::decks::instance $real \
        [::ucpadmod::decks::mode_signals $real push_pull] $ports]
    set lines [split $text \n]
    set long [lmap line $lines {expr {[string length $line] > 80 ? $line : [continue]}}]
    set loose [lmap line [lrange $lines 1 end] {expr {[string match "+ *" $line] ? [continue] : $line}}]
    set words [regexp -all -inline {\S+} [string map {"\n+" " "} $text]]
    list [llength $lines] [expr {[llength $words] == [llength $ports] + 2}] $long $loose \
        [lindex $words [expr {1 + [lsearch -exact $ports PAD]}]] [lindex $words end]
} -result {4 1 {} {} pad sky130_fd_io__top_gpiov2}

test decks-6.1 {push_pull enabled drives DM 110 and OE_N low} -body {
    set signals [::ucpadmod::decks::mode_signals $pad push_pull]
    list [dict get $signals {DM[2]}] [dict get $signals {DM[1]}] [dict get $signals {DM[0]}] \
        [dict get $signals OE_N] [dict get $signals SLOW] [dict get $signals OUT] \
        [dict get $signals PAD] [dict get $signals IN]
} -result {vccd vccd 0 0 0 out pad in}

test decks-6.2 {push_pull disabled holds OE_N high} -body {
    dict get [::ucpadmod::decks::mode_signals $pad push_pull 0] OE_N
} -result vccd

test decks-6.3 {the bits of DM keep their order} -body {
    set signals [::ucpadmod::decks::mode_signals $pad slow_pull]
    list [dict get $signals {DM[2]}] [dict get $signals {DM[1]}] [dict get $signals {DM[0]}] \
        [dict get $signals SLOW]
} -result {0 vccd vccd vccd}

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

cleanupTests
