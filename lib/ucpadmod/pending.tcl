# Pending check stage of the flow

# Print the pending list, and with -check refuse an accuracy gate on it
proc ::ucpadmod::flow::pending {options} {
    set options [Options $options {-check 0 -list signoff/pending -config signoff/gpiov2.toml}]
    set text [Read [dict get $options -list]]
    puts -nonewline $text
    if {[dict get $options -check]} {
        CheckPending $text [Read [dict get $options -config]]
        puts "pending: no accuracy gate of a built bench stands on the list"
        variable training_file
        CheckSkipped $text [dict get [::ucpadmod::model::read_training $training_file] header]
        puts "pending: every training job left out stands on the list"
        variable ibis_left_out
        CheckLeftOut $text $ibis_left_out
        puts "pending: every I-V table left out of the IBIS files stands on the list"
        CheckRefused $text $::ucpadmod::band::refused
        puts "pending: every refused temperature interval names a row on the list"
    }
}

# Fail unless every I-V table that the IBIS files leave out stands on the
# list as ucpadmod:ibis:TABLE
proc ::ucpadmod::flow::CheckLeftOut {text tables} {
    set keys {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+)\s+\S} [string trim $line] -> key]} {
            lappend keys $key
        }
    }
    foreach table $tables {
        if {"ucpadmod:ibis:$table" ni $keys} {
            error "the IBIS files leave out the $table table, which has no row ucpadmod:ibis:$table"
        }
    }
}

# Fail unless the row of every refused temperature interval of every band
# stands on the list
proc ::ucpadmod::flow::CheckRefused {text refused} {
    set keys {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+)\s+\S} [string trim $line] -> key]} {
            lappend keys $key
        }
    }
    dict for {band intervals} $refused {
        foreach interval [::ucpadmod::band::check_refused $band $intervals] {
            lassign $interval low high row
            if {$row ni $keys} {
                error "the $band band refuses the temperatures from $low C to $high C by the row $row, which the list does not hold"
            }
        }
    }
}

# Fail unless every training job that the committed data leave out stands
# on the list as ucpadmod:training:JOB, so that no corner is dropped unsaid
proc ::ucpadmod::flow::CheckSkipped {text header} {
    if {![dict exists $header skipped]} {
        error "the training data name no skipped jobs, not even none"
    }
    set keys {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+)\s+\S} [string trim $line] -> key]} {
            lappend keys $key
        }
    }
    foreach job [dict get $header skipped] {
        if {"ucpadmod:training:$job" ni $keys} {
            error "the training job $job is left out of the committed data but has no row ucpadmod:training:$job"
        }
    }
}

# Accuracy rows of the specification and the bench that makes each figure.
# The heldout bench prints its V-t figures once the V-t waveforms are
# built, and until then the part of it that makes them is heldout_vt.
namespace eval ::ucpadmod::flow {
    variable accuracy_rows {
        kit_median kit pad_to_in padin out_to_pad outpad heldout_iv heldout heldout_vt_time heldout_vt
        heldout_vt_voltage heldout_vt sta_path sta playback_path playback
    }
}

proc ::ucpadmod::flow::CheckPending {text config} {
    variable accuracy_rows
    set benches [regexp -all -inline {(?n)^\s*name\s*=\s*"([^"]+)"} \
        [join [regexp -all -inline {(?s)\[\[bench\]\][^\[]*} $config] \n]]
    set built {}
    foreach {- name} $benches {
        lappend built $name
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "pending:$number: a row needs a key and a reason: $line"
        }
        set parts [split $key :]
        if {[llength $parts] < 2} {
            error "pending:$number: key '$key' is neither NAME:CHECK nor NAME:CHECK:ITEM"
        }
        # A row on signoff's arcs check may only hold a run that could not
        # finish, and only while the outpad bench stands in at its bound: an
        # arc that misses is left out of the library instead
        if {[lindex $parts 1] eq "arcs"} {
            if {![string match */run [lindex $parts 2]]} {
                error "pending:$number: the arcs row $key names no run item; an arc that\
                    misses is left out of the library, never listed"
            }
            if {"outpad" ni $built || [SpecMax $config out_to_pad] != 1.0} {
                error "pending:$number: the arcs row $key needs the outpad bench and\
                    the spec row out_to_pad with max = 1.0 to stand in"
            }
        }
        if {[lindex $parts 1] eq "spec" && [dict exists $accuracy_rows [lindex $parts 2]]} {
            set bench [dict get $accuracy_rows [lindex $parts 2]]
            if {$bench in $built} {
                error "pending:$number: the accuracy gate [lindex $parts 2] stands on the list,\
                    while its bench $bench is built; a missed accuracy gate must fail"
            }
        }
    }
}

# Bound of a spec row of the configuration, or -1 where it has none
proc ::ucpadmod::flow::SpecMax {config name} {
    foreach block [regexp -all -inline {(?s)\[\[spec\]\][^\[]*} $config] {
        if {[regexp "(?n)^\\s*name\\s*=\\s*\"$name\"\\s*$" $block]
                && [regexp {(?n)^\s*max\s*=\s*([0-9.eE+-]+)\s*$} $block -> value]
                && [string is double -strict $value]} {
            return $value
        }
    }
    return -1
}
