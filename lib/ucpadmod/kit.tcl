# Kit bench

package require Tcl 8.6
package require ucpadmod::libread 1.0
package provide ucpadmod::kit 1.0

namespace eval ::ucpadmod::kit {
    namespace export kit_path bench compare reduce median

    variable table_names {cell_rise cell_fall rise_transition fall_transition}

    # Allow this relative slack at our grid ends
    variable tolerance 1e-6
}

# Find the kit's gpiov2 Liberty file for a corner
proc ::ucpadmod::kit::kit_path {corner} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
        error "bad corner name '$corner'"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_io lib \
        sky130_fd_io__top_gpiov2_${corner}.lib]
    if {![file isfile $path]} {
        error "no kit Liberty file for corner $corner: $path"
    }
    return $path
}

# Read our Liberty file and the kit's, and compare them
proc ::ucpadmod::kit::bench {ours_path kit_path ties} {
    set ours [::ucpadmod::libread::arcs [::ucpadmod::libread::read $ours_path]]
    set kit [::ucpadmod::libread::arcs [::ucpadmod::libread::read $kit_path]]
    return [compare $ours $kit $ties]
}

# Take the median; for an even count the mean of the middle pair
proc ::ucpadmod::kit::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "median of an empty list"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Reduce a when string to its literals under the tied ports
#
# Returns {1 literals} with the literals sorted, or {0 {}} when a literal
# contradicts a tie, or the same port appears with both polarities, so the
# condition can never hold on this pad.
proc ::ucpadmod::kit::reduce {when ties} {
    # Refuse what a plain conjunction cannot hold
    if {[regexp {!\s*\(} $when] || [regexp {[|+^*']} $when]} {
        error "when \"$when\" is not a conjunction of literals"
    }
    set text [string trim [string map {( " " ) " "} $when]]
    if {$text eq ""} {
        return [list 1 {}]
    }

    set literals {}
    set polarity {}
    foreach term [split $text &] {
        set term [string trim $term]
        if {![regexp {^(!?)\s*([A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)$} $term \
                -> negation port]} {
            error "when \"$when\" is not a conjunction of literals"
        }
        set value [expr {$negation eq "" ? 1 : 0}]

        # Drop a literal that repeats a tie; a contradiction drops the arc
        if {[dict exists $ties $port]} {
            if {[dict get $ties $port] != $value} {
                return [list 0 {}]
            }
            continue
        }
        if {[dict exists $polarity $port] && [dict get $polarity $port] != $value} {
            return [list 0 {}]
        }
        dict set polarity $port $value
        lappend literals "$negation$port"
    }
    return [list 1 [lsort -unique $literals]]
}

# Check an arc as read by libread::arcs
proc ::ucpadmod::kit::CheckArc {arc what} {
    variable table_names
    if {[catch {dict size $arc}]} {
        error "$what is not a dict"
    }
    foreach key {pin related_pin timing_type when tables} {
        if {![dict exists $arc $key]} {
            error "$what has no $key"
        }
    }
    set what "$what ([dict get $arc pin] from [dict get $arc related_pin])"
    if {[catch {dict size [dict get $arc tables]}]} {
        error "$what: tables is not a dict"
    }
    dict for {name table} [dict get $arc tables] {
        if {$name ni $table_names} {
            error "$what: unknown table $name"
        }
        CheckTable $table "$what $name"
    }
    return $what
}

# Check indices, shape and numbers of one table
proc ::ucpadmod::kit::CheckTable {table what} {
    if {[catch {dict size $table}]} {
        error "$what is not a dict"
    }
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            error "$what has no $key"
        }
    }
    foreach key {index_1 index_2} {
        set index [dict get $table $key]
        if {![llength $index]} {
            error "$what: $key is empty"
        }
        foreach value $index {
            Finite $value "$what $key"
        }
        foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
            if {!($b > $a)} {
                error "$what: $key is not strictly ascending"
            }
        }
    }
    set values [dict get $table values]
    if {[llength $values] != [llength [dict get $table index_1]]} {
        error "$what: [llength $values] rows for\
            [llength [dict get $table index_1]] index_1 entries"
    }
    foreach row $values {
        if {[llength $row] != [llength [dict get $table index_2]]} {
            error "$what: a row has [llength $row] entries for\
                [llength [dict get $table index_2]] index_2 entries"
        }
        foreach value $row {
            Finite $value "$what values"
        }
    }
}

# Demand a finite number
proc ::ucpadmod::kit::Finite {value what} {
    if {![string is double -strict $value] || [catch {expr {$value - $value}} zero]
        || $zero != 0} {
        error "$what: '$value' is not a finite number"
    }
}

# Clamp x into an axis when it lies within the tolerance, else return {}
proc ::ucpadmod::kit::Inside {x axis} {
    variable tolerance
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {$x < $low - $tolerance * abs($low) || $x > $high + $tolerance * abs($high)} {
        return {}
    }
    return [expr {min(max($x, $low), $high)}]
}

# Compare our arcs with the kit's at the kit's own index points
proc ::ucpadmod::kit::compare {ours kit ties} {
    variable table_names

    # Check the ties
    if {[catch {dict size $ties}]} {
        error "ties is not a dict"
    }
    dict for {port value} $ties {
        if {$value ni {0 1}} {
            error "tie of $port is '$value', not 0 or 1"
        }
    }

    # File the kit arcs that can hold under the ties
    set kit_arcs {}
    set n 0
    foreach arc $kit {
        CheckArc $arc "kit arc $n"
        incr n
        lassign [reduce [dict get $arc when] $ties] applies literals
        if {!$applies} {
            continue
        }
        set key [list [dict get $arc pin] [dict get $arc related_pin] \
            [dict get $arc timing_type] $literals]
        dict lappend kit_arcs $key $arc
    }

    # Match each of our arcs and compare the shared tables
    set errors {}
    set worst {}
    set matched {}
    set unmatched {}
    set n 0
    foreach arc $ours {
        set what [CheckArc $arc "our arc $n"]
        incr n
        lassign [reduce [dict get $arc when] $ties] applies literals
        set key [list [dict get $arc pin] [dict get $arc related_pin] \
            [dict get $arc timing_type] $literals]
        if {!$applies || ![dict exists $kit_arcs $key]} {
            lappend unmatched $arc
            continue
        }
        set candidates [dict get $kit_arcs $key]
        if {[llength $candidates] > 1} {
            error "$what: [llength $candidates] kit arcs match, with when\
                [join [lmap candidate $candidates {
                    format \"%s\" [dict get $candidate when]}] {, }]"
        }
        set reference [lindex $candidates 0]

        set compared {}
        set count 0
        foreach name $table_names {
            if {![dict exists $arc tables $name]
                || ![dict exists $reference tables $name]} {
                continue
            }
            set table [dict get $arc tables $name]
            set kit_table [dict get $reference tables $name]
            lappend compared $name

            # Read our table at every kit point inside our grid
            set r 0
            foreach x1 [dict get $kit_table index_1] {
                set row [lindex [dict get $kit_table values] $r]
                incr r
                set y1 [Inside $x1 [dict get $table index_1]]
                if {$y1 eq ""} {
                    continue
                }
                foreach x2 [dict get $kit_table index_2] kit_value $row {
                    set y2 [Inside $x2 [dict get $table index_2]]
                    if {$y2 eq ""} {
                        continue
                    }
                    if {$kit_value == 0} {
                        error "$what $name: kit value is 0 at ($x1, $x2),\
                            the relative error is undefined"
                    }
                    set value [::ucpadmod::libread::lookup $table $y1 $y2]
                    set deviation [expr {abs($value - $kit_value) / abs($kit_value) * 100.0}]
                    lappend errors $deviation
                    incr count
                    if {$worst eq "" || $deviation > [dict get $worst error_pct]} {
                        set worst [dict create error_pct $deviation \
                            pin [dict get $arc pin] \
                            related_pin [dict get $arc related_pin] \
                            timing_type [dict get $arc timing_type] \
                            when [dict get $arc when] table $name \
                            index_1 $x1 index_2 $x2 ours $value kit $kit_value]
                    }
                }
            }
        }
        lappend matched [dict create pin [dict get $arc pin] \
            related_pin [dict get $arc related_pin] \
            timing_type [dict get $arc timing_type] when [dict get $arc when] \
            kit_when [dict get $reference when] tables $compared count $count]
    }

    # Refuse a partial or empty comparison
    if {[llength $unmatched]} {
        error "no kit arc matches [join [lmap arc $unmatched {
            format "%s from %s (%s, when \"%s\")" [dict get $arc pin] \
                [dict get $arc related_pin] [dict get $arc timing_type] \
                [dict get $arc when]}] {; }]"
    }
    if {![llength $errors]} {
        error "nothing compared: no kit index point lies inside our tables"
    }

    return [dict create median_error_pct [median $errors] count [llength $errors] \
        worst $worst matched $matched unmatched_ours $unmatched]
}
