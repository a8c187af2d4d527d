# Deck writer

package provide ucpadmod::decks 1.0
package require ucpadmod::pad

namespace eval ::ucpadmod::decks {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Model section and corner factor of a process coordinate
proc ::ucpadmod::decks::section {process} {
    if {![string is double -strict $process] || $process < -1 || $process > 1} {
        error "process coordinate '$process' lies outside -1 to 1"
    }
    if {$process < 0} {
        return [list ss [expr {-double($process)}]]
    }
    return [list ff [expr {double($process)}]]
}

# Fill a deck template for a list of corners
proc ::ucpadmod::decks::fill {template fields corners} {
    if {![file readable $template]} {
        error "deck template not found: $template"
    }
    set f [open $template]
    set text [read $f]
    close $f
    if {![regexp {^(.*\n)\*@corner\n(.*\n)\*@end\n(.*)$} $text -> head block tail]} {
        error "$template: no *@corner ... *@end block"
    }
    if {![llength $corners]} {
        error "$template: no corner to simulate"
    }
    set body ""
    foreach corner $corners {
        append body [Subst $template $block [dict merge $fields $corner]]
    }
    set first [dict merge $fields [lindex $corners 0]]
    return "[Subst $template $head $first]$body[Subst $template $tail $first]"
}

proc ::ucpadmod::decks::Subst {template text fields} {
    set map {}
    dict for {key value} $fields {
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@([A-Z_]+)@} $text -> missing]} {
        error "$template: field $missing has no value"
    }
    return $text
}

# Instance line of the pad with ties and the given signal nodes; ports
# tied low go to the ground node given
proc ::ucpadmod::decks::instance {pad signals {ports {}} {ground 0}} {
    if {$ports eq ""} {
        set ports [::ucpadmod::pad::kit_ports $pad]
    }
    set ties [dict get $pad ties]
    set nodes {}
    foreach port $ports {
        if {[dict exists $signals $port]} {
            lappend nodes [dict get $signals $port]
        } elseif {[dict exists $ties $port]} {
            switch -- [dict get $ties $port value] {
                0 { lappend nodes $ground }
                vddio { lappend nodes vddio }
                vccd { lappend nodes vccd }
                open { lappend nodes nc_[string tolower $port] }
            }
        } else {
            error "port $port is neither tied nor driven"
        }
    }
    set line "xpad [join $nodes] [dict get $pad cell]"
    return [Fold $line]
}

# Split a long SPICE line with continuations
proc ::ucpadmod::decks::Fold {line} {
    set out ""
    set current ""
    foreach word [split $line " "] {
        if {[string length $current] + [string length $word] > 76 && $current ne ""} {
            append out $current \n
            set current "+ $word"
        } else {
            append current [expr {$current eq "" ? "" : " "}] $word
        }
    }
    return $out$current
}

# Signal nodes of a drive mode
proc ::ucpadmod::decks::mode_signals {pad mode {enabled 1}} {
    set settings [dict get $pad modes $mode]
    set dm [dict get $settings dm]
    set signals [dict create OUT out PAD pad IN in INP_DIS 0]
    dict set signals OE_N [expr {$enabled ? "0" : "vccd"}]
    foreach bit {2 1 0} {
        set value [string index $dm [expr {2 - $bit}]]
        dict set signals DM\[$bit\] [expr {$value ? "vccd" : "0"}]
    }
    dict set signals SLOW [expr {[dict get $settings slow] ? "vccd" : "0"}]
    return $signals
}

# Fraction of a raised cosine's length between its 20 % and 80 % points
proc ::ucpadmod::decks::cosine_fraction {} {
    # v = (1 - cos(pi t / T)) / 2 is at 20 % where cos(pi t / T) = 0.6,
    # and at 80 % as long before its end, so 1 - 2 acos(0.6) / pi = 0.40966
    return [expr {1.0 - 2.0 * acos(0.6) / acos(-1.0)}]
}

# Length of a raised-cosine edge whose 20 % to 80 % time is the transition
proc ::ucpadmod::decks::edge_length {transition} {
    if {![string is double -strict $transition] || $transition <= 0} {
        error "transition '$transition' is no positive number"
    }
    return [expr {$transition / [cosine_fraction]}]
}

# Points of a rising raised-cosine edge as {fraction share} pairs: the
# segments split the edge before, between and after its 20 % and 80 %
# points, so that those two are points of the PWL and its own 20 % to
# 80 % time is exactly the cosine's
proc ::ucpadmod::decks::cosine_shape {{segments 16}} {
    if {![string is integer -strict $segments] || $segments < 16} {
        error "a raised-cosine edge needs at least 16 segments, not '$segments'"
    }

    # Give the middle part its share of the segments, with the two outer
    # parts equal
    set pi [expr {acos(-1.0)}]
    set low [expr {acos(0.6) / $pi}]
    set high [expr {1.0 - $low}]
    set middle [expr {int(round($segments * [cosine_fraction]))}]
    if {($segments - $middle) % 2} {
        incr middle [expr {$segments * [cosine_fraction] > $middle ? 1 : -1}]
    }
    set outer [expr {($segments - $middle) / 2}]

    # Sample each part in equal steps
    set points [list 0.0 0.0]
    foreach {from to count} [list 0.0 $low $outer $low $high $middle $high 1.0 $outer] {
        for {set k 1} {$k <= $count} {incr k} {
            set f [expr {$from + ($to - $from) * $k / double($count)}]
            set share [expr {0.5 * (1.0 - cos($pi * $f))}]
            if {$k == $count} {
                set f $to
                set share [dict get [list $low 0.2 $high 0.8 1.0 1.0] $to]
            }
            lappend points $f $share
        }
    }
    return $points
}

# Edges in sequence: a rise and a fall for each transition
proc ::ucpadmod::decks::edges {transitions window} {
    set start 1e-9
    set edges {}
    foreach transition $transitions {
        foreach direction {rise fall} {
            set ramp [expr {[edge_length $transition] * 1e-9}]
            set length [expr {$ramp + [{*}$window $transition]}]
            lappend edges [dict create direction $direction transition $transition \
                start $start ramp $ramp end [expr {$start + $length}]]
            set start [expr {$start + $length}]
        }
    }
    return $edges
}

# PWL points of a 0-to-1 source of raised-cosine edges
proc ::ucpadmod::decks::pwl {edges {segments 16}} {
    set shape [cosine_shape $segments]
    set points [list 0 0]
    foreach edge $edges {
        set start [dict get $edge start]
        set length [dict get $edge ramp]
        set rise [expr {[dict get $edge direction] eq "rise"}]
        foreach {f share} $shape {
            lappend points [format %.12g [expr {$start + $f * $length}]] \
                [format %.12g [expr {$rise ? $share : 1.0 - $share}]]
        }
    }
    return [join $points " "]
}

# Fields common to every deck of a corner list
proc ::ucpadmod::decks::corner_fields {corners tag_prefix wave_prefix} {
    set result {}
    set direction ""
    set index 0
    foreach corner $corners {
        lassign [section [dict get $corner process]] name factor
        if {$direction eq ""} {
            set direction $name
        } elseif {$direction ne $name} {
            error "corners of one job must share a process direction"
        }
        lappend result [dict create PROCESS "alterparam corner_factor=$factor\nreset" \
            TEMP [dict get $corner temp] \
            VDDIO [dict get $corner vddio] VCCD [dict get $corner vccd] \
            HALF_VDDIO [expr {0.5 * [dict get $corner vddio]}] \
            HALF_VCCD [expr {0.5 * [dict get $corner vccd]}] \
            TAG $tag_prefix$index WAVE $wave_prefix$index.dat]
        incr index
    }
    return [list $direction $result]
}

# Path of the kit's combined model library
proc ::ucpadmod::decks::models {pad} {
    set path [file join $::env(PDK_ROOT) [dict get $pad kit] libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "model library not found: $path"
    }
    return $path
}

# Settings that ngspice needs before it reads the kit's models. Both
# compatibility modes bin the kit's transistors by the half-open rule,
# min <= W < max, where ngspice without one takes a bin whose closed range
# holds W, for a transistor on a bin edge often a neighbouring one. The
# HSPICE mode (hsa) also solves every DC sweep point from scratch; the
# Spectre mode (spe) starts each from the last.
proc ::ucpadmod::decks::spiceinit {folder {behaviour hsa}} {
    if {$behaviour ni {hsa spe}} {
        error "compatibility mode '$behaviour' is neither hsa nor spe"
    }
    file mkdir $folder
    set f [open [file join $folder .spiceinit] w]
    puts $f "set ngbehavior=$behaviour"
    puts $f "set ng_nomodcheck"
    close $f
}
