# Liberty writer

package require Tcl 8.6
package provide ucpadmod::liberty 1.0

namespace eval ::ucpadmod::liberty {
    namespace export write

    variable library_keys {library generator corner voltages cell pins arcs area driver_waveform}
    variable required_library_keys {library generator corner voltages cell pins arcs}
    variable required_corner_keys {name process vccd temp}

    # List the pin attributes and their formats
    variable pin_formats {
        direction name
        capacitance number
        rise_capacitance number
        fall_capacitance number
        max_capacitance number
        max_transition number
        function string
        three_state string
        is_pad boolean
        related_power_pin name
        related_ground_pin name
    }

    variable table_names {cell_rise cell_fall rise_transition fall_transition}
    variable arc_keys {pin related_pin timing_type timing_sense when index_1 index_2
        cell_rise cell_fall rise_transition fall_transition}
}

# Write a library dict as a Liberty file
#
# Everything is checked before the file is opened, and the text goes to a
# temporary file beside the target that is renamed at the end, so a failed
# call leaves no file and no half-written one.
proc ::ucpadmod::liberty::write {path lib} {
    set lines [Render [Check $lib]]

    set temporary "$path.[pid].tmp"
    try {
        set channel [open $temporary w]
        try {
            fconfigure $channel -translation lf -encoding utf-8
            puts $channel [join $lines \n]
        } finally {
            close $channel
        }
        file rename -force -- $temporary $path
    } on error {message options} {
        file delete -- $temporary
        return -options $options $message
    }
    return $path
}

# Format a number with seven significant digits
proc ::ucpadmod::liberty::Number {value what} {
    if {![string is double -strict $value] || [catch {expr {$value - $value}} zero]
        || $zero != 0} {
        error "$what: '$value' is not a finite number"
    }
    return [format %.7g $value]
}

# Quote a name unless it is a plain identifier
proc ::ucpadmod::liberty::Name {name} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        return $name
    }
    return "\"$name\""
}

# Demand keys of a dict
proc ::ucpadmod::liberty::Require {dictionary keys what} {
    if {[catch {dict size $dictionary}]} {
        error "$what is not a dict"
    }
    foreach key $keys {
        if {![dict exists $dictionary $key]} {
            error "$what: missing key '$key'"
        }
    }
}

# Refuse keys outside a known set
proc ::ucpadmod::liberty::Known {dictionary keys what} {
    foreach key [dict keys $dictionary] {
        if {$key ni $keys} {
            error "$what: unknown key '$key'"
        }
    }
}

# Format an index and check that it ascends strictly
#
# The check runs on the formatted numbers: two points closer than seven
# digits would print equal and make the table unreadable.
proc ::ucpadmod::liberty::Index {values what} {
    if {[llength $values] == 0} {
        error "$what is empty"
    }
    set formatted {}
    foreach value $values {
        lappend formatted [Number $value $what]
    }
    foreach a [lrange $formatted 0 end-1] b [lrange $formatted 1 end] {
        if {!($b > $a)} {
            error "$what is not strictly ascending ($a, $b)"
        }
    }
    return $formatted
}

# Check a library dict and return it with all numbers formatted
proc ::ucpadmod::liberty::Check {lib} {
    set lib [CheckLibrary $lib]
    lassign [CheckPins [dict get $lib pins] [dict get $lib voltages]] pins pin_names bit_names
    dict set lib pins $pins
    dict set lib arcs [CheckArcs [dict get $lib arcs] $pins $pin_names $bit_names]
    if {[dict exists $lib driver_waveform]} {
        dict set lib driver_waveform [CheckWaveform [dict get $lib driver_waveform]]
    }
    return $lib
}

# Check the library keys, the corner and the supplies, formatting their numbers
proc ::ucpadmod::liberty::CheckLibrary {lib} {
    variable library_keys
    variable required_library_keys
    variable required_corner_keys

    # Check the library keys
    Require $lib $required_library_keys library
    Known $lib $library_keys library
    foreach key {library cell} {
        if {[string trim [dict get $lib $key]] eq ""} {
            error "library: $key is empty"
        }
    }
    set generator [dict get $lib generator]
    if {[string first \n $generator] >= 0 || [string first */ $generator] >= 0} {
        error "library: generator must be one line without '*/'"
    }
    if {[dict exists $lib area]} {
        dict set lib area [Number [dict get $lib area] area]
    }

    # Check the corner
    set corner [dict get $lib corner]
    Require $corner $required_corner_keys corner
    if {![regexp {^[A-Za-z0-9_]+$} [dict get $corner name]]} {
        error "corner: name '[dict get $corner name]' is not a plain identifier"
    }
    foreach key {process vccd temp vddio} {
        if {[dict exists $corner $key]} {
            dict set corner $key [Number [dict get $corner $key] "corner $key"]
        }
    }
    dict set lib corner $corner

    # Check the supplies
    set voltages {}
    if {[catch {dict size [dict get $lib voltages]}] || ![dict size [dict get $lib voltages]]} {
        error "voltages: expected a non-empty dict of supply and voltage"
    }
    dict for {supply voltage} [dict get $lib voltages] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $supply]} {
            error "voltages: '$supply' is not a plain identifier"
        }
        dict set voltages $supply [Number $voltage "voltage of $supply"]
    }
    dict set lib voltages $voltages
    return $lib
}

# Check the pins against the supplies: the formatted pins, the pin names
# and the bus bit names that an arc may use
proc ::ucpadmod::liberty::CheckPins {pin_list voltages} {
    variable pin_formats

    set pins {}
    set pin_names {}
    set bit_names {}
    foreach pin $pin_list {
        Require $pin {name direction} pin
        set name [dict get $pin name]
        Known $pin [concat name bus [dict keys $pin_formats]] "pin $name"
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "pin '$name' is not a plain identifier"
        }
        if {$name in $pin_names} {
            error "pin $name is given twice"
        }
        if {[dict get $pin direction] ni {input output inout internal}} {
            error "pin $name: bad direction '[dict get $pin direction]'"
        }
        dict for {key format} $pin_formats {
            if {![dict exists $pin $key]} {
                continue
            }
            set value [dict get $pin $key]
            switch -- $format {
                number {
                    dict set pin $key [Number $value "pin $name $key"]
                }
                boolean {
                    if {![string is boolean -strict $value]} {
                        error "pin $name: $key '$value' is not a boolean"
                    }
                    dict set pin $key [expr {$value ? "true" : "false"}]
                }
                string {
                    if {[string first \" $value] >= 0} {
                        error "pin $name: $key must not contain a quote"
                    }
                }
            }
        }
        foreach key {related_power_pin related_ground_pin} {
            if {[dict exists $pin $key] && ![dict exists $voltages [dict get $pin $key]]} {
                error "pin $name: $key '[dict get $pin $key]' is not in voltages"
            }
        }
        lappend pin_names $name
        if {[dict exists $pin bus]} {
            set range [dict get $pin bus]
            if {[llength $range] != 2
                || ![string is integer -strict [lindex $range 0]]
                || ![string is integer -strict [lindex $range 1]]
                || [lindex $range 0] < 0 || [lindex $range 1] < 0} {
                error "pin $name: bus must be {from to} with whole numbers"
            }
            lassign $range from to
            set step [expr {$from >= $to ? -1 : 1}]
            for {set bit $from} {$bit != $to + $step} {incr bit $step} {
                lappend bit_names "$name\[$bit\]"
            }
        }
        lappend pins $pin
    }
    return [list $pins $pin_names $bit_names]
}

# Check the arcs and their tables against the checked pins, formatting
# every index and entry
proc ::ucpadmod::liberty::CheckArcs {arc_list pins pin_names bit_names} {
    variable table_names
    variable arc_keys

    set arcs {}
    set n 0
    foreach arc $arc_list {
        set what "arc $n"
        Require $arc {pin related_pin timing_type} $what
        Known $arc $arc_keys $what
        set what "arc $n ([dict get $arc pin] from [dict get $arc related_pin])"
        if {[dict get $arc pin] ni [concat $pin_names $bit_names]
            || [dict get $arc pin] in [Buses $pins]} {
            error "$what: pin is not a pin or a bus bit of the cell"
        }
        if {[dict get $arc related_pin] ni [concat $pin_names $bit_names]} {
            error "$what: related_pin is not a pin of the cell"
        }
        set present {}
        foreach table $table_names {
            if {[dict exists $arc $table]} {
                lappend present $table
            }
        }
        if {![llength $present]} {
            error "$what: no table"
        }
        Require $arc {index_1 index_2} $what
        set index_1 [Index [dict get $arc index_1] "$what index_1"]
        set index_2 [Index [dict get $arc index_2] "$what index_2"]
        dict set arc index_1 $index_1
        dict set arc index_2 $index_2
        foreach table $present {
            set rows [dict get $arc $table]
            if {[llength $rows] != [llength $index_1]} {
                error "$what $table: [llength $rows] rows for\
                    [llength $index_1] index_1 entries"
            }
            set formatted {}
            set r 0
            foreach row $rows {
                if {[llength $row] != [llength $index_2]} {
                    error "$what $table: row $r has [llength $row] entries for\
                        [llength $index_2] index_2 entries"
                }
                set numbers {}
                foreach value $row {
                    lappend numbers [Number $value "$what $table row $r"]
                }
                lappend formatted $numbers
                incr r
            }
            dict set arc $table $formatted
        }
        foreach key {when timing_type timing_sense} {
            if {[dict exists $arc $key] && [string first \" [dict get $arc $key]] >= 0} {
                error "$what: $key must not contain a quote"
            }
        }
        lappend arcs $arc
        incr n
    }
    return $arcs
}

# Check the driver waveform: times of each share of the swing, rising
# with the share, for each input transition
proc ::ucpadmod::liberty::CheckWaveform {waveform} {
    set what "driver_waveform"
    Require $waveform {name index_1 index_2 values} $what
    Known $waveform {name index_1 index_2 values} $what
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $waveform name]]} {
        error "$what: name '[dict get $waveform name]' is not a plain identifier"
    }
    set index_1 [Index [dict get $waveform index_1] "$what index_1"]
    set index_2 [Index [dict get $waveform index_2] "$what index_2"]
    if {[lindex $index_2 0] != 0 || [lindex $index_2 end] != 1} {
        error "$what: index_2 must run from 0 to 1"
    }
    set rows [dict get $waveform values]
    if {[llength $rows] != [llength $index_1]} {
        error "$what: [llength $rows] rows for [llength $index_1] index_1 entries"
    }
    set formatted {}
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "$what: a row has [llength $row] entries for [llength $index_2] index_2 entries"
        }
        lappend formatted [Index $row "$what row"]
    }
    return [dict create name [dict get $waveform name] \
        index_1 $index_1 index_2 $index_2 values $formatted]
}

# List the bus pins
proc ::ucpadmod::liberty::Buses {pins} {
    set buses {}
    foreach pin $pins {
        if {[dict exists $pin bus]} {
            lappend buses [dict get $pin name]
        }
    }
    return $buses
}

# Render a timing group
proc ::ucpadmod::liberty::Timing {arc indent} {
    variable table_names
    set lines {}
    set more "$indent  "
    lappend lines "${indent}timing () \{"
    lappend lines "${more}related_pin : \"[dict get $arc related_pin]\" ;"
    lappend lines "${more}timing_type : [dict get $arc timing_type] ;"
    if {[dict exists $arc timing_sense] && [dict get $arc timing_sense] ne ""} {
        lappend lines "${more}timing_sense : [dict get $arc timing_sense] ;"
    }
    if {[dict exists $arc when] && [string trim [dict get $arc when]] ne ""} {
        lappend lines "${more}when : \"[dict get $arc when]\" ;"
    }
    set index_1 [dict get $arc index_1]
    set index_2 [dict get $arc index_2]
    set template [Template $arc]
    foreach table $table_names {
        if {![dict exists $arc $table]} {
            continue
        }
        set inner "$more  "
        lappend lines "${more}$table ($template) \{"
        lappend lines "${inner}index_1 (\"[join $index_1 {, }]\") ;"
        lappend lines "${inner}index_2 (\"[join $index_2 {, }]\") ;"
        set rows {}
        foreach row [dict get $arc $table] {
            lappend rows "\"[join $row {, }]\""
        }
        set lead "${inner}values ("
        set pad [string repeat " " [string length $lead]]
        lappend lines "$lead[join $rows ", \\\n$pad"]) ;"
        lappend lines "${more}\}"
    }
    lappend lines "${indent}\}"
    return $lines
}

# Name the template of a table shape
proc ::ucpadmod::liberty::Template {arc} {
    return "delay_template_[llength [dict get $arc index_1]]x[llength [dict get $arc index_2]]"
}

# Render the attributes of a pin, bus or bit
proc ::ucpadmod::liberty::PinAttributes {pin indent keys} {
    variable pin_formats
    set lines {}
    foreach key $keys {
        if {![dict exists $pin $key]} {
            continue
        }
        set value [dict get $pin $key]
        if {[dict get $pin_formats $key] eq "string"} {
            set value "\"$value\""
        }
        lappend lines "$indent$key : $value ;"
    }
    return $lines
}

# Render a checked library dict
proc ::ucpadmod::liberty::Render {lib} {
    variable pin_formats
    set corner [dict get $lib corner]
    set name [dict get $corner name]
    set lines {}

    # Say where the file comes from
    lappend lines "/*"
    lappend lines " * Generated by ucpadmod; edits are lost when it runs again."
    lappend lines " * Generator: [dict get $lib generator]"
    lappend lines " */"

    # Write units, thresholds and nominal conditions
    lappend lines "library ([Name [dict get $lib library]]) \{"
    foreach line {
        {delay_model : table_lookup ;}
        {time_unit : "1ns" ;}
        {voltage_unit : "1V" ;}
        {current_unit : "1mA" ;}
        {pulling_resistance_unit : "1kohm" ;}
        {leakage_power_unit : "1nW" ;}
        {capacitive_load_unit (1, pf) ;}
        {input_threshold_pct_rise : 50 ;}
        {input_threshold_pct_fall : 50 ;}
        {output_threshold_pct_rise : 50 ;}
        {output_threshold_pct_fall : 50 ;}
        {slew_lower_threshold_pct_rise : 20 ;}
        {slew_lower_threshold_pct_fall : 20 ;}
        {slew_upper_threshold_pct_rise : 80 ;}
        {slew_upper_threshold_pct_fall : 80 ;}
        {slew_derate_from_library : 1 ;}
        {bus_naming_style : "%s[%d]" ;}
    } {
        lappend lines "  $line"
    }
    lappend lines "  nom_process : [dict get $corner process] ;"
    lappend lines "  nom_temperature : [dict get $corner temp] ;"
    lappend lines "  nom_voltage : [dict get $corner vccd] ;"

    # Map the supplies
    dict for {supply voltage} [dict get $lib voltages] {
        lappend lines "  voltage_map ($supply, $voltage) ;"
    }

    # Name the one operating condition
    lappend lines "  operating_conditions ($name) \{"
    lappend lines "    process : [dict get $corner process] ;"
    lappend lines "    temperature : [dict get $corner temp] ;"
    lappend lines "    voltage : [dict get $corner vccd] ;"
    lappend lines "  \}"
    lappend lines "  default_operating_conditions : $name ;"

    # Declare one template per table shape
    set shapes {}
    foreach arc [dict get $lib arcs] {
        set template [Template $arc]
        if {[dict exists $shapes $template]} {
            continue
        }
        dict set shapes $template 1
        set counts {}
        foreach axis {index_1 index_2} {
            set count {}
            for {set i 1} {$i <= [llength [dict get $arc $axis]]} {incr i} {
                lappend count $i
            }
            lappend counts [join $count {, }]
        }
        lappend lines "  lu_table_template ($template) \{"
        lappend lines "    variable_1 : input_net_transition ;"
        lappend lines "    variable_2 : total_output_net_capacitance ;"
        lappend lines "    index_1 (\"[lindex $counts 0]\") ;"
        lappend lines "    index_2 (\"[lindex $counts 1]\") ;"
        lappend lines "  \}"
    }

    # Declare the shape of the input edges that the tables assume
    if {[dict exists $lib driver_waveform]} {
        set waveform [dict get $lib driver_waveform]
        lappend lines "  lu_table_template (driver_waveform_template) \{"
        lappend lines "    variable_1 : input_net_transition ;"
        lappend lines "    variable_2 : normalized_voltage ;"
        lappend lines "    index_1 (\"1, 2\") ;"
        lappend lines "    index_2 (\"1, 2\") ;"
        lappend lines "  \}"
        lappend lines "  normalized_driver_waveform (driver_waveform_template) \{"
        lappend lines "    driver_waveform_name : \"[dict get $waveform name]\" ;"
        lappend lines "    index_1 (\"[join [dict get $waveform index_1] {, }]\") ;"
        lappend lines "    index_2 (\"[join [dict get $waveform index_2] {, }]\") ;"
        set rows {}
        foreach row [dict get $waveform values] {
            lappend rows "\"[join $row {, }]\""
        }
        set lead "    values ("
        set pad [string repeat " " [string length $lead]]
        lappend lines "$lead[join $rows ", \\\n$pad"]) ;"
        lappend lines "  \}"
    }

    # Declare a type per bus
    foreach pin [dict get $lib pins] {
        if {![dict exists $pin bus]} {
            continue
        }
        lassign [dict get $pin bus] from to
        lappend lines "  type ([dict get $pin name]_bus) \{"
        lappend lines "    base_type : array ;"
        lappend lines "    data_type : bit ;"
        lappend lines "    bit_width : [expr {abs($from - $to) + 1}] ;"
        lappend lines "    bit_from : $from ;"
        lappend lines "    bit_to : $to ;"
        lappend lines "    downto : [expr {$from >= $to ? "true" : "false"}] ;"
        lappend lines "  \}"
    }

    # Open the cell with its area and supply pins
    lappend lines "  cell ([Name [dict get $lib cell]]) \{"
    if {[dict exists $lib area]} {
        lappend lines "    area : [dict get $lib area] ;"
    }
    if {[dict exists $lib driver_waveform]} {
        set name [dict get $lib driver_waveform name]
        lappend lines "    driver_waveform_rise : \"$name\" ;"
        lappend lines "    driver_waveform_fall : \"$name\" ;"
    }
    dict for {supply voltage} [dict get $lib voltages] {
        # Call a 0 V supply a ground; every other one is a power
        set type [expr {$voltage == 0 ? "primary_ground" : "primary_power"}]
        lappend lines "    pg_pin ($supply) \{"
        lappend lines "      voltage_name : $supply ;"
        lappend lines "      pg_type : $type ;"
        lappend lines "    \}"
    }

    # Write each pin with the timing groups that end on it
    set attributes [dict keys $pin_formats]
    foreach pin [dict get $lib pins] {
        set name [dict get $pin name]
        if {![dict exists $pin bus]} {
            lappend lines "    pin ($name) \{"
            lappend lines {*}[PinAttributes $pin "      " $attributes]
            foreach arc [dict get $lib arcs] {
                if {[dict get $arc pin] eq $name} {
                    lappend lines {*}[Timing $arc "      "]
                }
            }
            lappend lines "    \}"
            continue
        }
        lassign [dict get $pin bus] from to
        lappend lines "    bus ($name) \{"
        lappend lines "      bus_type : ${name}_bus ;"
        lappend lines {*}[PinAttributes $pin "      " \
            {direction related_power_pin related_ground_pin}]
        set step [expr {$from >= $to ? -1 : 1}]
        for {set bit $from} {$bit != $to + $step} {incr bit $step} {
            set bit_name "$name\[$bit\]"
            lappend lines "      pin (\"$bit_name\") \{"
            lappend lines {*}[PinAttributes $pin "        " $attributes]
            foreach arc [dict get $lib arcs] {
                if {[dict get $arc pin] eq $bit_name} {
                    lappend lines {*}[Timing $arc "        "]
                }
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }

    lappend lines "  \}"
    lappend lines "\}"
    return $lines
}
