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
package require ucpadmod::measure

# Make a scratch folder
set scratch build/test-tmp/decks
file delete -force $scratch
file mkdir $scratch

set cases tests/cases

# Check the kit, whose netlist the real pad's instance reads
source [file join $root tests tools.tcl]

test decks-0.1 {the sky130A kit is readable} -body {
    need_kit
} -result {}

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
    # Edges 0.6 / 0.409666 = 1.4646 ns and 2.9292 ns; windows 5.6 and 6.2 ns
    nanoseconds [::ucpadmod::decks::edges {0.6 1.2} window]
} -result {{rise 0.6 1.0000 1.4646 8.0646} {fall 0.6 8.0646 1.4646 15.1292} {rise 1.2 15.1292 2.9292 24.2584} {fall 1.2 24.2584 2.9292 33.3877}}

test decks-3.2 {a raised cosine spends 0.40966 of its length from 20 to 80 %} -body {
    format %.6f [::ucpadmod::decks::cosine_fraction]
} -result 0.409666

test decks-3.3 {a transition that is no positive number fails} -body {
    lmap transition {0 -0.1 fast} {
        catch {::ucpadmod::decks::edge_length $transition} message
        set message
    }
} -result {{transition '0' is no positive number} {transition '-0.1' is no positive number} {transition 'fast' is no positive number}}

# Times at which the PWL of a list of edges crosses a level, in ns from each edge's start
proc crossings {edges level} {
    set points [::ucpadmod::decks::pwl $edges]
    set time {}
    set value {}
    foreach {t v} $points {
        lappend time $t
        lappend value $v
    }
    lmap edge $edges {
        set start [dict get $edge start]
        set t [::ucpadmod::measure::crossing $time $value $level [dict get $edge direction] \
            $start [expr {$start + [dict get $edge ramp]}]]
        format %.9f [expr {($t - $start) * 1e9}]
    }
}

test decks-4.1 {the 20 % and 80 % crossings of rising edges at three indices, by hand} -body {
    # T = index / 0.409666, and the cosine is at 20 % at acos(0.6) / pi = 0.295167 of T:
    # 0.01 ns: T 0.024410157, 20 % at 0.007205079, 80 % at 0.017205079
    # 0.76 ns: T 1.855171952, 20 % at 0.547585976, 80 % at 1.307585976
    # 1.5 ns: T 3.661523590, 20 % at 1.080761795, 80 % at 2.580761795
    set edges {}
    foreach edge [::ucpadmod::decks::edges {0.01 0.76 1.5} window] {
        if {[dict get $edge direction] eq "rise"} {
            lappend edges $edge
        }
    }
    list [crossings $edges 0.2] [crossings $edges 0.8] [nanoseconds $edges]
} -result {{0.007205079 0.547585976 1.080761795} {0.017205079 1.307585976 2.580761795} {{rise 0.01 1.0000 0.0244 6.0344} {rise 0.76 11.0688 1.8552 18.6840} {rise 1.5 26.2992 3.6615 36.4607}}}

test decks-4.2 {a falling edge crosses 80 % and 20 % as a rising one crosses 20 % and 80 %} -body {
    set edges [lrange [::ucpadmod::decks::edges {0.76} window] 1 1]
    list [crossings $edges 0.8] [crossings $edges 0.2]
} -result {0.547585976 1.307585976}

test decks-4.3 {sixteen segments lie on the cosine, two of their points at 20 % and 80 %} -body {
    set shape [::ucpadmod::decks::cosine_shape 16]
    set off 0.0
    set previous -1
    set rising 1
    foreach {f share} $shape {
        set off [expr {max($off, abs($share - 0.5 * (1 - cos(acos(-1) * $f))))}]
        if {$f <= $previous} {
            set rising 0
        }
        set previous $f
    }
    list [expr {[llength $shape] / 2 - 1}] [expr {$off < 1e-12}] $rising \
        [lsearch -exact $shape 0.2] [lsearch -exact $shape 0.8] [lrange $shape 0 1] [lrange $shape end-1 end]
} -result {16 1 1 11 23 {0.0 0.0} {1.0 1.0}}

test decks-4.4 {a segment count of 15 fails} -body {
    ::ucpadmod::decks::cosine_shape 15
} -returnCodes error -result {a raised-cosine edge needs at least 16 segments, not '15'}

test decks-4.5 {seventeen segments keep the 20 % and 80 % points} -body {
    set shape [::ucpadmod::decks::cosine_shape 17]
    list [expr {[llength $shape] / 2 - 1}] [expr {[lsearch -exact $shape 0.2] > 0}] \
        [expr {[lsearch -exact $shape 0.8] > 0}]
} -result {17 1 1}

test decks-4.6 {the PWL starts at 0 and holds each edge's level until the next} -body {
    set points [::ucpadmod::decks::pwl [::ucpadmod::decks::edges {0.6 1.2} window]]
    list [llength $points] [lrange $points 0 3] [lrange $points 34 37] [lrange $points end-1 end]
} -result {138 {0 0 1e-09 0} {2.4646094361e-09 1 8.0646094361e-09 1} {2.71876566166e-08 0}}

test decks-4.7 {signoff's waveform is the decks' edge} -body {
    # The configuration gives signoff the same shape, at nine digits
    set f [open signoff/gpiov2.toml]
    set text [read $f]
    close $f
    if {![regexp {(?n)^waveform = \[(.*)\]$} $text -> given]} {
        error "signoff/gpiov2.toml has no waveform line"
    }
    set expected [lmap {f share} [::ucpadmod::decks::cosine_shape] {
        format {[%.9g, %.9g]} $f $share
    }]
    expr {$given eq [join $expected {, }] ? "same" : "differs: $given"}
} -result same

test decks-5.1 {instance maps ties and signals in port order} -body {
    ::ucpadmod::decks::instance $pad {OUT out PAD pad} {OUT VSSD PAD VDDIO AMUX VCCD}
} -result {xpad out 0 pad vddio nc_amux vccd demo_cell}

test decks-5.2 {a signal overrides a tie of the same port} -body {
    ::ucpadmod::decks::instance $pad {VCCD vccd_probe} {VDDIO VCCD}
} -result {xpad vddio vccd_probe demo_cell}

test decks-5.3 {a port neither tied nor driven fails} -body {
    ::ucpadmod::decks::instance $pad {OUT out} {OUT VSSD SLOW}
} -returnCodes error -result {port SLOW is neither tied nor driven}

test decks-5.4 {the real pad's instance covers every kit port, folded} -body {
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
