# IBIS Quality checks

# Name a check with its number, level and title
proc ::ucpadmod::ibis::Finding {number seen} {
    variable checks
    foreach {id level title} $checks {
        if {$id eq $number} {
            return "IQ [lindex $id 0] [lindex $id 1] ($level, $title): $seen"
        }
    }
    error "no check $number"
}

# Check the data of an IBIS file against the IBIS Quality Specification
#
# Run it on the reading of the written file.  It returns a list of
# findings, each naming its check and what was seen, and the caller fails on
# any.  A dict whose items are garbled is an error, never a pass.
proc ::ucpadmod::ibis::quality {data} {
    if {[catch {dict size $data}]} {
        error "quality: the data is not a dict"
    }
    set findings {}

    # Check the header text and the package
    lappend findings {*}[HeaderFindings $data]
    lappend findings {*}[PackageFindings $data]

    # Check the models
    set names {}
    if {![dict exists $data models] || [llength [dict get $data models]] == 0} {
        error "quality: the data holds no model"
    }
    foreach model [dict get $data models] {
        if {[catch {dict get $model name} name]} {
            error "quality: a model without a name"
        }
        lappend names $name
        lappend findings {*}[ModelFindings $model $name]
    }

    # Check the selector
    lappend findings {*}[SelectorFindings $data $names]
    return $findings
}

# Findings of the header text
proc ::ucpadmod::ibis::HeaderFindings {data} {
    set findings {}
    foreach {key keyword number} {source Source {1.0 2.7} notes Notes {1.0 2.8}} {
        if {![dict exists $data $key] || [string trim [dict get $data $key]] eq ""} {
            lappend findings [Finding $number "\[$keyword\] is missing or empty"]
        }
    }
    return $findings
}

# Findings of the package: typ, min and max given, reasonable and ordered
proc ::ucpadmod::ibis::PackageFindings {data} {
    variable package_limits
    set findings {}
    if {![dict exists $data package]} {
        lappend findings [Finding {3.0 3.1.1} "\[Package\] is missing"]
        return $findings
    }
    foreach {key name} {r R_pkg l L_pkg c C_pkg} {
        if {![dict exists $data package $key]} {
            lappend findings [Finding {3.0 3.1.1} "$name is missing"]
            continue
        }
        # A typ value alone, with NA in min and max, has no order to check
        set given [dict get $data package $key]
        if {[llength $given] == 1} {
            set given [lrepeat 3 [Finite $given $name]]
        } else {
            lassign [Triple $given $name] typ min max
            if {!($min < $typ && $typ < $max)} {
                lappend findings [Finding {3.0 3.1.2} \
                    "$name typ $typ min $min max $max, not min < typ < max"]
            }
        }
        lassign $given typ min max
        set limit [dict get $package_limits $key]
        foreach value [list $typ $min $max] column {typ min max} {
            if {$value < 0 || $value >= $limit} {
                lappend findings [Finding {3.0 3.1.2} \
                    "$name $column $value, outside 0 to below $limit"]
            }
        }
    }
    return $findings
}

# Findings of one model: C_comp, ranges, thresholds, test load and tables
proc ::ucpadmod::ibis::ModelFindings {model name} {
    variable iv_tables
    set type [expr {[dict exists $model model_type] ? [dict get $model model_type] : ""}]
    set what "\[Model\] $name"

    # Check the parameters
    set findings [CapacitanceFindings $model $what]
    lappend findings {*}[TemperatureFindings $model $what]
    lappend findings {*}[VoltageFindings $model $what]
    lappend findings {*}[ReceiverFindings $model $type $what]
    lappend findings {*}[DriverFindings $model $type $what]

    # Check each I-V table against the typical supply
    set vcc {}
    set supplies {}
    if {[dict exists $model voltage]} {
        set supplies [dict get $model voltage]
        set vcc [lindex $supplies 0]
    }
    foreach {key keyword} $iv_tables {
        if {![dict exists $model $key]} {
            continue
        }
        lappend findings {*}[TableFindings [dict get $model $key] $key "$what \[$keyword\]" \
            $vcc $supplies]
    }
    return $findings
}

# Findings of C_comp: positive, at most the limit, smallest in min
proc ::ucpadmod::ibis::CapacitanceFindings {model what} {
    variable c_comp_limit
    set findings {}
    if {![dict exists $model c_comp]} {
        lappend findings [Finding {3.0 5.1.2} "$what has no C_comp"]
        return $findings
    }
    lassign [Triple [dict get $model c_comp] "$what C_comp"] typ min max
    foreach value [list $typ $min $max] column {typ min max} {
        if {$value <= 0} {
            lappend findings [Finding {3.0 5.1.2} "$what C_comp $column $value is not positive"]
        } elseif {$value > $c_comp_limit} {
            lappend findings [Finding {3.0 5.1.2} \
                "$what C_comp $column $value is above $c_comp_limit"]
        }
    }
    if {!($min <= $typ && $typ <= $max)} {
        lappend findings [Finding {3.0 5.1.1} \
            "$what C_comp typ $typ min $min max $max, not min <= typ <= max"]
    }
    return $findings
}

# Findings of [Temperature Range], the hotter in min because CMOS is weak
# when hot
proc ::ucpadmod::ibis::TemperatureFindings {model what} {
    set findings {}
    if {![dict exists $model temperature]} {
        lappend findings [Finding {3.0 5.1.3} "$what has no \[Temperature Range\]"]
        return $findings
    }
    lassign [Triple [dict get $model temperature] "$what temperature"] typ min max
    if {$min < $max} {
        lappend findings [Finding {3.0 5.1.3} \
            "$what \[Temperature Range\] min $min below max $max, not CMOS order"]
    }
    return $findings
}

# Findings of [Voltage Range]: positive and ordered
proc ::ucpadmod::ibis::VoltageFindings {model what} {
    set findings {}
    if {![dict exists $model voltage]} {
        lappend findings [Finding {3.0 5.1.4} "$what has no \[Voltage Range\]"]
        return $findings
    }
    lassign [Triple [dict get $model voltage] "$what voltage"] typ min max
    if {!($min <= $typ && $typ <= $max)} {
        lappend findings [Finding {3.0 5.1.4} \
            "$what \[Voltage Range\] typ $typ min $min max $max, not min <= typ <= max"]
    }
    foreach value [list $typ $min $max] column {typ min max} {
        if {$value <= 0} {
            lappend findings [Finding {3.0 5.1.4} \
                "$what \[Voltage Range\] $column $value is not positive"]
        }
    }
    return $findings
}

# Findings of the thresholds of a receiver
proc ::ucpadmod::ibis::ReceiverFindings {model type what} {
    variable receivers
    variable scalar_names
    set findings {}
    if {$type ni $receivers} {
        return $findings
    }
    set missing {}
    foreach key {vinl vinh} {
        if {![dict exists $model $key]} {
            lappend missing [dict get $scalar_names $key]
        } else {
            Finite [dict get $model $key] "$what $key"
        }
    }
    if {[llength $missing] > 0} {
        lappend findings [Finding {1.0 4.2.1} "$what ($type) has no [join $missing { or }]"]
    } else {
        set vinl [dict get $model vinl]
        set vinh [dict get $model vinh]
        if {$vinl >= $vinh} {
            lappend findings [Finding {3.0 5.2.1} "$what Vinl $vinl is not below Vinh $vinh"]
        }
    }
    return $findings
}

# Findings of the timing test load of a driver
proc ::ucpadmod::ibis::DriverFindings {model type what} {
    variable drivers
    variable scalar_names
    set findings {}
    if {$type ni $drivers} {
        return $findings
    }
    set missing {}
    foreach key {vmeas vref cref rref} {
        if {![dict exists $model $key]} {
            lappend missing [dict get $scalar_names $key]
        } else {
            Finite [dict get $model $key] "$what $key"
        }
    }
    if {[llength $missing] > 0} {
        lappend findings [Finding {1.0 4.1.13} "$what ($type) has no [join $missing {, }]"]
        return $findings
    }
    if {[dict get $model rref] <= 0} {
        lappend findings [Finding {1.0 4.1.13} "$what Rref [dict get $model rref] is not positive"]
    }
    if {[dict get $model cref] < 0} {
        lappend findings [Finding {1.0 4.1.13} "$what Cref [dict get $model cref] is negative"]
    }
    set vref [dict get $model vref]
    set vmeas [dict get $model vmeas]
    if {[regexp {open_(drain|sink)$} $type] && !($vref > $vmeas)} {
        lappend findings [Finding {3.0 5.6.2} "$what ($type) Vref $vref is not above Vmeas $vmeas"]
    }
    if {[regexp {open_source$} $type] && !($vref < $vmeas)} {
        lappend findings [Finding {3.0 5.6.2} "$what ($type) Vref $vref is not below Vmeas $vmeas"]
    }
    return $findings
}

# Findings of the selector: described entries, the default first
proc ::ucpadmod::ibis::SelectorFindings {data names} {
    set findings {}
    if {![dict exists $data selector models] || [llength [dict get $data selector models]] == 0} {
        lappend findings [Finding {3.0 4.2} "\[Model Selector\] is missing or has no entry"]
        return $findings
    }
    set entries [dict get $data selector models]
    foreach entry $entries {
        lassign $entry model description
        if {$model ni $names} {
            lappend findings [Finding {3.0 4.2} "\[Model Selector\] entry $model is not a \[Model\] of the file"]
        }
        if {[string trim $description] eq ""} {
            lappend findings [Finding {3.0 4.1} "\[Model Selector\] entry $model has no description"]
        }
    }

    # A tool that ignores [Model Selector] takes the first [Model], so
    # the two defaults must agree
    set default [lindex $entries 0 0]
    if {$default ne [lindex $names 0]} {
        lappend findings [Finding {3.0 4.2} \
            "\[Model Selector\] default $default is not the first \[Model\] [lindex $names 0]"]
    }
    return $findings
}

# Findings of one I-V table
#
# vcc is the typical [Voltage Range], which defines the sweep of IQ 3.0
# 5.3.2 to 5.3.5; supplies holds the three columns' supplies.
proc ::ucpadmod::ibis::TableFindings {rows key what vcc supplies} {
    variable row_limit
    set findings {}

    # Check the row count and the rising voltages that IBIS demands
    set count [llength $rows]
    if {$count < 2 || $count > $row_limit} {
        lappend findings [Finding {3.0 2.1} "$what has $count rows, IBIS allows 2 to $row_limit"]
    }
    set previous {}
    set index 0
    foreach row $rows {
        incr index
        if {[llength $row] != 4} {
            error "quality: $what row $index '$row' is not four numbers"
        }
        foreach value $row {
            Finite $value "$what row $index"
        }
        set voltage [lindex $row 0]
        if {$previous ne "" && $voltage <= $previous} {
            lappend findings [Finding {3.0 2.1} \
                "$what row $index voltage $voltage does not rise above $previous"]
        }
        set previous $voltage
    }
    if {$count == 0} {
        return $findings
    }

    # Check the sweep against the typical supply
    if {$vcc ne ""} {
        set low [lindex $rows 0 0]
        set high [lindex $rows end 0]
        set top [dict get {pullup 2 pulldown 2 power_clamp 0 gnd_clamp 1} $key]
        set number [dict get {pullup {3.0 5.3.2} pulldown {3.0 5.3.3} power_clamp {3.0 5.3.4}
            gnd_clamp {3.0 5.3.5}} $key]
        set bottom [expr {-$vcc}]
        set end [expr {$top * $vcc}]
        if {$low > $bottom || $high < $end} {
            lappend findings [Finding $number \
                "$what sweeps $low V to $high V, not from at most $bottom V to at least $end V"]
        }
    }

    # Check for stair-steps: two adjacent rows that read the same nonzero current
    foreach column {1 2 3} name {typ min max} {
        for {set i 1} {$i < $count} {incr i} {
            set current [lindex $rows $i $column]
            if {$current != 0 && $current == [lindex $rows [expr {$i - 1}] $column]} {
                lappend findings [Finding {3.0 5.3.6} \
                    "$what I($name) reads $current at both [lindex $rows [expr {$i - 1}] 0] V and [lindex $rows $i 0] V"]
            }
        }
    }

    # Check the order of the corners where the driver is on: between 0 V
    # and the lowest supply, min carries the least current and max the most
    if {$key in {pulldown pullup} && [llength $supplies] == 3} {
        set limit [tcl::mathfunc::min {*}$supplies]
        foreach row $rows {
            lassign $row voltage typ min max
            if {$voltage <= 0 || $voltage > $limit} {
                continue
            }
            if {!(abs($min) <= abs($typ) && abs($typ) <= abs($max))} {
                lappend findings [Finding {3.0 5.3.1} \
                    "$what at $voltage V: |I(min)| [expr {abs($min)}], |I(typ)| [expr {abs($typ)}], |I(max)| [expr {abs($max)}] not in rising order"]
            }
        }
    }
    return $findings
}
