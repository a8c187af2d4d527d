# Liberty reader and table lookup

package require Tcl 8.6
package provide ucpadmod::libread 1.0

namespace eval ::ucpadmod::libread {
    namespace export read arcs lookup parse

    # Take these delay and slew tables
    variable table_names {cell_rise cell_fall rise_transition fall_transition}

    # One token per match, in file order.  The last alternative takes any
    # other single character so that nothing is skipped without notice.
    variable token_re [join {
        {"(?:[^"\\]|\\.)*"}
        {/\*(?:[^*]|\*+[^*/])*\*+/}
        {//[^\n]*}
        {\\[ \t]*\r?\n}
        {[{}();:,]}
        {[^\s{}();:,"\\]+}
        {\S}
    } |]

    # Match a decimal number
    variable number_re {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Parse a Liberty file into a tree of groups
#
# A group is a dict: type, names (list), line, attributes (flat name/value
# list of simple attributes), complex (list of {name arguments}), groups
# (list of child groups).  The tree returned is the top group, `library`,
# with the file name added as source.
proc ::ucpadmod::libread::read {path} {
    if {![file isfile $path]} {
        error "Liberty file not found: $path"
    }
    set channel [open $path r]
    try {
        set text [::read $channel]
    } finally {
        close $channel
    }
    return [parse $text $path]
}

# Parse Liberty text; source names the text in messages
proc ::ucpadmod::libread::parse {text {source text}} {
    variable token_re

    # Split into tokens with their line numbers
    #
    # A logical line runs on across backslash continuations; it ends a
    # simple attribute that lacks its semicolon, which Liberty allows.
    set tokens {}
    set lines {}
    set logical {}
    set line 1
    set joined 0
    set last 0
    foreach range [regexp -all -inline -indices -- $token_re $text] {
        lassign $range first end
        incr line [regexp -all -- {\n} [string range $text $last $first]]
        set last $first
        set token [string range $text $first $end]
        switch -glob -- $token {
            {/[*]*} {
                if {[string length $token] < 4 || ![string match {*[*]/} $token]} {
                    error "$source:$line: unterminated comment"
                }
                continue
            }
            {//*} {
                continue
            }
            {\\*} {
                if {[string length $token] == 1} {
                    error "$source:$line: stray backslash"
                }
                incr joined
                continue
            }
            {"*} {
                if {[string length $token] < 2 || [string index $token end] ne "\""} {
                    error "$source:$line: unterminated string"
                }
            }
        }
        lappend tokens $token
        lappend lines $line
        lappend logical [expr {$line - $joined}]
    }

    # Read the top group and demand nothing after it
    set state [dict create tokens $tokens lines $lines logical $logical \
        position 0 source $source]
    set statement [ParseStatement state]
    if {[lindex $statement 0] ne "group"} {
        error "$source: file does not start with a group"
    }
    set position [dict get $state position]
    if {$position < [llength $tokens]} {
        error "$source:[lindex $lines $position]: text after the end of group\
            '[dict get [lindex $statement 1] type]'"
    }
    return [dict replace [lindex $statement 1] source $source]
}

# Return the next token without taking it, or {} at the end
proc ::ucpadmod::libread::Peek {stateName} {
    upvar 1 $stateName state
    return [lindex [dict get $state tokens] [dict get $state position]]
}

# Locate the next token for messages
proc ::ucpadmod::libread::Where {stateName} {
    upvar 1 $stateName state
    set lines [dict get $state lines]
    set position [dict get $state position]
    if {$position >= [llength $lines]} {
        return "[dict get $state source]: end of file"
    }
    return "[dict get $state source]:[lindex $lines $position]"
}

# Take the next token
proc ::ucpadmod::libread::Next {stateName} {
    upvar 1 $stateName state
    set position [dict get $state position]
    if {$position >= [llength [dict get $state tokens]]} {
        error "[dict get $state source]: unexpected end of file (unbalanced braces?)"
    }
    dict set state position [expr {$position + 1}]
    return [lindex [dict get $state tokens] $position]
}

# Strip the quotes and continuations of a string token
proc ::ucpadmod::libread::Unquote {token} {
    if {[string index $token 0] eq "\""} {
        set token [string range $token 1 end-1]
        regsub -all {\\\r?\n} $token {} token
    }
    return $token
}

# Parse one statement: simple attribute, complex attribute or group
proc ::ucpadmod::libread::ParseStatement {stateName} {
    upvar 1 $stateName state
    set where [Where state]
    set line [lindex [dict get $state lines] [dict get $state position]]
    set name [Next state]
    if {$name in {\{ \} ( ) ; : ,} || [string index $name 0] eq "\""} {
        error "$where: expected a name, found '$name'"
    }
    set token [Next state]

    # Take a simple attribute up to its semicolon or the end of its line
    if {$token eq ":"} {
        set logical [dict get $state logical]
        set start [lindex $logical [dict get $state position]-1]
        set words {}
        while {1} {
            set token [Peek state]
            if {$token eq ";"} {
                Next state
                break
            }
            if {$token eq "\}" || ([llength $words]
                && [lindex $logical [dict get $state position]] != $start)} {
                break
            }
            if {$token in {"" \{ ( ) : ,}} {
                error "[Where state]: bad value of attribute '$name'"
            }
            lappend words [Unquote [Next state]]
        }
        if {![llength $words]} {
            error "$where: attribute '$name' has no value"
        }
        return [list simple $name [join $words " "]]
    }

    if {$token ne "("} {
        error "$where: expected ':' or '(' after '$name', found '$token'"
    }

    # Collect the arguments between the parentheses
    set arguments {}
    set words {}
    while {1} {
        set token [Next state]
        if {$token eq ")"} {
            break
        }
        if {$token eq ","} {
            lappend arguments [join $words " "]
            set words {}
            continue
        }
        if {$token in {\{ \} ( ; :}} {
            error "$where: bad argument list of '$name'"
        }
        lappend words [Unquote $token]
    }
    if {[llength $words] || [llength $arguments]} {
        lappend arguments [join $words " "]
    }

    # Read a group body, or end a complex attribute
    if {[Peek state] ne "\{"} {
        if {[Peek state] eq ";"} {
            Next state
        }
        return [list complex $name $arguments]
    }
    Next state
    set attributes {}
    set complex {}
    set groups {}
    while {[Peek state] ne "\}"} {
        if {[dict get $state position] >= [llength [dict get $state tokens]]} {
            error "[dict get $state source]: unexpected end of file inside\
                group '$name' opened at line $line (unbalanced braces?)"
        }
        set statement [ParseStatement state]
        switch -- [lindex $statement 0] {
            simple {lappend attributes {*}[lrange $statement 1 2]}
            complex {lappend complex [lrange $statement 1 2]}
            group {lappend groups [lindex $statement 1]}
        }
    }
    Next state
    if {[Peek state] eq ";"} {
        Next state
    }
    return [list group [dict create type $name names $arguments line $line \
        attributes $attributes complex $complex groups $groups]]
}

# Return the child groups of a type
proc ::ucpadmod::libread::Children {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

# Return a simple attribute or a default
proc ::ucpadmod::libread::Attribute {group name {default ""}} {
    set attributes [dict get $group attributes]
    if {[dict exists $attributes $name]} {
        return [dict get $attributes $name]
    }
    return $default
}

# Return the last complex attribute's arguments, or {}
proc ::ucpadmod::libread::Complex {group name} {
    set found {}
    foreach entry [dict get $group complex] {
        if {[lindex $entry 0] eq $name} {
            set found [list [lindex $entry 1]]
        }
    }
    return $found
}

# Split a Liberty number list into numbers
proc ::ucpadmod::libread::Numbers {text where} {
    variable number_re
    set numbers {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![regexp $number_re $item]} {
            error "$where: '$item' is not a number"
        }
        lappend numbers [expr {double($item)}]
    }
    return $numbers
}

# Collapse a when string to single spaces without enclosing parentheses
proc ::ucpadmod::libread::NormalizeWhen {text} {
    set text [string trim [regsub -all {\s+} $text " "]]
    while {[string index $text 0] eq "(" && [string index $text end] eq ")"} {
        # Keep "(A) | (B)": strip only a pair that encloses everything
        set depth 0
        set encloses 1
        set length [string length $text]
        for {set i 0} {$i < $length - 1} {incr i} {
            switch -- [string index $text $i] {
                ( {incr depth}
                ) {incr depth -1}
            }
            if {$depth == 0} {
                set encloses 0
                break
            }
        }
        if {!$encloses} {
            break
        }
        set text [string trim [string range $text 1 end-1]]
    }
    regsub -all {\( } $text "(" text
    regsub -all { \)} $text ")" text
    return $text
}

# Read one delay or slew table of a timing group
proc ::ucpadmod::libread::Table {group templates where} {
    set type [dict get $group type]
    set template [lindex [dict get $group names] 0]
    set where "$where:[dict get $group line]: $type"

    # Take indices from the table, else from its template
    set axes {}
    set variables {input_net_transition total_output_net_capacitance}
    if {[dict exists $templates $template]} {
        set variables [dict get $templates $template variables]
    } elseif {[llength [Complex $group index_1]] == 0
              || [llength [Complex $group index_2]] == 0} {
        error "$where: template '$template' not defined"
    }
    foreach axis {index_1 index_2} {
        set arguments [Complex $group $axis]
        if {[llength $arguments]} {
            set arguments [lindex $arguments 0]
        } elseif {[dict exists $templates $template $axis]} {
            set arguments [dict get $templates $template $axis]
        } else {
            error "$where: no $axis"
        }
        if {[llength $arguments] != 1} {
            error "$where: $axis must be one quoted list"
        }
        set index [Numbers [lindex $arguments 0] "$where, $axis"]
        foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
            if {!($b > $a)} {
                error "$where: $axis is not strictly ascending"
            }
        }
        lappend axes $index
    }
    lassign $axes index_1 index_2

    # Read one row per index_1 entry
    set arguments [Complex $group values]
    if {![llength $arguments]} {
        error "$where: no values"
    }
    set rows {}
    set r 0
    foreach text [lindex $arguments 0] {
        set row [Numbers $text "$where, values row $r"]
        if {[llength $row] != [llength $index_2]} {
            error "$where: values row $r has [llength $row] entries,\
                index_2 has [llength $index_2]"
        }
        lappend rows $row
        incr r
    }
    if {[llength $rows] != [llength $index_1]} {
        error "$where: values has [llength $rows] rows,\
            index_1 has [llength $index_1]"
    }

    # Transpose a table whose template puts the load first
    if {$variables eq {total_output_net_capacitance input_net_transition}} {
        set columns {}
        for {set j 0} {$j < [llength $index_2]} {incr j} {
            set column {}
            foreach row $rows {
                lappend column [lindex $row $j]
            }
            lappend columns $column
        }
        return [dict create index_1 $index_2 index_2 $index_1 values $columns]
    }
    if {$variables ne {input_net_transition total_output_net_capacitance}} {
        error "$where: template '$template' has variables '$variables'"
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $rows]
}

# List the timing arcs of every pin of every cell
#
# Each arc is a dict: pin, related_pin, timing_type, when and tables.  The
# when string comes with single spaces and without enclosing parentheses.
proc ::ucpadmod::libread::arcs {tree} {
    variable table_names
    if {[catch {dict get $tree type} type] || $type ne "library"} {
        error "not a Liberty library tree"
    }
    if {![dict exists $tree source]} {
        dict set tree source "Liberty text"
    }

    # Collect the table templates
    set templates {}
    foreach template [Children $tree lu_table_template] {
        set name [lindex [dict get $template names] 0]
        set entry [dict create variables [list \
            [Attribute $template variable_1] [Attribute $template variable_2]]]
        foreach axis {index_1 index_2} {
            set arguments [Complex $template $axis]
            if {[llength $arguments]} {
                dict set entry $axis [lindex $arguments 0]
            }
        }
        dict set templates $name $entry
    }

    # Walk the pins, those inside buses and bundles too
    set result {}
    foreach cell [Children $tree cell] {
        set queue [dict get $cell groups]
        while {[llength $queue]} {
            set queue [lassign $queue group]
            set type [dict get $group type]
            if {$type in {bus bundle}} {
                lappend queue {*}[dict get $group groups]
            }
            if {$type ni {pin bus bundle}} {
                continue
            }
            foreach timing [Children $group timing] {
                set where [dict get $tree source]
                set related [Attribute $timing related_pin]
                if {$related eq ""} {
                    error "$where:[dict get $timing line]: timing group has no related_pin"
                }
                set timing_type [Attribute $timing timing_type combinational]
                set when [NormalizeWhen [Attribute $timing when]]

                # Keep tables that have indices
                set tables {}
                foreach table [dict get $timing groups] {
                    set name [dict get $table type]
                    if {$name ni $table_names
                        || [dict get $table names] eq "scalar"} {
                        continue
                    }
                    dict set tables $name [Table $table $templates $where]
                }

                foreach pin [dict get $group names] {
                    foreach related_pin $related {
                        lappend result [dict create pin $pin \
                            related_pin $related_pin timing_type $timing_type \
                            when $when tables $tables]
                    }
                }
            }
        }
    }
    return $result
}

# Interpolate a table at (x1, x2) as OpenSTA's Table2 does
#
# index_1 runs down the rows, index_2 along the columns.  A point outside
# the grid is an error: nothing here extrapolates.
proc ::ucpadmod::libread::lookup {table x1 x2} {
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            error "table has no $key"
        }
    }
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    set values [dict get $table values]

    # Check the shape before indexing into it
    if {[llength $values] != [llength $index_1]} {
        error "table has [llength $values] rows, index_1 has [llength $index_1]"
    }
    foreach row $values {
        if {[llength $row] != [llength $index_2]} {
            error "table row has [llength $row] entries,\
                index_2 has [llength $index_2]"
        }
    }

    lassign [Interval $index_1 $x1 index_1] i dx1
    lassign [Interval $index_2 $x2 index_2] j dx2
    set y00 [lindex $values $i $j]
    if {[llength $index_1] == 1 && [llength $index_2] == 1} {
        return $y00
    }
    if {[llength $index_1] == 1} {
        set y01 [lindex $values $i $j+1]
        return [expr {(1 - $dx2) * $y00 + $dx2 * $y01}]
    }
    set y10 [lindex $values $i+1 $j]
    if {[llength $index_2] == 1} {
        return [expr {(1 - $dx1) * $y00 + $dx1 * $y10}]
    }
    set y01 [lindex $values $i $j+1]
    set y11 [lindex $values $i+1 $j+1]
    return [expr {(1 - $dx1) * (1 - $dx2) * $y00
                  + $dx1 * (1 - $dx2) * $y10
                  + $dx1 * $dx2 * $y11
                  + (1 - $dx1) * $dx2 * $y01}]
}

# Find the interval and fraction of x on an axis
#
# The interval choice follows OpenSTA's findAxisIndex: a point on an inner
# grid line opens the interval above it, the last point closes the last one.
proc ::ucpadmod::libread::Interval {axis x name} {
    set size [llength $axis]
    if {$size == 0} {
        error "$name is empty"
    }
    if {![string is double -strict $x] || [catch {expr {$x - $x}} zero]
        || $zero != 0} {
        error "$name value '$x' is not a finite number"
    }
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {!($x >= $first && $x <= $last)} {
        error "$name value $x outside the table grid \[$first, $last\]"
    }
    if {$size == 1} {
        return {0 0.0}
    }
    if {$x == $first} {
        set i 0
    } elseif {$x == $last} {
        set i [expr {$size - 2}]
    } else {
        set lower -1
        set upper $size
        while {$upper - $lower > 1} {
            set middle [expr {($upper + $lower) >> 1}]
            if {$x >= [lindex $axis $middle]} {
                set lower $middle
            } else {
                set upper $middle
            }
        }
        set i $lower
    }
    set low [lindex $axis $i]
    set high [lindex $axis $i+1]
    return [list $i [expr {double($x - $low) / ($high - $low)}]]
}
