# IBIS comparison with PyIBIS-AMI

# Read an IBIS file with PyIBIS-AMI's parser
#
# The script prints one record a line, fields split by tabs.  The result is
# a dict: version, ibis_ver, file_name, file_rev, date, component,
# manufacturer, package (name to numbers), pins (list of pin signal
# model), selectors (name to entries), models (name to a dict of
# parameters and tables) and warnings.
proc ::ucpadmod::ibis::peer {path} {
    variable peer_python
    variable peer_script
    if {![file executable $peer_python]} {
        error "PyIBIS-AMI is not installed: $peer_python not found (run .ci/install)"
    }
    if {![file isfile $path]} {
        error "IBIS file not found: $path"
    }
    if {[catch {exec $peer_python $peer_script $path 2>@1} output]} {
        error "PyIBIS-AMI cannot read $path: $output"
    }

    set result [dict create package {} pins {} selectors {} models {} warnings {}]
    foreach line [split $output \n] {
        if {$line eq ""} {
            continue
        }
        set fields [split $line \t]
        set rest [lrange $fields 1 end]
        switch -- [lindex $fields 0] {
            version - ibis_ver - file_name - file_rev - date - component - manufacturer {
                dict set result [lindex $fields 0] [lindex $rest 0]
            }
            package {
                dict set result package [lindex $rest 0] [lrange $rest 1 end]
            }
            pin {
                dict lappend result pins $rest
            }
            selector {
                dict with result {
                    dict lappend selectors [lindex $rest 0] [lrange $rest 1 2]
                }
            }
            parameter {
                lassign $rest model key
                dict set result models $model parameters $key [lrange $rest 2 end]
            }
            row {
                lassign $rest model key
                set rows {}
                if {[dict exists $result models $model tables $key]} {
                    set rows [dict get $result models $model tables $key]
                }
                lappend rows [lrange $rest 2 end]
                dict set result models $model tables $key $rows
            }
            ramp {
                lassign $rest model key
                dict set result models $model ramp $key [lrange $rest 2 end]
            }
            warning {
                dict lappend result warnings [lindex $rest 0]
            }
            default {
                error "PyIBIS-AMI peer printed an unparsed line: '$line'"
            }
        }
    }
    if {![dict exists $result version]} {
        error "PyIBIS-AMI peer printed no version for $path"
    }
    return $result
}

# Compare the own reading of an IBIS file with PyIBIS-AMI's
proc ::ucpadmod::ibis::compare {path} {
    return [agree [read $path] [peer $path]]
}

# Compare the own reader's dict with the peer's dict
#
# Numbers must agree to a relative 1e-9 and names and text exactly.  Every
# disagreement is listed in the error.  Returns the count of values
# compared.
proc ::ucpadmod::ibis::agree {own theirs} {
    variable iv_tables
    variable scalar_keys
    set problems {}
    set compared 0

    # Compare the header and the component
    foreach key {ibis_ver file_name file_rev date component manufacturer} {
        set have [dict exists $own $key]
        set got [dict exists $theirs $key]
        if {$have != $got} {
            lappend problems "$key: own reader [expr {$have ? {has it} : {has none}}],\
                peer [expr {$got ? {has it} : {has none}}]"
            continue
        }
        if {!$have} {
            continue
        }
        if {$key eq "ibis_ver"} {
            Same problems compared $key [dict get $own $key] [dict get $theirs $key]
        } else {
            SameText problems compared $key [dict get $own $key] [dict get $theirs $key]
        }
    }
    foreach key {r l c} name {r_pkg l_pkg c_pkg} {
        if {![dict exists $theirs package $name]} {
            lappend problems "package: the peer has no $name"
            continue
        }
        Same problems compared "package $name" [dict get $own package $key] \
            [dict get $theirs package $name]
    }

    # Compare the pins and the selector
    set pins [dict get $theirs pins]
    if {[llength $pins] != [llength [dict get $own pins]]} {
        lappend problems "pins: own reader [llength [dict get $own pins]], peer [llength $pins]"
    } else {
        foreach mine [dict get $own pins] yours $pins {
            SameText problems compared "pin [lindex $mine 0]" $mine $yours
        }
    }
    set name [dict get $own selector name]
    if {![dict exists $theirs selectors $name]} {
        lappend problems "selector: the peer has no \[Model Selector\] $name"
    } else {
        set entries [dict get $theirs selectors $name]
        if {[llength $entries] != [llength [dict get $own selector models]]} {
            lappend problems "selector $name: own reader [llength [dict get $own selector models]]\
                entries, peer [llength $entries]"
        } else {
            foreach mine [dict get $own selector models] yours $entries {
                SameText problems compared "selector entry [lindex $mine 0]" $mine $yours
            }
        }
    }
    if {[dict size [dict get $theirs selectors]] != 1} {
        lappend problems "selector: the peer has [dict size [dict get $theirs selectors]] selectors"
    }

    # Compare each model, its parameters and its tables
    set names {}
    foreach model [dict get $own models] {
        set name [dict get $model name]
        lappend names $name
        if {![dict exists $theirs models $name]} {
            lappend problems "model $name: the peer has no such \[Model\]"
            continue
        }
        set peer [dict get $theirs models $name]
        foreach {key theirKey} {model_type model_type polarity polarity enable enable} {
            if {[dict exists $model $key]} {
                if {![dict exists $peer parameters $theirKey]} {
                    lappend problems "model $name $key: the peer has none"
                } else {
                    SameText problems compared "model $name $key" [dict get $model $key] \
                        [lindex [dict get $peer parameters $theirKey] 0]
                }
            }
        }
        foreach {key theirKey} {vinl vinl vinh vinh vmeas vmeas vref vref cref cref rref rref
                c_comp c_comp temperature temperature_range voltage voltage_range} {
            if {[dict exists $model $key]} {
                if {![dict exists $peer parameters $theirKey]} {
                    lappend problems "model $name $key: the peer has none"
                } else {
                    Same problems compared "model $name $key" [dict get $model $key] \
                        [dict get $peer parameters $theirKey]
                }
            }
        }
        foreach {key keyword} $iv_tables {
            if {![dict exists $model $key]} {
                continue
            }
            if {![dict exists $peer tables $key]} {
                lappend problems "model $name: the peer left out \[$keyword\]"
                continue
            }
            set rows [dict get $peer tables $key]
            if {[llength $rows] != [llength [dict get $model $key]]} {
                lappend problems "model $name \[$keyword\]: own reader\
                    [llength [dict get $model $key]] rows, peer [llength $rows]"
                continue
            }
            set index 0
            foreach mine [dict get $model $key] yours $rows {
                incr index
                Same problems compared "model $name \[$keyword\] row $index" $mine $yours
            }
        }

        # The peer holds each ramp as dV/dt, so compare the ratios
        if {[dict exists $model ramp]} {
            set ramp [dict get $model ramp]
            foreach edge {r f} theirKey {rising falling} {
                if {![dict exists $peer ramp $theirKey]} {
                    lappend problems "model $name: the peer left out dV/dt_$edge of \[Ramp\]"
                    continue
                }
                set ratios {}
                foreach dv [dict get $ramp dv_$edge] dt [dict get $ramp dt_$edge] {
                    lappend ratios [expr {$dv / $dt}]
                }
                Same problems compared "model $name dV/dt_$edge" $ratios \
                    [dict get $peer ramp $theirKey]
            }
            if {[dict exists $ramp r_load]} {
                Same problems compared "model $name R_load" [dict get $ramp r_load] \
                    [dict get $peer ramp load]
            }
        }
    }
    foreach name [dict keys [dict get $theirs models]] {
        if {$name ni $names} {
            lappend problems "model $name: only the peer has it"
        }
    }
    if {[llength $problems] > 0} {
        error "own reader and PyIBIS-AMI disagree:\n[join $problems \n]"
    }
    return $compared
}

# Compare two lists of numbers at the agreement
proc ::ucpadmod::ibis::Same {problemsName countName what mine yours} {
    variable agreement
    upvar 1 $problemsName problems $countName count
    if {[llength $mine] != [llength $yours]} {
        lappend problems "$what: own reader '$mine', peer '$yours'"
        return
    }
    foreach a $mine b $yours {
        incr count
        if {![string is double -strict $b]} {
            lappend problems "$what: the peer gives '$b' against $a"
            continue
        }
        set scale [expr {max(abs($a), abs($b))}]
        if {abs($a - $b) > $agreement * $scale} {
            lappend problems "$what: own reader $a, peer $b"
        }
    }
}

# Compare two texts exactly
proc ::ucpadmod::ibis::SameText {problemsName countName what mine yours} {
    upvar 1 $problemsName problems $countName count
    incr count
    if {$mine ne $yours} {
        lappend problems "$what: own reader '$mine', peer '$yours'"
    }
}
