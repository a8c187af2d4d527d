# Layout against schematic

package require Tcl 8.6

namespace eval ::ucpadmod::lvs {
    namespace export prepare run parse path_nets judge

    # Supply and ground ports of the pad
    variable supplies {VDDIO VDDIO_Q VDDA VSWITCH VCCD VCCHIB VSSIO VSSIO_Q
        VSSD VSSA}

    # Metal resistors that the LVS copy shorts
    variable metal_re {^sky130_fd_pr__res_generic_m[0-9]+$}

    # Netgen truncates names to its column width, so widen the columns
    # to keep the long flat names of the layout whole.
    variable columns 400
}

proc ::ucpadmod::lvs::Fail {message} {
    return -code error -level 2 -errorcode {UCPADMOD LVS} $message
}

proc ::ucpadmod::lvs::ReadText {path} {
    if {[catch {open $path r} channel]} {
        Fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Join continuation lines onto the last statement.  Comment lines may sit
# between a statement and its continuation, as in the kit's netlists.
proc ::ucpadmod::lvs::Statements {text} {
    set lines {}
    set last -1
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[string index $line 0] eq "+" && $last >= 0} {
            lset lines $last "[lindex $lines $last] [string range $line 1 end]"
            continue
        }
        lappend lines $line
        set first [string index [string trimleft $line] 0]
        if {$first ni {* ""}} {
            set last [expr {[llength $lines] - 1}]
        }
    }
    return $lines
}

proc ::ucpadmod::lvs::Words {line} {
    return [regexp -all -inline {\S+} $line]
}

# Split an element into nodes and model, leaving out parameters
proc ::ucpadmod::lvs::Element {words} {
    set letter [string toupper [string index [lindex $words 0] 0]]
    set rest {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend rest $word
    }
    switch -- $letter {
        X {
            return [list [lrange $rest 0 end-1] [lindex $rest end]]
        }
        M {
            return [list [lrange $rest 0 3] [lindex $rest 4]]
        }
        R - C - L - D {
            return [list [lrange $rest 0 1] [lindex $rest 2]]
        }
        default {
            return [list {} {}]
        }
    }
}

# Sort statements into the body of each subcircuit, top level under ""
proc ::ucpadmod::lvs::Scopes {lines} {
    set scopes [dict create "" [dict create ports {} lines {}]]
    set scope ""
    set index -1
    foreach line $lines {
        incr index
        set words [Words $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set scope [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0
                        || [string tolower $word] eq "params:"} {
                    break
                }
                lappend ports $word
            }
            dict set scopes $scope [dict create ports $ports lines {}]
            continue
        }
        if {$head eq ".ends"} {
            set scope ""
            continue
        }
        if {![regexp {^[A-Za-z]} $head]} {
            continue
        }
        dict with scopes $scope {
            lappend lines $index
        }
    }
    return $scopes
}

# Find the representative of a node
proc ::ucpadmod::lvs::Find {parentsName node} {
    upvar 1 $parentsName parents
    while {[dict exists $parents $node]} {
        set node [dict get $parents $node]
    }
    return $node
}

# Prefer ports, then names that Magic did not make up
proc ::ucpadmod::lvs::Rank {node ports} {
    if {$node in $ports} {
        return 0
    }
    if {[string match *#* $node]} {
        return 2
    }
    return 1
}

proc ::ucpadmod::lvs::Union {parentsName ports a b} {
    upvar 1 $parentsName parents
    set a [Find parents $a]
    set b [Find parents $b]
    if {$a eq $b} {
        return
    }

    # Keep the better ranked name, then the shorter one
    if {[Before $b $a $ports]} {
        lassign [list $b $a] a b
    }
    dict set parents $b $a
}

proc ::ucpadmod::lvs::Before {a b ports} {
    set rankA [Rank $a $ports]
    set rankB [Rank $b $ports]
    if {$rankA != $rankB} {
        return [expr {$rankA < $rankB}]
    }
    if {[string length $a] != [string length $b]} {
        return [expr {[string length $a] < [string length $b]}]
    }
    return [expr {[string compare $a $b] < 0}]
}

# Merge the nodes of one scope, descending into the cells it places
proc ::ucpadmod::lvs::Merge {scopesName lines name} {
    upvar 1 $scopesName scopes
    variable metal_re
    if {[dict exists $scopes $name merged]} {
        return
    }
    dict set scopes $name merged 1
    set ports [dict get $scopes $name ports]
    set parents [dict create]
    set shorted {}
    foreach index [dict get $scopes $name lines] {
        lassign [Element [Words [lindex $lines $index]]] nodes model

        # Short a metal resistor
        if {[llength $nodes] == 2 && [regexp $metal_re $model]} {
            Union parents $ports {*}$nodes
            lappend shorted $index
            continue
        }

        # Merge nets that a placed cell shorts between its ports
        if {![dict exists $scopes $model] || $model eq $name} {
            continue
        }
        Merge scopes $lines $model
        foreach group [dict get $scopes $model groups] {
            set first [lindex $nodes [lindex $group 0]]
            foreach position [lrange $group 1 end] {
                Union parents $ports $first [lindex $nodes $position]
            }
        }
    }

    # Record which ports ended up on one net
    set groups [dict create]
    set position -1
    foreach port $ports {
        incr position
        dict lappend groups [Find parents $port] $position
    }
    set portGroups {}
    dict for {root positions} $groups {
        if {[llength $positions] > 1} {
            lappend portGroups $positions
        }
    }
    dict set scopes $name groups $portGroups
    dict set scopes $name parents $parents
    dict set scopes $name shorted $shorted
}

proc ::ucpadmod::lvs::prepare {in out} {
    set lines [Statements [ReadText $in]]
    set scopes [Scopes $lines]

    # Merge every scope
    foreach name [dict keys $scopes] {
        Merge scopes $lines $name
    }

    # Rename nodes and drop the shorted resistors
    set drop [dict create]
    set rename [dict create]
    set count 0
    dict for {name scope} $scopes {
        set parents [dict get $scope parents]
        foreach index [dict get $scope shorted] {
            dict set drop $index 1
            incr count
        }
        if {[dict size $parents] == 0} {
            continue
        }
        foreach index [dict get $scope lines] {
            dict set rename $index $parents
        }
    }

    # Write the copy
    if {[catch {open $out w} channel]} {
        Fail "cannot write $out: $channel"
    }
    set index -1
    foreach line $lines {
        incr index
        if {[dict exists $drop $index]} {
            puts $channel "* shorted: $line"
            continue
        }
        if {![dict exists $rename $index]} {
            puts $channel $line
            continue
        }
        set parents [dict get $rename $index]
        set words [Words $line]
        set result [list [lindex $words 0]]
        foreach word [lrange $words 1 end] {
            lappend result [Find parents $word]
        }
        puts $channel [join $result " "]
    }
    close $channel
    return $count
}

proc ::ucpadmod::lvs::run {layout schematic cell setup report} {
    variable columns

    # Check the inputs
    if {[auto_execok netgen] eq ""} {
        Fail "netgen not found on PATH"
    }
    foreach path [list $layout $schematic $setup] {
        if {![file isfile $path]} {
            Fail "no such file: $path"
        }
    }

    # Run netgen, keeping its output beside the report
    file delete -force $report
    set log [file rootname $report].log
    set saved [array get ::env NETGEN_COLUMNS]
    set ::env(NETGEN_COLUMNS) $columns
    puts "lvs: netgen on $cell"
    flush stdout
    set start [clock milliseconds]
    set failed [catch {
        exec netgen -batch lvs [list $layout $cell] [list $schematic $cell] \
            $setup $report < /dev/null > $log 2>@1
    } message]
    unset ::env(NETGEN_COLUMNS)
    array set ::env $saved
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$failed} {
        Fail "netgen failed: $message (see $log)"
    }
    if {![file isfile $report]} {
        Fail "netgen wrote no report (see $log)"
    }

    # Read the report and look up the nets of the layout's devices
    set result [parse $report $cell]
    dict set result seconds $seconds
    dict set result mismatched_devices \
        [DeviceNets $layout $cell [dict get $result mismatched_devices]]
    puts [format {lvs: %s in %.1f s, devices %d/%d, nets %d/%d} \
        [expr {[dict get $result match] ? "match" : "mismatch"}] $seconds \
        [dict get $result devices layout] [dict get $result devices schematic] \
        [dict get $result nets layout] [dict get $result nets schematic]]
    return $result
}

# Netgen names a device of the flat layout as class:instance, without the
# leading X.  It cuts the longer hierarchical names of the schematic, so
# those devices keep an empty net list.
proc ::ucpadmod::lvs::DeviceNets {netlist cell devices} {
    set lines [Statements [ReadText $netlist]]
    set scopes [Scopes $lines]
    if {![dict exists $scopes $cell]} {
        return $devices
    }

    # Index the devices of the cell by name
    set nets [dict create]
    foreach index [dict get $scopes $cell lines] {
        set words [Words [lindex $lines $index]]
        lassign [Element $words] nodes model
        set name [lindex $words 0]
        if {[string toupper [string index $name 0]] eq "X"} {
            set name [string range $name 1 end]
        }
        dict set nets $model:$name $nodes
    }

    # Fill in the layout side
    set result {}
    foreach device $devices {
        lassign $device side name
        if {$side eq "layout" && [dict exists $nets $name]} {
            set device [list $side $name [dict get $nets $name]]
        }
        lappend result $device
    }
    return $result
}

# Split a two-column report line at the column bar
proc ::ucpadmod::lvs::Sides {line bar} {
    if {[string index $line $bar] eq "|"} {
        set left [string range $line 0 [expr {$bar - 1}]]
        set right [string range $line [expr {$bar + 1}] end]
    } else {
        set left $line
        set right ""
    }
    return [list [string trim $left] [string trim $right]]
}

proc ::ucpadmod::lvs::parse {report {cell ""}} {
    set lines [split [ReadText $report] \n]

    # Find the summary of the top cell, the last one in the report
    set start -1
    set index -1
    foreach line $lines {
        incr index
        if {[string match "Subcircuit summary:*" $line]} {
            set header [lindex $lines [expr {$index + 1}]]
            if {$cell eq "" || [string match "*Circuit 1: $cell *" $header]} {
                set start $index
            }
        }
    }
    if {$start < 0} {
        Fail "report $report has no summary for cell \"$cell\""
    }
    set bar [string first | [lindex $lines [expr {$start + 1}]]]
    if {$bar < 0} {
        Fail "report $report: no column bar in the summary header"
    }

    # Read the class counts and totals
    set classes [dict create]
    set devices {}
    set nets {}
    set index [expr {$start + 2}]
    for {} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[string match ---* $line]} {
            if {[llength $nets] == 2} {
                break
            }
            continue
        }
        set sides [Sides $line $bar]
        if {[regexp {^Number of devices: *(\d+)} [lindex $sides 0] -> l]
                && [regexp {^Number of devices: *(\d+)} [lindex $sides 1] -> s]} {
            set devices [list $l $s]
            continue
        }
        if {[regexp {^Number of nets: *(\d+)} [lindex $sides 0] -> l]
                && [regexp {^Number of nets: *(\d+)} [lindex $sides 1] -> s]} {
            set nets [list $l $s]
            continue
        }
        foreach text $sides side {layout schematic} {
            if {$text eq ""} {
                continue
            }
            if {![regexp {^(\S+) \((\d+)(?:->(\d+))?\)} $text -> class before after]} {
                Fail "report $report: cannot read summary line \"$line\""
            }
            if {$after eq ""} {
                set after $before
            }
            dict set classes $class $side [list $before $after]
        }
    }
    if {[llength $devices] != 2 || [llength $nets] != 2} {
        Fail "report $report: summary lacks device or net totals"
    }

    # Fill in classes seen on one side only
    dict for {class sides} $classes {
        foreach side {layout schematic} {
            if {![dict exists $sides $side]} {
                dict set classes $class $side {0 0}
            }
        }
    }

    # Collect mismatched nets, devices and pins after the summary
    set found [dict create net {} device {} pin {}]
    set verdict ""
    set section ""
    for {} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[string match "NET mismatches:*" $line]} {
            set section net
            continue
        }
        if {[string match "DEVICE mismatches:*" $line]} {
            set section device
            continue
        }
        if {[string match "Subcircuit pins:*" $line]} {
            set section pin
            set bar [string first | [lindex $lines [expr {$index + 1}]]]
            incr index
            continue
        }
        if {[regexp {^Netlists (match|do not match)} $line]} {
            set section ""
        }
        if {[regexp {^Final result: *(.*)$} $line -> verdict]} {
            break
        }
        if {$section eq "" || $bar < 0} {
            continue
        }
        lassign [Sides $line $bar] left right
        foreach text [list $left $right] side {layout schematic} {
            switch -- $section {
                net {
                    if {[regexp {^Net: (.+)$} $text -> name]} {
                        dict lappend found net [list $side $name]
                    }
                }
                device {
                    if {[regexp {^Instance: (.+)$} $text -> name]} {
                        dict lappend found device [list $side $name {}]
                    }
                }
                pin {
                    # Take both names of a row that is marked or unpaired
                    if {$text eq "" || [string match (no* $text]
                            || [string match --* $text]} {
                        continue
                    }
                    if {[string match (no* $left] || [string match (no* $right]
                            || [string match *Mismatch* $line]} {
                        regexp {^(\S+)} $text -> name
                        dict lappend found pin [list $side $name]
                    }
                }
            }
        }
    }
    if {$verdict eq ""} {
        Fail "report $report has no final result"
    }

    # Add the notes below the final result, such as property errors
    foreach line [lrange $lines [expr {$index + 1}] end] {
        if {[string trim $line] ni {"" .}} {
            append verdict " " [string trim $line]
        }
    }

    # Call it a match only when netgen says so without reservation
    set match [regexp {^Circuits match uniquely\.$} $verdict]
    if {[lindex $devices 0] != [lindex $devices 1]
            || [lindex $nets 0] != [lindex $nets 1]} {
        set match 0
    }

    return [dict create \
        match $match \
        verdict $verdict \
        devices [dict create layout [lindex $devices 0] \
            schematic [lindex $devices 1]] \
        nets [dict create layout [lindex $nets 0] \
            schematic [lindex $nets 1]] \
        classes $classes \
        mismatched_nets [dict get $found net] \
        mismatched_devices [dict get $found device] \
        mismatched_pins [dict get $found pin]]
}

# Path rule: a gate net drives the source and drain nets of its device,
# source and drain pass both ways through the channel, and a resistor
# passes both ways.  Bulk pins and supply nets carry no signal.  A net is
# on the path when it can be reached from `from` and can itself reach `to`.
proc ::ucpadmod::lvs::path_nets {netlist cell from to} {
    variable supplies
    set lines [Statements [ReadText $netlist]]
    set scopes [Scopes $lines]
    if {![dict exists $scopes $cell]} {
        Fail "netlist $netlist has no cell $cell"
    }
    set ports [dict get $scopes $cell ports]
    foreach port [list $from $to] {
        if {$port ni $ports} {
            Fail "cell $cell has no port $port"
        }
    }

    # Build the drive graph forward and backward
    set forward [dict create]
    set backward [dict create]
    set edges {}
    foreach index [dict get $scopes $cell lines] {
        set words [Words [lindex $lines $index]]
        lassign [Element $words] nodes model
        set letter [string toupper [string index [lindex $words 0] 0]]
        if {$letter eq "M" || ([llength $nodes] == 4
                && [string match *fet* $model])} {
            lassign $nodes drain gate source
            lappend edges $gate $drain $gate $source \
                $drain $source $source $drain
        } elseif {$letter in {R X} && [llength $nodes] == 2
                && ($letter eq "R" || [string match *res* $model])} {
            lassign $nodes a b
            lappend edges $a $b $b $a
        }
    }
    foreach {a b} $edges {
        if {$a in $supplies || $b in $supplies} {
            continue
        }
        dict lappend forward $a $b
        dict lappend backward $b $a
    }

    # Keep the nets reached from both ends
    set ahead [Reach $forward $from]
    set behind [Reach $backward $to]
    set result {}
    foreach net [dict keys $ahead] {
        if {[dict exists $behind $net]} {
            lappend result $net
        }
    }
    return [lsort $result]
}

proc ::ucpadmod::lvs::Reach {graph start} {
    set seen [dict create $start 1]
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue net]
        if {![dict exists $graph $net]} {
            continue
        }
        foreach next [dict get $graph $net] {
            if {![dict exists $seen $next]} {
                dict set seen $next 1
                lappend queue $next
            }
        }
    }
    return $seen
}

proc ::ucpadmod::lvs::judge {result pathnets known} {
    # Check the shape of the result
    foreach key {match devices nets classes mismatched_nets
            mismatched_devices} {
        if {[catch {dict exists $result $key} present] || !$present} {
            Fail "LVS result lacks \"$key\", cannot judge it"
        }
    }
    if {![string is boolean -strict [dict get $result match]]} {
        Fail "LVS result has no match flag"
    }

    # Fail on differing counts before merging
    dict for {class sides} [dict get $result classes] {
        set layout [lindex [dict get $sides layout] 0]
        set schematic [lindex [dict get $sides schematic] 0]
        if {$layout != $schematic} {
            Fail "LVS: $class counts $layout in the layout and\
                $schematic in the schematic"
        }
    }

    # Gather the mismatches by kind
    set causes [dict create]
    foreach entry $known {
        if {[llength $entry] != 2} {
            Fail "known difference \"$entry\" is not a {name cause} pair"
        }
        dict set causes {*}$entry
    }
    set mismatches {}
    foreach {kind key} {net mismatched_nets device mismatched_devices
            pin mismatched_pins} {
        if {![dict exists $result $key]} {
            continue
        }
        foreach entry [dict get $result $key] {
            lassign $entry side name nets
            if {$kind ne "device"} {
                set nets [list $name]
            }
            lappend mismatches [list $kind $side $name $nets]
        }
    }
    if {![dict get $result match] && [llength $mismatches] == 0} {
        set verdict ""
        if {[dict exists $result verdict]} {
            set verdict " ([dict get $result verdict])"
        }
        Fail "LVS failed$verdict with no mismatch listed, cannot judge it"
    }

    # Fail on an unknown mismatch that touches the signal path
    set report {}
    foreach mismatch $mismatches {
        lassign $mismatch kind side name nets
        if {[dict exists $causes $name]} {
            continue
        }
        foreach net $nets {
            if {$net in $pathnets} {
                Fail "LVS: $kind $name ($side) touches the signal path\
                    at $net"
            }
        }
        lappend report [list $kind $side $name]
    }
    return $report
}

package provide ucpadmod::lvs 1.0
