# IBIS reader

# Canonical form of a keyword: lower case, single blanks
proc ::ucpadmod::ibis::Keyword {text} {
    return [regsub -all { +} [string tolower [string map {_ { }} [string trim $text]]] { }]
}

# Read numbers from fields
proc ::ucpadmod::ibis::Numbers {fields where} {
    set values {}
    foreach field $fields {
        if {[catch {parse_number $field} value]} {
            error "$where: $value"
        }
        lappend values $value
    }
    return $values
}

# Read an IBIS file written by write into the same dict shape
#
# Numbers come back in SI units as doubles.  The reader fails on a line it
# does not parse, a keyword that write always writes and the file lacks, a
# row with the wrong count of columns, a number it cannot read and a table
# with no row.
proc ::ucpadmod::ibis::read {path} {
    variable iv_tables
    variable scalar_names
    if {![file isfile $path]} {
        error "IBIS file not found: $path"
    }
    set channel [open $path r]
    try {
        fconfigure $channel -translation auto -encoding ascii
        set text [::read $channel]
    } finally {
        close $channel
    }

    # Map the keywords to their sections
    set table_keys {}
    foreach {key keyword} $iv_tables {
        dict set table_keys [Keyword $keyword] $key
    }
    set text_keys {date date source source notes notes disclaimer disclaimer
        manufacturer manufacturer}
    set scalar_keys {}
    foreach {key name} $scalar_names {
        dict set scalar_keys [string tolower $name] $key
    }

    set data {}
    set models {}
    set model {}
    set section {}
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set body [string trimright [lindex [split $line |] 0]]
        if {$ended} {
            if {$body ne ""} {
                error "$where: text after \[End\]"
            }
            continue
        }

        # Start a section at a keyword in the first column
        if {[regexp {^\[([^]]*)\](.*)$} $body -> name rest]} {
            set section [ReadKeyword data models model ended $table_keys $text_keys \
                $name [string trim $rest] $where]
            continue
        }

        # Add a line of text to a text keyword, blank lines included
        if {[dict exists $text_keys $section]} {
            set key [dict get $text_keys $section]
            dict lappend data $key $body
            continue
        }
        if {$body eq ""} {
            continue
        }
        set fields [regexp -inline -all {\S+} $body]

        # Read a line of the section
        switch -- $section {
            package {
                ReadPackageRow data $body $fields $where
            }
            pin {
                ReadPinRow data $body $fields $where
            }
            {model selector} {
                ReadSelectorRow data $body $fields $where
            }
            model {
                ReadParameter model $body $fields $scalar_keys $where
            }
            ramp {
                ReadRampRow model $body $fields $where
            }
            default {
                ReadTableRow model $table_keys $section $body $fields $where
            }
        }
    }
    if {$model ne ""} {
        lappend models $model
    }
    if {!$ended} {
        error "$path: no \[End\]"
    }

    # Demand what write always writes
    DemandKeywords $path $data [llength $models]
    dict unset data seen
    set data [JoinText $path $data]
    foreach model $models {
        DemandModel $path $model
    }
    dict set data models $models
    return $data
}

# Start the section of a keyword and return the section's name
#
# The keyword line itself may hold the keyword's value.  [End] sets the
# flag in endedName.
proc ::ucpadmod::ibis::ReadKeyword {dataName modelsName modelName endedName table_keys text_keys
        name rest where} {
    upvar 1 $dataName data $modelsName models $modelName model $endedName ended
    set keyword [Keyword $name]

    # Refuse a second keyword of the file
    if {$keyword ni {model end} && [dict exists $data seen $keyword]
            && ![dict exists $table_keys $keyword]
            && $keyword ni {{temperature range} {voltage range} ramp}} {
        error "$where: \[$name\] given twice"
    }
    dict set data seen $keyword 1

    # Hand the keyword to its group
    switch -- $keyword {
        {ibis ver} - {file name} - {file rev} - component -
        date - source - notes - disclaimer - manufacturer {
            ReadHeaderKeyword data $text_keys $keyword $name $rest $where
        }
        package - pin - {model selector} {
            ReadComponentKeyword data $keyword $name $rest $where
        }
        model - {temperature range} - {voltage range} {
            ReadModelKeyword models model $keyword $name $rest $where
        }
        ramp {
            ReadRampKeyword model $where
        }
        end {
            set ended 1
        }
        default {
            ReadTableKeyword model $table_keys $keyword $name $rest $where
        }
    }
    return $keyword
}

# Read a keyword of the header, or of the component's name and text
proc ::ucpadmod::ibis::ReadHeaderKeyword {dataName text_keys keyword name rest where} {
    upvar 1 $dataName data
    set fields [regexp -inline -all {\S+} $rest]
    switch -- $keyword {
        {ibis ver} - {file name} - {file rev} - component {
            if {[llength $fields] != 1} {
                error "$where: \[$name\] needs one value, found '$rest'"
            }
            set key [string map {{ibis ver} ibis_ver {file name} file_name
                {file rev} file_rev} $keyword]
            dict set data $key [lindex $fields 0]
        }
        date - source - notes - disclaimer - manufacturer {
            dict set data [dict get $text_keys $keyword] [list $rest]
        }
    }
}

# Start [Package], [Pin] or [Model Selector]
proc ::ucpadmod::ibis::ReadComponentKeyword {dataName keyword name rest where} {
    upvar 1 $dataName data
    set fields [regexp -inline -all {\S+} $rest]
    switch -- $keyword {
        package {
            dict set data package {}
        }
        pin {
            if {[string tolower $fields] ne {signal_name model_name}} {
                error "$where: \[Pin\] header '$rest' is not 'signal_name model_name'"
            }
            dict set data pins {}
        }
        {model selector} {
            if {[llength $fields] != 1} {
                error "$where: \[Model Selector\] needs one name, found '$rest'"
            }
            dict set data selector [dict create name [lindex $fields 0] models {}]
        }
    }
}

# Read a row of [Package]
proc ::ucpadmod::ibis::ReadPackageRow {dataName body fields where} {
    upvar 1 $dataName data
    set name [string tolower [lindex $fields 0]]
    if {![dict exists {r_pkg r l_pkg l c_pkg c} $name]} {
        error "$where: unparsed line '$body' in \[Package\]"
    }
    set key [dict get {r_pkg r l_pkg l c_pkg c} $name]
    if {[dict exists $data package $key]} {
        error "$where: [lindex $fields 0] given twice"
    }
    if {[llength $fields] != 4} {
        error "$where: \[Package\] row '$body' has [llength $fields] columns, not 4"
    }
    # Read a typ value with NA in min and max as typ alone
    if {[string toupper [lindex $fields 2]] eq "NA" && [string toupper [lindex $fields 3]] eq "NA"} {
        dict set data package $key [Numbers [lrange $fields 1 1] $where]
    } else {
        dict set data package $key [Numbers [lrange $fields 1 end] $where]
    }
}

# Read a row of [Pin]
proc ::ucpadmod::ibis::ReadPinRow {dataName body fields where} {
    upvar 1 $dataName data
    if {[llength $fields] != 3} {
        error "$where: \[Pin\] row '$body' has [llength $fields] columns, not 3"
    }
    dict lappend data pins $fields
}

# Read a row of [Model Selector]
proc ::ucpadmod::ibis::ReadSelectorRow {dataName body fields where} {
    upvar 1 $dataName data
    if {[llength $fields] < 2} {
        error "$where: \[Model Selector\] row '$body' lacks a description"
    }
    set description [string trim [string range [string trim $body] \
        [string length [lindex $fields 0]] end]]
    dict with data {
        dict lappend selector models [list [lindex $fields 0] $description]
    }
}

# Start a [Model], or read its [Temperature Range] or [Voltage Range]
proc ::ucpadmod::ibis::ReadModelKeyword {modelsName modelName keyword name rest where} {
    upvar 1 $modelsName models $modelName model
    set fields [regexp -inline -all {\S+} $rest]
    if {$keyword eq "model"} {
        if {[llength $fields] != 1} {
            error "$where: \[Model\] needs one name, found '$rest'"
        }
        if {$model ne ""} {
            lappend models $model
        }
        set model [dict create name [lindex $fields 0]]
        return
    }
    if {$model eq ""} {
        error "$where: \[$name\] outside a \[Model\]"
    }
    set key [expr {$keyword eq "voltage range" ? "voltage" : "temperature"}]
    if {[dict exists $model $key]} {
        error "$where: \[$name\] given twice in model [dict get $model name]"
    }
    if {[llength $fields] != 3} {
        error "$where: \[$name\] needs three values, found [llength $fields]"
    }
    dict set model $key [Numbers $fields $where]
}

# Start the [Ramp] of a model
proc ::ucpadmod::ibis::ReadRampKeyword {modelName where} {
    upvar 1 $modelName model
    if {$model eq ""} {
        error "$where: \[Ramp\] outside a \[Model\]"
    }
    if {[dict exists $model ramp]} {
        error "$where: \[Ramp\] given twice in model [dict get $model name]"
    }
    dict set model ramp {}
}

# Read a row of [Ramp]: dV/dt_r, dV/dt_f or R_load
proc ::ucpadmod::ibis::ReadRampRow {modelName body fields where} {
    upvar 1 $modelName model
    if {[regexp {^dV/dt_([rf])$} [lindex $fields 0] -> edge]} {
        if {[llength $fields] != 4} {
            error "$where: \[Ramp\] row '$body' has [llength $fields] columns, not 4"
        }
        set rises {}
        set times {}
        foreach field [lrange $fields 1 end] {
            set parts [split $field /]
            if {[llength $parts] != 2} {
                error "$where: cannot read ratio '$field'"
            }
            lassign [Numbers $parts $where] rise time
            lappend rises $rise
            lappend times $time
        }
        dict set model ramp dv_$edge $rises
        dict set model ramp dt_$edge $times
    } elseif {[regexp {^R_load\s*=\s*(\S+)$} $body -> value]} {
        dict set model ramp r_load [lindex [Numbers [list $value] $where] 0]
    } else {
        error "$where: unparsed line '$body' in \[Ramp\]"
    }
}

# Start an I-V table of a model, or fail on an unknown keyword
proc ::ucpadmod::ibis::ReadTableKeyword {modelName table_keys keyword name rest where} {
    upvar 1 $modelName model
    if {![dict exists $table_keys $keyword]} {
        error "$where: unparsed keyword \[$name\]"
    }
    if {$model eq ""} {
        error "$where: \[$name\] outside a \[Model\]"
    }
    set key [dict get $table_keys $keyword]
    if {[dict exists $model $key]} {
        error "$where: \[$name\] given twice in model [dict get $model name]"
    }
    if {$rest ne ""} {
        error "$where: unparsed text '$rest' after \[$name\]"
    }
    dict set model $key {}
}

# Read a row of an I-V table, or fail on a line outside every section
proc ::ucpadmod::ibis::ReadTableRow {modelName table_keys section body fields where} {
    upvar 1 $modelName model
    if {![dict exists $table_keys $section]} {
        error "$where: unparsed line '$body'"
    }
    if {[llength $fields] != 4} {
        error "$where: row '$body' has [llength $fields] columns, not 4"
    }
    dict set model [dict get $table_keys $section] \
        [linsert [dict get $model [dict get $table_keys $section]] end \
            [Numbers $fields $where]]
}

# Demand the keywords and rows of the file that write always writes
proc ::ucpadmod::ibis::DemandKeywords {path data count} {
    foreach {keyword key} {{IBIS Ver} ibis_ver {File Name} file_name {File Rev} file_rev
            Source source Notes notes Component component Manufacturer manufacturer
            Package package Pin pins {Model Selector} selector} {
        if {![dict exists $data $key]} {
            error "$path: no \[$keyword\]"
        }
    }
    foreach key {r l c} name {R_pkg L_pkg C_pkg} {
        if {![dict exists $data package $key]} {
            error "$path: \[Package\] has no $name"
        }
    }
    if {[llength [dict get $data pins]] == 0} {
        error "$path: \[Pin\] has no row"
    }
    if {[llength [dict get $data selector models]] == 0} {
        error "$path: \[Model Selector\] has no row"
    }
    if {$count == 0} {
        error "$path: no \[Model\]"
    }
}

# Join the lines of each text keyword, less the trailing blank lines
proc ::ucpadmod::ibis::JoinText {path data} {
    foreach key {date source notes disclaimer manufacturer} {
        if {[dict exists $data $key]} {
            set lines [dict get $data $key]
            while {[llength $lines] > 0 && [lindex $lines end] eq ""} {
                set lines [lrange $lines 0 end-1]
            }
            if {[llength $lines] == 0 || [lindex $lines 0] eq ""} {
                error "$path: \[[string totitle $key]\] is empty"
            }
            dict set data $key [join $lines \n]
        }
    }
    return $data
}

# Demand the parameters and tables that the type of a model needs
proc ::ucpadmod::ibis::DemandModel {path model} {
    variable iv_tables
    variable scalar_names
    variable needed_tables
    variable receivers
    set name [dict get $model name]
    foreach {key keyword} {model_type Model_type c_comp C_comp
            temperature {[Temperature Range]} voltage {[Voltage Range]}} {
        if {![dict exists $model $key]} {
            error "$path: model $name has no $keyword"
        }
    }
    set type [dict get $model model_type]
    if {![dict exists $needed_tables $type]} {
        error "$path: model $name has the unknown Model_type $type"
    }
    foreach key [dict get $needed_tables $type] {
        if {![dict exists $model $key]} {
            error "$path: model $name ($type) has no \[[dict get $iv_tables $key]\]"
        }
    }
    if {$type in $receivers} {
        foreach key {vinl vinh} {
            if {![dict exists $model $key]} {
                error "$path: model $name ($type) has no [dict get $scalar_names $key]"
            }
        }
    }

    # Refuse an empty table and a ramp without both edges
    foreach {key keyword} $iv_tables {
        if {[dict exists $model $key] && [llength [dict get $model $key]] == 0} {
            error "$path: \[$keyword\] of model $name has no row"
        }
    }
    if {[dict exists $model ramp]} {
        foreach key {dv_r dv_f} {
            if {![dict exists $model ramp $key]} {
                error "$path: \[Ramp\] of model $name has no dV/dt_[string index $key end] row"
            }
        }
    }
}

# Read one line of a [Model] into the model dict
proc ::ucpadmod::ibis::ReadParameter {modelName body fields scalar_keys where} {
    upvar 1 $modelName model
    set name [string tolower [lindex $fields 0]]
    if {[regexp {^(\w+)\s*=\s*(\S+)$} $body -> parameter value]} {
        set parameter [string tolower $parameter]
        if {![dict exists $scalar_keys $parameter]} {
            error "$where: unparsed parameter '$body'"
        }
        set key [dict get $scalar_keys $parameter]
        if {[dict exists $model $key]} {
            error "$where: $parameter given twice"
        }
        dict set model $key [lindex [Numbers [list $value] $where] 0]
        return
    }
    switch -- $name {
        model_type - polarity - enable {
            if {[llength $fields] != 2} {
                error "$where: '$body' needs one value"
            }
            if {[dict exists $model $name]} {
                error "$where: [lindex $fields 0] given twice"
            }
            dict set model $name [lindex $fields 1]
        }
        c_comp {
            if {[llength $fields] != 4} {
                error "$where: C_comp row '$body' has [llength $fields] columns, not 4"
            }
            if {[dict exists $model c_comp]} {
                error "$where: C_comp given twice"
            }
            dict set model c_comp [Numbers [lrange $fields 1 end] $where]
        }
        default {
            error "$where: unparsed line '$body'"
        }
    }
}
