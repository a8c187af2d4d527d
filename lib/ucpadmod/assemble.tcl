# Liberty assembly stage of the flow

# Liberty files at the kit corners, from the fitted surfaces
proc ::ucpadmod::flow::liberty {options} {
    variable training_file
    variable liberty_corners
    variable band
    variable mode
    package require ucpadmod::model
    package require ucpadmod::liberty
    set options [Options $options [dict create -training $training_file -corner {} -out build/lib \
        -config signoff/gpiov2.toml]]
    set pad [Pad]
    set training [::ucpadmod::model::read_training [dict get $options -training]]
    Hash $pad $training
    set fits [::ucpadmod::model::fit $band $training]
    foreach {kind worst} [::ucpadmod::model::loo_report $fits] {
        puts [format "liberty: leave-one-out error of %-28s %6.2f %% (%s)" $kind {*}$worst]
    }
    set corners [dict get $options -corner]
    if {$corners eq ""} {
        set corners $liberty_corners
    }
    file mkdir [dict get $options -out]
    foreach name $corners {
        set corner [::ucpadmod::band::kit_corner $name]
        ::ucpadmod::band::check $band $corner
        foreach other [dict keys [dict get $training corners]] {
            if {[::ucpadmod::band::Same $corner [dict get $training corners $other corner]]} {
                error "kit corner $name is a training corner"
            }
        }
        set values [::ucpadmod::model::predict $fits $corner]
        set lib [Library $pad $mode $corner $values]
        set path [file join [dict get $options -out] [dict get $pad cell]_$name.lib]
        ::ucpadmod::liberty::write $path $lib
        puts [format "liberty: wrote %s (C_PAD %.6f pF)" $path [Cpad $values]]

        # Check the fixture that signoff places against PAD's capacitance, to
        # 0.1 fF, which a fresh training run moves by far less
        set fixture [SignoffCpad [dict get $options -config] $name]
        if {abs($fixture - [Cpad $values] * 1e-12) > 1e-16} {
            error [format "signoff's fixture of %s is -%s F, but C_PAD is %s pF: set cpad = %.6fe-12" \
                $name $fixture [Cpad $values] [Cpad $values]]
        }
    }
}

# C_PAD of a corner in signoff's configuration, which its -C_PAD fixture uses
proc ::ucpadmod::flow::SignoffCpad {config corner} {
    set text [Read $config]
    set blocks [regexp -all -inline {(?s)\[\[corner\]\].*?(?=\n\[|\Z)} $text]
    foreach block $blocks {
        if {[regexp "(?n)^name\\s*=\\s*\"$corner\"" $block]} {
            if {![regexp {cpad\s*=\s*([0-9.eE+-]+)} $block -> value]} {
                error "$config: corner $corner has no cpad parameter"
            }
            return $value
        }
    }
    error "$config: no corner $corner"
}

# Capacitance of PAD with the driver off, rounded as the Liberty file writes it
proc ::ucpadmod::flow::Cpad {values} {
    set c [expr {0.5 * ([dict get $values cap.PAD.first] + [dict get $values cap.PAD.second])}]
    return [format %.6f $c]
}

# Table of one arc from predicted entries, in the given load columns
proc ::ucpadmod::flow::Table {values arc table index_1 index_2 {columns {}}} {
    if {$columns eq ""} {
        set columns [lsort -integer [Loads $values $arc]]
    }
    set rows {}
    foreach x1 $index_1 {
        set row {}
        foreach j $columns {
            set key $arc.$table.$x1.$j
            if {![dict exists $values $key]} {
                error "no prediction for $key"
            }
            lappend row [dict get $values $key]
        }
        if {[llength $row] != [llength $index_2]} {
            error "$arc $table: [llength $row] loads predicted, [llength $index_2] in the grid"
        }
        lappend rows $row
    }
    return $rows
}

proc ::ucpadmod::flow::Loads {values arc} {
    set result {}
    foreach key [dict keys $values $arc.cell_rise.*] {
        lappend result [lindex [split $key .] end]
    }
    return [lsort -unique -integer $result]
}

# Library dict of one corner
proc ::ucpadmod::flow::Library {pad mode corner values} {
    set cpad [Cpad $values]
    set settings [dict get $pad modes $mode]
    set grid [dict get $pad grids out_pad]
    set padin [dict get $pad grids pad_in]
    set vddio [dict get $corner vddio]
    set vccd [dict get $corner vccd]

    # Pins with their measured capacitances
    set pins {}
    foreach name {OUT OE_N DM SLOW INP_DIS} {
        set port [dict get $pad ports $name]
        set pin [dict create name $name direction input related_power_pin VCCD related_ground_pin VSSD]
        set bus [dict get $port bus]
        if {$bus ne ""} {
            dict set pin bus $bus
            set caps {}
            lassign $bus high low
            for {set bit $high} {$bit >= $low} {incr bit -1} {
                foreach edge {first second} {
                    set key cap.$name\[$bit\].$edge
                    if {![dict exists $values $key]} {
                        error "no prediction for $key"
                    }
                    lappend caps [dict get $values $key]
                }
            }
        } else {
            set caps [list [dict get $values cap.$name.first] [dict get $values cap.$name.second]]
        }
        set sum 0.0
        foreach c $caps {
            set sum [expr {$sum + $c}]
        }
        dict set pin capacitance [expr {$sum / [llength $caps]}]
        lappend pins $pin
    }
    variable out_pad_max_external
    set index_2 {}
    set columns {}
    set j 0
    foreach c [dict get $grid external] {
        if {$c <= $out_pad_max_external} {
            lappend index_2 [expr {$cpad + $c}]
            lappend columns $j
        }
        incr j
    }
    lappend pins [dict create name PAD direction inout capacitance $cpad function OUT \
        three_state OE_N is_pad true related_power_pin VDDIO related_ground_pin VSSIO \
        max_capacitance [lindex $index_2 end] max_transition [lindex [dict get $padin transition] end]]
    lappend pins [dict create name IN direction output function "(PAD&!INP_DIS)" \
        related_power_pin VCCHIB related_ground_pin VSSD \
        max_capacitance [lindex [dict get $padin load] end]]

    # Arcs
    set arcs {}
    set arc [dict create pin PAD related_pin OUT timing_type combinational \
        timing_sense positive_unate when [dict get $settings when] \
        index_1 [dict get $grid transition] index_2 $index_2]
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        dict set arc $table [Table $values out_pad $table [dict get $grid transition] $index_2 $columns]
    }
    lappend arcs $arc

    # Refuse a PAD transition of OUT to PAD beyond the last PAD transition
    # of PAD to IN, so that a pad-to-pad path never extrapolates the receiver
    SlowestEdge $arc [lindex [dict get $padin transition] end]

    # PAD to IN
    set arc [dict create pin IN related_pin PAD timing_type combinational \
        timing_sense positive_unate when "" \
        index_1 [dict get $padin transition] index_2 [dict get $padin load]]
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        dict set arc $table [Table $values pad_in $table [dict get $padin transition] [dict get $padin load]]
    }
    lappend arcs $arc

    # The raised-cosine input edge of the decks at every transition index
    set transitions [lsort -real -unique [concat [dict get $grid transition] [dict get $padin transition]]]
    set shape [::ucpadmod::decks::cosine_shape]
    set shares [lmap {f share} $shape {set share}]
    set rows [lmap transition $transitions {
        set length [::ucpadmod::decks::edge_length $transition]
        lmap {f share} $shape {expr {$f * $length}}
    }]
    set waveform [dict create name raised_cosine index_1 $transitions index_2 $shares values $rows]

    set name [dict get $corner name]
    set voltages [dict create VCCD $vccd VCCHIB $vccd VDDIO $vddio VDDIO_Q $vddio VDDA $vddio \
        VSWITCH $vddio VSSIO 0 VSSIO_Q 0 VSSD 0 VSSA 0]
    return [dict create library [dict get $pad cell]_$name \
        generator "ucpadmod liberty: surfaces fitted to the committed training runs, predicted at $name" \
        corner [dict create name $name process [dict get $corner process] vddio $vddio \
            vccd $vccd temp [dict get $corner temp]] \
        voltages $voltages cell [dict get $pad cell] pins $pins arcs $arcs driver_waveform $waveform]
}

# Slowest written PAD transition of an OUT to PAD arc, which must not lie
# beyond the last PAD transition index of PAD to IN
proc ::ucpadmod::flow::SlowestEdge {arc last} {
    set slowest 0.0
    set where ""
    foreach table {rise_transition fall_transition} {
        foreach row [dict get $arc $table] {
            foreach value $row {
                if {![string is double -strict $value]} {
                    error "OUT to PAD $table holds '$value', no number"
                }
                if {$value > $slowest} {
                    set slowest $value
                    set where $table
                }
            }
        }
    }
    if {$slowest > $last} {
        error [format "the slowest OUT to PAD edge (%s %.6g ns) lies beyond the last PAD transition of PAD to IN (%g ns)" \
            $where $slowest $last]
    }
    return [list $slowest $where]
}
