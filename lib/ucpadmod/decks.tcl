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

# Instance line of the pad with ties and the given signal nodes
proc ::ucpadmod::decks::instance {pad signals {ports {}}} {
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
                0 { lappend nodes 0 }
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

# Edges in sequence: a rise and a fall for each transition
proc ::ucpadmod::decks::edges {transitions window} {
    set start 1e-9
    set edges {}
    foreach transition $transitions {
        foreach direction {rise fall} {
            set ramp [expr {$transition * 1e-9 / 0.6}]
            set length [expr {$ramp + [{*}$window $transition]}]
            lappend edges [dict create direction $direction transition $transition \
                start $start ramp $ramp end [expr {$start + $length}]]
            set start [expr {$start + $length}]
        }
    }
    return $edges
}

# PWL points of a 0-to-1 ramp source for a list of edges
proc ::ucpadmod::decks::pwl {edges} {
    set points [list 0 0]
    foreach edge $edges {
        set start [dict get $edge start]
        set stop [expr {$start + [dict get $edge ramp]}]
        if {[dict get $edge direction] eq "rise"} {
            lappend points [format %.9g $start] 0 [format %.9g $stop] 1
        } else {
            lappend points [format %.9g $start] 1 [format %.9g $stop] 0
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

# Settings that ngspice needs before it reads the kit's models
proc ::ucpadmod::decks::spiceinit {folder} {
    file mkdir $folder
    set f [open [file join $folder .spiceinit] w]
    puts $f "set ngbehavior=hsa"
    puts $f "set ng_nomodcheck"
    close $f
}
