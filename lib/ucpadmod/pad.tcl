# Pad description loader

package provide ucpadmod::pad 1.0

namespace eval ::ucpadmod::pad {
    variable keys {cell kit library cthresh}
}

# Read a pad description into a dict
proc ::ucpadmod::pad::load {path} {
    if {![file readable $path]} {
        error "pad description not found: $path"
    }
    set interp [interp create -safe]
    set pad [dict create ports {} ties {} modes {} grids {} costs {} esd_map {} path $path]
    interp alias $interp cell {} ::ucpadmod::pad::Scalar pad cell
    interp alias $interp kit {} ::ucpadmod::pad::Scalar pad kit
    interp alias $interp library {} ::ucpadmod::pad::Scalar pad library
    interp alias $interp cthresh {} ::ucpadmod::pad::Scalar pad cthresh
    interp alias $interp port {} ::ucpadmod::pad::Port pad
    interp alias $interp tie {} ::ucpadmod::pad::Tie pad
    interp alias $interp mode {} ::ucpadmod::pad::Mode pad
    interp alias $interp grid {} ::ucpadmod::pad::Grid pad
    interp alias $interp cost {} ::ucpadmod::pad::Cost pad
    interp alias $interp esd_map {} ::ucpadmod::pad::Esd pad
    set f [open $path]
    set body [read $f]
    close $f
    set code [catch {interp eval $interp $body} message]
    interp delete $interp
    if {$code} {
        error "$path: $message"
    }

    # Check completeness
    foreach key {cell kit library cthresh} {
        if {![dict exists $pad $key]} {
            error "$path: missing '$key'"
        }
    }
    foreach key {ports ties modes grids esd_map} {
        if {[dict size [dict get $pad $key]] == 0} {
            error "$path: no '$key' given"
        }
    }
    return $pad
}

proc ::ucpadmod::pad::Scalar {var key value} {
    upvar 1 $var pad
    if {[dict exists $pad $key]} {
        error "'$key' given twice"
    }
    dict set pad $key $value
}

proc ::ucpadmod::pad::Port {var name direction domain use {bus {}}} {
    upvar 1 $var pad
    if {$direction ni {input output inout}} {
        error "port $name: direction '$direction' is none of input, output, inout"
    }
    if {[dict exists $pad ports $name] || [dict exists $pad ties $name]} {
        error "port $name already described"
    }
    dict set pad ports $name [dict create direction $direction domain $domain use $use bus $bus]
}

proc ::ucpadmod::pad::Tie {var name value use} {
    upvar 1 $var pad
    if {$value ni {0 vddio vccd open}} {
        error "tie $name: value '$value' is none of 0, vddio, vccd, open"
    }
    if {[dict exists $pad ties $name] || [dict exists $pad ports $name]} {
        error "tie $name: port already described"
    }
    dict set pad ties $name [dict create value $value use $use]
}

proc ::ucpadmod::pad::Mode {var name settings} {
    upvar 1 $var pad
    foreach key {dm slow class model_type when confirmed} {
        if {![dict exists $settings $key]} {
            error "mode $name: missing '$key'"
        }
    }
    if {![regexp {^[01]{3}$} [dict get $settings dm]]} {
        error "mode $name: dm '[dict get $settings dm]' is not three bits"
    }
    dict set pad modes $name $settings
}

proc ::ucpadmod::pad::Grid {var name axes} {
    upvar 1 $var pad
    dict for {axis values} $axes {
        if {[llength $values] < 2} {
            error "grid $name: axis $axis needs two points or more"
        }
        set last ""
        foreach v $values {
            if {![string is double -strict $v] || $v <= 0} {
                error "grid $name: axis $axis: '$v' is no positive number"
            }
            if {$last ne "" && $v <= $last} {
                error "grid $name: axis $axis is not strictly ascending"
            }
            set last $v
        }
    }
    dict set pad grids $name $axes
}

proc ::ucpadmod::pad::Cost {var name text} {
    upvar 1 $var pad
    dict set pad costs $name $text
}

proc ::ucpadmod::pad::Esd {var from to count} {
    upvar 1 $var pad
    if {![string is integer -strict $count] || $count < 0} {
        error "esd_map: count '$count' is no whole number"
    }
    dict set pad esd_map [dict create from $from to $to count $count]
}

# Supply values of one corner, by port name
proc ::ucpadmod::pad::levels {pad corner} {
    set result {}
    dict for {name tie} [dict get $pad ties] {
        set value [dict get $tie value]
        switch -- $value {
            0 { dict set result $name 0.0 }
            vddio { dict set result $name [dict get $corner vddio] }
            vccd { dict set result $name [dict get $corner vccd] }
            open { dict set result $name open }
        }
    }
    return $result
}

# Port order of the kit's schematic subcircuit
proc ::ucpadmod::pad::kit_ports {pad} {
    set path [file join $::env(PDK_ROOT) [dict get $pad kit] libs.ref \
        [dict get $pad library] spice [dict get $pad library].spice]
    if {![file readable $path]} {
        error "kit netlist not found: $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set cell [dict get $pad cell]
    set pattern "(?ni)^\\.subckt\\s+$cell\\s+(\[^\\n\]*(?:\\n\\+\[^\\n\]*)*)"
    if {![regexp $pattern $text -> ports]} {
        error "subcircuit $cell not found in $path"
    }
    return [regexp -all -inline {\S+} [string map {"\n+" " "} $ports]]
}
