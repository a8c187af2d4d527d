# Netlist stage: extraction and preparation

package provide ucpadmod::netlist 1.0
package require ucpadmod::pad

namespace eval ::ucpadmod::netlist {
    # Significant digits of each capacitor of the canonical netlist
    variable digits 3
}

# Extract the pad's layout with Magic, capacitance only
proc ::ucpadmod::netlist::extract {pad folder} {
    set cell [dict get $pad cell]
    set kit [dict get $pad kit]
    file mkdir $folder
    set rc [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    if {![file readable $rc]} {
        error "Magic set-up not found: $rc"
    }

    # Write one .ext set, then a flat capacitance netlist at the
    # threshold, one with every capacitor and one for LVS
    set script [file join $folder extract.tcl]
    set f [open $script w]
    puts $f "drc off"
    puts $f "crashbackups stop"
    puts $f "load $cell"
    puts $f "extract path ."
    puts $f "extract do capacitance"
    puts $f "extract do coupling"
    puts $f "extract no resistance"
    puts $f "extract all"
    puts $f "ext2spice hierarchy off"
    puts $f "ext2spice subcircuit top on"
    puts $f "ext2spice format ngspice"
    puts $f "ext2spice cthresh [dict get $pad cthresh]"
    puts $f "ext2spice -o c_thresh.spice"
    puts $f "ext2spice cthresh 0"
    puts $f "ext2spice -o c_all.spice"
    puts $f "ext2spice lvs"
    puts $f "ext2spice hierarchy off"
    puts $f "ext2spice subcircuit top on"
    puts $f "ext2spice -o lvs.spice"
    puts $f "quit -noprompt"
    close $f
    puts "netlist: extracting $cell with Magic in $folder"
    set start [clock milliseconds]
    set here [pwd]
    cd $folder
    set code [catch {exec magic -dnull -noconsole -rcfile $rc extract.tcl >& magic.log} message]
    cd $here
    if {$code} {
        error "Magic failed, see [file join $folder magic.log]: $message"
    }
    foreach out {c_thresh.spice c_all.spice lvs.spice} {
        if {![file exists [file join $folder $out]]} {
            error "Magic wrote no $out, see [file join $folder magic.log]"
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "netlist: extraction took %.0f s" $seconds]
    return $seconds
}

# Read a SPICE file into logical lines
proc ::ucpadmod::netlist::lines {path} {
    if {![file readable $path]} {
        error "netlist not found: $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set result {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $result]} {
                error "$path: continuation line before any element"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Value of a capacitor line in fF
proc ::ucpadmod::netlist::farads {line} {
    set words [Words $line]
    if {[llength $words] != 4} {
        error "capacitor line not understood: $line"
    }
    set value [lindex $words 3]
    if {![regexp {^([-+0-9.eE]+)([fpn]?)$} $value -> number unit]
            || ![string is double -strict $number]} {
        error "capacitor value '$value' not understood: $line"
    }
    return [expr {$number * [dict get {f 1.0 p 1e3 n 1e6 {} 1e15} $unit]}]
}

# Words of an element line before any inline comment, which Magic writes
# as "$ **FLOATING" after some capacitors
proc ::ucpadmod::netlist::Words {line} {
    set words [regexp -all -inline {\S+} $line]
    set comment [lsearch -glob $words {$*}]
    if {$comment >= 0} {
        set words [lrange $words 0 [expr {$comment - 1}]]
    }
    return $words
}

# Sum the capacitors of a netlist, in fF
proc ::ucpadmod::netlist::capacitance {lines} {
    set total 0.0
    foreach line $lines {
        if {![string match {[Cc]*} $line]} {
            continue
        }
        set total [expr {$total + [farads $line]}]
    }
    return $total
}

# Capacitance between each pair of nodes, in fF, the two nodes in
# ascending order, whichever order the lines give them in
proc ::ucpadmod::netlist::merge {lines} {
    set pairs [dict create]
    foreach line $lines {
        set value [farads $line]
        if {$value <= 0} {
            error "capacitor is not positive: $line"
        }
        set nodes [lsort [lrange [Words $line] 1 2]]
        if {[lindex $nodes 0] eq [lindex $nodes 1]} {
            error "capacitor between a node and itself: $line"
        }
        dict set pairs $nodes [expr {([dict exists $pairs $nodes] ? [dict get $pairs $nodes] : 0.0) + $value}]
    }
    return $pairs
}

# A value rounded to a number of significant digits, written in fF
# without an exponent
proc ::ucpadmod::netlist::Round {value digits} {
    set rounded [format %.*e [expr {$digits - 1}] $value]
    set places [expr {max(0, $digits - 1 - int(floor(log10($rounded))))}]
    return [format %.*f $places $rounded]
}

# Capacitor lines in canonical form: one a pair of nodes, rounded, sorted
# by node names and numbered in that order. Magic writes the capacitors of
# one layout in another order from run to run, and with their last digit
# changed, so only this form can be hashed.
proc ::ucpadmod::netlist::canonical {lines {digits {}}} {
    if {$digits eq ""} {
        set digits $::ucpadmod::netlist::digits
    }
    set pairs [dict create]
    dict for {nodes value} [merge $lines] {
        dict set pairs [join $nodes] $value
    }
    set result {}
    set i 0
    foreach nodes [lsort -dictionary [dict keys $pairs]] {
        lappend result "C$i $nodes [Round [dict get $pairs $nodes] $digits]f"
        incr i
    }
    return $result
}

# Check canonical capacitor lines against the lines they were made from:
# the same pairs of nodes, in order, each value within a fraction of the
# merged one. Returns the largest relative change.
proc ::ucpadmod::netlist::check_canonical {raw lines fraction} {
    set pairs [merge $raw]
    set worst 0.0
    set previous {}
    set seen [dict create]
    set i 0
    foreach line $lines {
        set words [Words $line]
        if {[lindex $words 0] ne "C$i"} {
            error "canonical capacitor $i is named '[lindex $words 0]': $line"
        }
        set nodes [lrange $words 1 2]
        if {$nodes ne [lsort $nodes]} {
            error "canonical capacitor $i has its nodes out of order: $line"
        }
        set key [join $nodes]
        if {$previous ne "" && [lindex [lsort -dictionary [list $previous $key]] 0] ne $previous} {
            error "canonical capacitor $i is out of order: $line"
        }
        if {[dict exists $seen $key] || ![dict exists $pairs $nodes]} {
            error "canonical capacitor $i is no pair of the extraction, or a second one: $line"
        }
        dict set seen $key 1
        set merged [dict get $pairs $nodes]
        set change [expr {abs([farads $line] - $merged) / $merged}]
        if {$change > $fraction} {
            error [format "canonical capacitor %d moves %.6g fF to %s by %.3g, more than %g: %s" \
                $i $merged [lindex $words 3] $change $fraction $line]
        }
        set worst [expr {max($worst, $change)}]
        set previous $key
        incr i
    }
    if {[dict size $seen] != [dict size $pairs]} {
        error "the canonical form holds [dict size $seen] of [dict size $pairs] pairs of nodes"
    }
    return $worst
}

# Largest relative change that rounding to a number of digits can make
proc ::ucpadmod::netlist::fraction {{digits {}}} {
    if {$digits eq ""} {
        set digits $::ucpadmod::netlist::digits
    }
    return [expr {0.5 * 10.0 ** (1 - $digits)}]
}

# Map, check and wrap Magic's flat netlist
proc ::ucpadmod::netlist::prepare {pad in out {ports {}}} {
    set cell [dict get $pad cell]
    if {$ports eq ""} {
        set ports [::ucpadmod::pad::kit_ports $pad]
    }
    set body {}
    set header ""

    # Collect the elements and the subcircuit header
    foreach line [lines $in] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] ne $cell} {
                error "$in: subcircuit [lindex $words 1] is not $cell"
            }
            set header [lrange $words 2 end]
            continue
        }
        if {$first in {.ends .end}} {
            continue
        }
        if {[string index $first 0] ni {x c r d}} {
            error "$in: element not understood: $line"
        }
        lappend body $words
    }
    if {$header eq ""} {
        error "$in: no subcircuit $cell"
    }
    foreach port $ports {
        if {$port ni $header} {
            error "$in: kit port $port missing from the extracted cell"
        }
    }

    # Map the out-of-bin ESD devices and count them
    set map [dict get $pad esd_map]
    set mapped 0
    set index 0
    foreach words $body {
        set position [lsearch -exact $words [dict get $map from]]
        if {$position >= 0} {
            lset body $index $position [dict get $map to]
            incr mapped
        }
        incr index
    }
    if {$mapped != [dict get $map count]} {
        error "mapped $mapped [dict get $map from] instances, expected [dict get $map count]"
    }

    # Classify every node by what touches it
    set touch [dict create]
    foreach words $body {
        set kind [string tolower [string index [lindex $words 0] 0]]
        switch -- $kind {
            c {
                foreach node [lrange $words 1 2] { dict lappend touch $node c }
            }
            r - d {
                foreach node [lrange $words 1 2] { dict lappend touch $node r }
            }
            x {
                set nodes {}
                set model ""
                foreach word [lrange $words 1 end] {
                    if {[string match sky130_fd_pr__* $word]} {
                        set model $word
                        break
                    }
                    lappend nodes $word
                }
                if {$model eq ""} {
                    error "$in: instance without a kit model: [join $words]"
                }
                if {[string match *fet* $model]} {
                    if {[llength $nodes] != 4} {
                        error "$in: transistor without four terminals: [join $words]"
                    }
                    foreach node $nodes role {d g s b} { dict lappend touch $node $role }
                } else {
                    foreach node $nodes { dict lappend touch $node r }
                }
            }
        }
    }

    # Drop conductors that only capacitors touch; fail on floating gates
    set floating {}
    set islands {}
    dict for {node roles} $touch {
        if {$node in $header || $node eq "0"} {
            continue
        }
        set roles [lsort -unique $roles]
        if {"d" in $roles || "s" in $roles || "r" in $roles} {
            continue
        }
        if {$roles eq "c"} {
            lappend islands $node
        } else {
            lappend floating $node
        }
    }
    if {[llength $floating]} {
        error "floating nodes with no DC path: [lrange [lsort $floating] 0 9]"
    }
    set kept {}
    set capacitors {}
    set dropped_ff 0.0
    foreach words $body {
        if {[string match {[Cc]*} [lindex $words 0]]} {
            if {[lindex $words 1] in $islands || [lindex $words 2] in $islands} {
                set dropped_ff [expr {$dropped_ff + [capacitance [list [join $words]]]}]
            } else {
                lappend capacitors [join $words]
            }
            continue
        }
        lappend kept [join $words]
    }

    # Put the capacitors into canonical form and check it
    set canonical [canonical $capacitors]
    set change [check_canonical $capacitors $canonical [fraction]]
    lappend kept {*}$canonical

    # Write the wrapped netlist
    set tmp $out.tmp
    set f [open $tmp w]
    variable digits
    puts $f "* $cell extracted with Magic, capacitance only, [dict get $pad cthresh] fF threshold"
    puts $f "* written by ucpadmod netlist from the kit's layout; ESD instances mapped: $mapped"
    puts $f "* capacitors merged by node pair, rounded to $digits significant digits and sorted"
    puts $f ".subckt $cell [join $ports]"
    foreach line $kept {
        puts $f $line
    }
    puts $f ".ends $cell"
    close $f
    file rename -force $tmp $out

    set devices [dict create]
    foreach words $body {
        foreach word $words {
            if {[string match sky130_fd_pr__* $word]} {
                dict incr devices $word
                break
            }
        }
    }
    return [dict create mapped $mapped islands [lsort $islands] dropped_ff $dropped_ff \
        capacitance_ff [capacitance $kept] devices $devices elements [llength $kept] \
        capacitors [llength $capacitors] merged [llength $canonical] largest_change $change \
        raw_ff [capacitance $capacitors]]
}

# Hash of a netlist file, every byte of it
proc ::ucpadmod::netlist::hash {path} {
    package require sha256
    if {![file readable $path]} {
        error "netlist not found: $path"
    }
    return [::sha2::sha256 -hex -filename $path]
}
