# Netlist stage: extraction and preparation

package provide ucpadmod::netlist 1.0
package require ucpadmod::pad

namespace eval ::ucpadmod::netlist {}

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

# Sum the capacitors of a netlist, in fF
proc ::ucpadmod::netlist::capacitance {lines} {
    set total 0.0
    foreach line $lines {
        if {![string match {[Cc]*} $line]} {
            continue
        }
        set value [lindex $line 3]
        if {![regexp {^([-+0-9.eE]+)([fpn]?)$} $value -> number unit]
                || ![string is double -strict $number]} {
            error "capacitor value '$value' not understood: $line"
        }
        set total [expr {$total + $number * [dict get {f 1.0 p 1e3 n 1e6 {} 1e15} $unit]}]
    }
    return $total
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
    set dropped_ff 0.0
    foreach words $body {
        if {[string match {[Cc]*} [lindex $words 0]]
                && ([lindex $words 1] in $islands || [lindex $words 2] in $islands)} {
            set dropped_ff [expr {$dropped_ff + [capacitance [list [join $words]]]}]
            continue
        }
        lappend kept [join $words]
    }

    # Write the wrapped netlist
    set tmp $out.tmp
    set f [open $tmp w]
    puts $f "* $cell extracted with Magic, capacitance only, [dict get $pad cthresh] fF threshold"
    puts $f "* written by ucpadmod netlist from the kit's layout; ESD instances mapped: $mapped"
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
        capacitance_ff [capacitance $kept] devices $devices elements [llength $kept]]
}

# Content hash of a netlist, comments left out
proc ::ucpadmod::netlist::hash {path} {
    package require sha256
    set text {}
    foreach line [lines $path] {
        if {[string match {\**} [string trimleft $line]] || [string trim $line] eq ""} {
            continue
        }
        append text [string trim $line] \n
    }
    return [::sha2::sha256 -hex $text]
}

# Fingerprint that ties results to a netlist: the exact device lines, the
# count of capacitors and their total. Magic writes the capacitors of the
# same layout in another order, and with the seventh digit of a few values
# changed, from one run to the next, so their lines cannot be hashed.
proc ::ucpadmod::netlist::fingerprint {path} {
    package require sha256
    set devices {}
    set capacitors {}
    foreach line [lines $path] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        if {[string match {[Cc]*} $line]} {
            lappend capacitors $line
        } else {
            append devices [join [regexp -all -inline {\S+} $line]] \n
        }
    }
    return [dict create devices [::sha2::sha256 -hex $devices] \
        capacitors [llength $capacitors] \
        capacitance_ff [format %.6f [capacitance $capacitors]]]
}

# Whether two fingerprints belong to the same extraction
proc ::ucpadmod::netlist::same {a b {relative 1e-6}} {
    foreach key {devices capacitors capacitance_ff} {
        if {![dict exists $a $key] || ![dict exists $b $key]} {
            error "fingerprint lacks '$key'"
        }
    }
    if {[dict get $a devices] ne [dict get $b devices]} {
        return 0
    }
    if {[dict get $a capacitors] != [dict get $b capacitors]} {
        return 0
    }
    set ca [dict get $a capacitance_ff]
    set cb [dict get $b capacitance_ff]
    return [expr {abs($ca - $cb) <= $relative * max(abs($ca), abs($cb))}]
}
