# IBIS writer

# Fail unless a value is a name that IBIS can hold
proc ::ucpadmod::ibis::Name {value what {limit {}}} {
    variable name_limit
    if {$limit eq ""} {
        set limit $name_limit
    }
    if {![regexp {^[!-~]+$} $value] || [regexp {[][|]} $value]} {
        error "$what: '$value' is not a name (printable, no blank, no |, \[ or \])"
    }
    if {[string length $value] > $limit} {
        error "$what: '$value' is longer than $limit characters"
    }
    return $value
}

# Check text and return its lines
#
# Trailing blanks and blank first and last lines are dropped, because the
# reader cannot tell them apart from the layout.
proc ::ucpadmod::ibis::Text {value what {single 0}} {
    variable line_limit
    variable first_width
    if {![regexp {^[\n -~]*$} $value]} {
        error "$what: text holds a character that is not printable ASCII"
    }
    set lines {}
    foreach line [split $value \n] {
        lappend lines [string trimright $line]
    }
    while {[llength $lines] > 0 && [lindex $lines 0] eq ""} {
        set lines [lrange $lines 1 end]
    }
    while {[llength $lines] > 0 && [lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        error "$what: text is empty"
    }
    lset lines 0 [string trimleft [lindex $lines 0]]
    if {$single && [llength $lines] > 1} {
        error "$what: text must be one line"
    }

    # Keep comment and keyword characters out of the text
    foreach line $lines {
        if {[string first | $line] >= 0} {
            error "$what: text holds '|', which starts an IBIS comment"
        }
        if {[string index [string trimleft $line] 0] eq "\["} {
            error "$what: a line of the text starts with '\[', which starts an IBIS keyword"
        }

        # Leave room for the keyword column in front of the first line
        set limit [expr {$line_limit - $first_width - 1}]
        if {[string length $line] > $limit} {
            error "$what: a line of the text is longer than $limit characters"
        }
    }
    return $lines
}

# Demand the keys of a dict and refuse unknown ones
proc ::ucpadmod::ibis::Keys {value known required what} {
    if {[catch {dict size $value}]} {
        error "$what is not a dict"
    }
    foreach key $required {
        if {![dict exists $value $key]} {
            error "$what: missing item $key"
        }
    }
    foreach key [dict keys $value] {
        if {$key ni $known} {
            error "$what: unknown item $key"
        }
    }
}

# Check an I-V table: rows of four numbers, voltages strictly ascending
proc ::ucpadmod::ibis::Table {rows what} {
    variable row_limit
    if {[catch {llength $rows} count]} {
        error "$what is not a list of rows"
    }
    if {$count < 2} {
        error "$what: $count rows, at least 2 needed"
    }
    if {$count > $row_limit} {
        error "$what: $count rows, IBIS allows at most $row_limit"
    }
    set previous {}
    set index 0
    foreach row $rows {
        incr index
        if {[catch {llength $row} columns] || $columns != 4} {
            error "$what row $index: '$row' is not four numbers (v i_typ i_min i_max)"
        }
        foreach number $row column {v i_typ i_min i_max} {
            Finite $number "$what row $index $column"
        }
        set voltage [lindex $row 0]
        if {$previous ne "" && $voltage <= $previous} {
            error "$what row $index: voltage $voltage does not rise above $previous (rows must be sorted)"
        }
        set previous $voltage
    }
    return $rows
}

# Check the data dict of one IBIS file and return it with C_comp and the
# package values in IBIS's own order
proc ::ucpadmod::ibis::Check {data} {
    variable file_keys
    variable required_file_keys
    variable model_keys
    variable scalar_keys
    variable model_types
    variable needed_tables
    variable receivers
    variable iv_tables
    variable pin_limit
    Keys $data $file_keys $required_file_keys data

    # Check the header
    if {[dict exists $data ibis_ver] && [dict get $data ibis_ver] != 5.0} {
        error "ibis_ver: '[dict get $data ibis_ver]' is not 5.0"
    }
    set file_name [dict get $data file_name]
    if {![regexp {^[a-z0-9_][a-z0-9_.-]*\.ibs$} $file_name] || [string length $file_name] > 40} {
        error "file_name: '$file_name' is not a lower-case .ibs name of at most 40 characters"
    }
    if {![regexp {^[A-Za-z0-9_./()#-]+$} [dict get $data file_rev]]} {
        error "file_rev: '[dict get $data file_rev]' is not a revision (letters, digits, . _ - / ( ) #)"
    }
    foreach key {source notes disclaimer} {
        if {[dict exists $data $key]} {
            Text [dict get $data $key] $key
        }
    }
    foreach key {date manufacturer} {
        if {[dict exists $data $key]} {
            Text [dict get $data $key] $key 1
        }
    }
    Name [dict get $data component] component

    # Check the package and order each line: typ as given, the smallest
    # of the three in min and the largest in max
    set package [dict get $data package]
    Keys $package {r l c} {r l c} package
    set sorted {}
    foreach key {r l c} {
        # Keep a single value as typ alone, which is written with NA in min and max
        set given [dict get $package $key]
        if {![catch {llength $given} count] && $count == 1} {
            set value [Finite $given "package $key"]
            if {$value < 0} {
                error "package $key: $value is negative"
            }
            dict set sorted $key [list $value]
            continue
        }
        set values [Triple $given "package $key"]
        foreach value $values {
            if {$value < 0} {
                error "package $key: $value is negative"
            }
        }
        set order [lsort -real $values]
        dict set sorted $key [list [lindex $values 0] [lindex $order 0] [lindex $order end]]
    }
    dict set data package $sorted

    # Check the models
    set models [dict get $data models]
    if {[catch {llength $models} count] || $count == 0} {
        error "models: no model"
    }
    set names {}
    set checked {}
    foreach model $models {
        if {[catch {dict get $model name} name]} {
            error "models: a model without a name"
        }
        set what "model $name"
        Name $name $what
        if {$name in $names} {
            error "$what: given twice"
        }
        lappend names $name
        Keys $model $model_keys {name model_type c_comp temperature voltage} $what
        set type [dict get $model model_type]
        if {$type ni $model_types} {
            error "$what model_type: '$type' is not one of [join $model_types]"
        }
        if {[dict exists $model polarity]
                && [dict get $model polarity] ni {Non-Inverting Inverting}} {
            error "$what polarity: '[dict get $model polarity]' is not Non-Inverting or Inverting"
        }
        if {[dict exists $model enable]
                && [dict get $model enable] ni {Active-High Active-Low}} {
            error "$what enable: '[dict get $model enable]' is not Active-High or Active-Low"
        }
        foreach key $scalar_keys {
            if {[dict exists $model $key]} {
                Finite [dict get $model $key] "$what $key"
            }
        }
        if {$type in $receivers} {
            foreach key {vinl vinh} {
                if {![dict exists $model $key]} {
                    error "$what: missing item $key, which model type $type needs"
                }
            }
        }
        if {[dict exists $model rref] && [dict get $model rref] <= 0} {
            error "$what rref: [dict get $model rref] is not positive"
        }
        if {[dict exists $model cref] && [dict get $model cref] < 0} {
            error "$what cref: [dict get $model cref] is negative"
        }

        # Put the smallest C_comp of the three corners in min and the
        # largest in max; typ keeps the typical corner's own
        set values [Triple [dict get $model c_comp] "$what c_comp"]
        set order [lsort -real $values]
        dict set model c_comp [list [lindex $values 0] [lindex $order 0] [lindex $order end]]
        Triple [dict get $model temperature] "$what temperature"
        Triple [dict get $model voltage] "$what voltage"

        # Check the tables, demanding those of the model type
        foreach key [dict get $needed_tables $type] {
            if {![dict exists $model $key]} {
                error "$what: missing item $key, which model type $type needs"
            }
        }
        foreach {key keyword} $iv_tables {
            if {[dict exists $model $key]} {
                Table [dict get $model $key] "$what $key"
            }
        }
        if {[dict exists $model ramp]} {
            Ramp [dict get $model ramp] "$what ramp"
        }
        lappend checked $model
    }
    dict set data models $checked

    # Check the selector against the models
    set selector [dict get $data selector]
    Keys $selector {name models} {name models} selector
    set selector_name [Name [dict get $selector name] "selector name"]
    if {$selector_name in $names} {
        error "selector name: '$selector_name' is also a model name"
    }
    if {[catch {llength [dict get $selector models]} count] || $count == 0} {
        error "selector models: no entry"
    }
    foreach entry [dict get $selector models] {
        if {[llength $entry] != 2} {
            error "selector models: '$entry' is not {model description}"
        }
        lassign $entry model description
        if {$model ni $names} {
            error "selector models: '$model' is not a model of the file"
        }
        Text $description "selector entry $model" 1
    }

    # Check the pins
    if {[catch {llength [dict get $data pins]} count] || $count == 0} {
        error "pins: no pin"
    }
    set pin_names {}
    foreach entry [dict get $data pins] {
        if {[llength $entry] != 3} {
            error "pins: '$entry' is not {pin signal model}"
        }
        lassign $entry pin signal model
        Name $pin "pin name" $pin_limit
        Name $signal "pin $pin signal"
        if {$pin in $pin_names} {
            error "pins: pin $pin given twice"
        }
        lappend pin_names $pin
        if {$model ni $names && $model ne $selector_name} {
            error "pins: pin $pin names '$model', which is neither a model nor the selector"
        }
    }
    return $data
}

# Check a ramp: rising and falling dV and dt, and an optional load
proc ::ucpadmod::ibis::Ramp {ramp what} {
    Keys $ramp {dv_r dt_r dv_f dt_f r_load} {dv_r dt_r dv_f dt_f} $what
    foreach key {dv_r dt_r dv_f dt_f} {
        foreach value [Triple [dict get $ramp $key] "$what $key"] {
            if {$value <= 0} {
                error "$what $key: $value is not positive"
            }
        }
    }
    if {[dict exists $ramp r_load]} {
        if {[Finite [dict get $ramp r_load] "$what r_load"] <= 0} {
            error "$what r_load: [dict get $ramp r_load] is not positive"
        }
    }
}

# Pick the significant digits of a table
#
# Start at the default and add digits until no two adjacent rows whose
# values differ in a column read the same, so that no stair-step comes
# from rounding.  Seventeen digits tell every two doubles apart.
proc ::ucpadmod::ibis::TableDigits {rows} {
    variable digits
    for {set count $digits} {$count < 17} {incr count} {
        set distinct 1
        set previous {}
        foreach row $rows {
            set texts {}
            foreach value $row {
                lappend texts [format_number $value $count]
            }
            if {$previous ne ""} {
                foreach value $row text $texts last [lindex $previous 0] lastText [lindex $previous 1] {
                    if {$value != $last && $text eq $lastText} {
                        set distinct 0
                    }
                }
            }
            set previous [list $row $texts]
        }
        if {$distinct} {
            return $count
        }
    }
    return 17
}

# Lay out one line of columns
proc ::ucpadmod::ibis::Columns {first rest} {
    variable first_width
    set line [format %-*s $first_width $first]
    foreach field $rest {
        append line " " [format %-15s $field]
    }
    return [string trimright $line]
}

# Render text under a keyword
proc ::ucpadmod::ibis::TextLines {keyword text what {single 0}} {
    set lines [Text $text $what $single]
    set result [list [Columns $keyword [list [lindex $lines 0]]]]
    foreach line [lrange $lines 1 end] {
        lappend result $line
    }
    return $result
}

# Format typ, min and max
proc ::ucpadmod::ibis::Three {values {count {}}} {
    set texts {}
    foreach value $values {
        lappend texts [format_number $value $count]
    }
    return $texts
}

# Render the checked data as the lines of the file
proc ::ucpadmod::ibis::Render {data} {
    variable iv_tables
    variable scalar_keys
    variable scalar_names

    # Write the header
    set lines [list [Columns {[IBIS Ver]} 5.0]]
    lappend lines "| Generated by ucpadmod (ucpadmod::ibis::write)"
    lappend lines [Columns {[File Name]} [list [dict get $data file_name]]]
    lappend lines [Columns {[File Rev]} [list [dict get $data file_rev]]]
    if {[dict exists $data date]} {
        lappend lines {*}[TextLines {[Date]} [dict get $data date] date 1]
    }
    lappend lines {*}[TextLines {[Source]} [dict get $data source] source]
    lappend lines {*}[TextLines {[Notes]} [dict get $data notes] notes]
    if {[dict exists $data disclaimer]} {
        lappend lines {*}[TextLines {[Disclaimer]} [dict get $data disclaimer] disclaimer]
    }

    # Write the component, its package and its pins
    lappend lines "|" [Columns {[Component]} [list [dict get $data component]]]
    lappend lines {*}[TextLines {[Manufacturer]} [dict get $data manufacturer] manufacturer 1]
    lappend lines {[Package]} [Columns "| variable" {typ min max}]
    foreach {key keyword} {r R_pkg l L_pkg c C_pkg} {
        set values [Three [dict get $data package $key]]
        if {[llength $values] == 1} {
            lappend values NA NA
        }
        lappend lines [Columns $keyword $values]
    }
    lappend lines "|" [Columns {[Pin]} {signal_name model_name}]
    foreach entry [dict get $data pins] {
        lassign $entry pin signal model
        lappend lines [Columns $pin [list $signal $model]]
    }

    # Write the selector, its first entry being the default
    set selector [dict get $data selector]
    lappend lines "|" [Columns {[Model Selector]} [list [dict get $selector name]]]
    foreach entry [dict get $selector models] {
        lassign $entry model description
        lappend lines [Columns $model [list [lindex [Text $description description 1] 0]]]
    }

    # Write each model
    foreach model [dict get $data models] {
        lappend lines "|" [Columns {[Model]} [list [dict get $model name]]]
        lappend lines [Columns Model_type [list [dict get $model model_type]]]
        foreach {key name} {polarity Polarity enable Enable} {
            if {[dict exists $model $key]} {
                lappend lines [Columns $name [list [dict get $model $key]]]
            }
        }
        foreach key $scalar_keys {
            if {[dict exists $model $key]} {
                lappend lines "[dict get $scalar_names $key] = [format_number [dict get $model $key]]"
            }
        }
        lappend lines [Columns "| variable" {typ min max}]
        lappend lines [Columns C_comp [Three [dict get $model c_comp]]]
        lappend lines [Columns {[Temperature Range]} [Three [dict get $model temperature]]]
        lappend lines [Columns {[Voltage Range]} [Three [dict get $model voltage]]]

        # Write the I-V tables at the digits that keep them free of stair-steps
        foreach {key keyword} $iv_tables {
            if {![dict exists $model $key]} {
                continue
            }
            set rows [dict get $model $key]
            set count [TableDigits $rows]
            lappend lines "\[$keyword\]" [Columns "| voltage" {I(typ) I(min) I(max)}]
            foreach row $rows {
                set texts [Three $row $count]
                lappend lines [Columns [lindex $texts 0] [lrange $texts 1 end]]
            }
        }

        # Write the ramp where one is given
        if {[dict exists $model ramp]} {
            set ramp [dict get $model ramp]
            lappend lines {[Ramp]} [Columns "| variable" {typ min max}]
            foreach {edge dv dt} {r dv_r dt_r f dv_f dt_f} {
                set ratios {}
                foreach v [dict get $ramp $dv] t [dict get $ramp $dt] {
                    lappend ratios [format_number $v]/[format_number $t]
                }
                lappend lines [Columns dV/dt_$edge $ratios]
            }
            if {[dict exists $ramp r_load]} {
                lappend lines "R_load = [format_number [dict get $ramp r_load]]"
            }
        }
    }
    lappend lines "|" {[End]}
    return $lines
}

# Write the data dict as one IBIS 5.0 file
#
# Everything is checked before the file is opened.  The text goes to
# path.tmp, which is renamed at the end, so a failed call leaves neither a
# file nor a half-written one.
proc ::ucpadmod::ibis::write {path data} {
    set data [Check $data]
    set name [file tail $path]
    if {[dict get $data file_name] ne $name} {
        error "file_name: '[dict get $data file_name]' is not the file's own name '$name'"
    }
    set lines [Render $data]

    set temporary "$path.tmp"
    try {
        set channel [open $temporary w]
        try {
            fconfigure $channel -translation lf -encoding ascii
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
