# Paths of PAD's current above VDDIO

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
cd $root
package require ucpadmod::flow
set ::ucpadmod::flow::root $root

# Operating points at tt, 3.30 V, 1.775 V
set mode push_pull
set temps {-40 1.25 42.5}
set depths {0.6 0.9}
set states {off on}
set base {process 0 vddio 3.30 vccd 1.775}
# Forward voltages of the junction deck
set forward {0.6 0.75 0.9}
# Share of PAD's current above which a device is listed
set share 0.05
set workers 4
set folder build/doc-runs/secondpath
# With -reuse, read the runs already in the folder again
set reuse [expr {[lindex $argv 0] eq "-reuse"}]

set pad [::ucpadmod::flow::Pad]
set netlist [file normalize [::ucpadmod::flow::NetlistPath $pad]]
set models [::ucpadmod::decks::models $pad]
set ports [::ucpadmod::pad::kit_ports $pad]
set ties [dict get $pad ties]

# Format a current in mA
proc mA {value} {
    return [format %.4f [expr {$value * 1e3}]]
}

# Shorten a net to its last two levels
proc short {net} {
    return [join [lrange [split $net /] end-1 end] /]
}

# Sum a terminal's parts
proc total {parts} {
    return [::tcl::mathop::+ {*}$parts]
}

# Write a file
proc put {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

# Read the netlist's devices
proc read_devices {netlist} {
    set f [open $netlist]
    set text [read $f]
    close $f
    set devices {}
    foreach line [split $text \n] {
        set letter [string toupper [string index $line 0]]
        if {$letter ni {X R}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set at [lsearch -glob [lrange $fields 1 end] sky130_fd_pr__*]
        if {$at < 0} {
            error "no kit model on the line of $name"
        }
        set model [lindex $fields [expr {$at + 1}]]
        set nets [lrange $fields 1 $at]
        set params [lrange $fields [expr {$at + 2}] end]
        set geometry [dict create]
        foreach word $params {
            lassign [split $word =] key value
            dict set geometry $key $value
        }

        # Name the kit's element inside each subcircuit: one BSIM4 instance
        # for a transistor, one resistor for a poly resistor
        set lower [string tolower $name]
        if {[string match *fet* $model]} {
            set kind fet
            set vector m.xpad.$lower.m$model
            set count 4
        } elseif {$letter eq "X"} {
            set kind res
            set vector r.xpad.$lower.r$model
            set count 2
        } else {
            set kind res
            set vector r.xpad.$lower
            set count 2
        }
        if {[llength $nets] != $count} {
            error "$name: $model needs $count nets, the netlist gives [llength $nets]"
        }
        lappend devices [dict create name $name model $model nets $nets params $params \
            geometry $geometry vector $vector kind $kind \
            type [expr {[string match *pfet* $model] ? -1 : 1}]]
    }
    return $devices
}

# Whether a transistor's terminal has neither area nor perimeter
proc bare {device terminal} {
    if {[dict get $device kind] ne "fet" || $terminal ni {0 2}} {
        return 0
    }
    set side [expr {$terminal == 0 ? "d" : "s"}]
    set geometry [dict get $device geometry]
    foreach key [list a$side p$side] {
        if {![dict exists $geometry $key] || [dict get $geometry $key] != 0} {
            return 0
        }
    }
    return 1
}

# Quantities printed of each kind of device
proc quantities {kind} {
    if {$kind eq "fet"} {
        return {id ibd ibs isub igidl igisl vds}
    }
    return {i}
}

# Map the pad's ports to nodes
proc signal_map {} {
    global pad mode supplies
    # Map the signals as the I-V deck does
    set signals [::ucpadmod::decks::mode_signals $pad $mode 1]
    dict set signals OE_N oen
    dict for {port node} $signals {
        if {$node eq "0"} {
            dict set signals $port sig
        }
    }

    # Give every supply port a node of its own
    foreach port $supplies {
        dict set signals $port p_[string tolower $port]
    }
    return $signals
}

# Write one operating point's deck
proc write_deck {run corner offset state} {
    global pad ports ties models netlist devices supplies
    file mkdir $run
    ::ucpadmod::decks::spiceinit $run [::ucpadmod::characterise::iv_behaviour]
    lassign [::ucpadmod::decks::corner_fields [list $corner] "" op] direction fields
    set fields [lindex $fields 0]
    set vccd [dict get $corner vccd]

    # Connect each supply port to its rail
    set senses {}
    foreach port $supplies {
        set rail [dict get {vddio vddio vccd vccd 0 vss} [dict get $ties $port value]]
        lappend senses "vp_[string tolower $port] $rail p_[string tolower $port] dc 0"
    }

    # Print every device's currents
    set prints {}
    set redirect >
    foreach device $devices {
        set vector [dict get $device vector]
        set words [lmap quantity [quantities [dict get $device kind]] {string cat @$vector\[$quantity\]}]
        lappend prints "print [join $words] $redirect devices.txt"
        set redirect >>
    }

    put [file join $run deck.sp] [join [list \
        "Operating point of PAD at VDDIO + $offset V, driver $state, [dict get $corner temp] C" \
        ".lib \"$models\" $direction" \
        ".include \"$netlist\"" \
        "" \
        "* Supplies and ties of the I-V deck, each supply port through a sense" \
        "* source of its own from its rail, so that each port's current is measured" \
        "vvddio vddio 0 dc [dict get $corner vddio]" \
        "vvccd vccd 0 dc $vccd" \
        "vvss vss 0 dc 0" \
        "vsig sig 0 dc 0" \
        {*}$senses \
        "" \
        "* PAD above VDDIO through a sense source whose current flows into PAD" \
        "bpad pad_source 0 v = v(vddio) + $offset" \
        "vpad pad_source pad dc 0" \
        "" \
        "* Output data and enable" \
        "vout out sig dc 0" \
        "voen oen sig dc 0" \
        [::ucpadmod::decks::instance $pad [signal_map] $ports vss] \
        "" \
        ".control" \
        "set num_threads=1" \
        [dict get $fields PROCESS] \
        "* Set options after any reset, which restores the netlist's own" \
        "option [::ucpadmod::characterise::iv_options]" \
        "option temp=[dict get $fields TEMP]" \
        "alter vvddio dc=[dict get $corner vddio]" \
        "alter vvccd dc=$vccd" \
        "" \
        "* Hold OUT high as the sweeps against VDDIO do" \
        "alter vout dc=$vccd" \
        "alter voen dc=[expr {$state eq "on" ? 0 : $vccd}]" \
        "op" \
        "echo \"secondpath op done\"" \
        "print all > nodes.txt" \
        {*}$prints \
        ".endc" \
        ".end"] \n]
}

# Find the two transistors of the junction deck
proc junction_devices {} {
    global devices
    # Take the nets that a resistor connects to PAD
    set outputs {}
    foreach device $devices {
        set nets [dict get $device nets]
        if {[dict get $device kind] eq "res" && "PAD" in $nets} {
            lappend outputs {*}[lsearch -all -inline -not -exact $nets PAD]
        }
    }

    # Take a bare terminal on those nets and a drawn drain at PAD
    set zero ""
    set drawn ""
    foreach device $devices {
        if {[dict get $device kind] ne "fet" || [dict get $device type] != -1} {
            continue
        }
        foreach terminal {0 2} {
            set net [lindex [dict get $device nets] $terminal]
            if {$zero eq "" && $net in $outputs && [bare $device $terminal]} {
                set zero [list $device $terminal]
            }
            if {$drawn eq "" && $net eq "PAD" && ![bare $device $terminal]} {
                set drawn [list $device $terminal]
            }
        }
    }
    if {$zero eq "" || $drawn eq ""} {
        error "the netlist lacks a bare PMOS terminal behind PAD's resistors or a PMOS drain at PAD"
    }
    return [list zero $zero drawn $drawn]
}

# Write the junction deck
proc write_junction_deck {run pair} {
    global models base temps forward
    file mkdir $run
    ::ucpadmod::decks::spiceinit $run [::ucpadmod::characterise::iv_behaviour]
    set corner [dict merge $base [dict create temp [lindex $temps 0]]]
    lassign [::ucpadmod::decks::corner_fields [list $corner] "" op] direction fields
    set fields [lindex $fields 0]
    set vddio [dict get $base vddio]

    # Put each device's junction terminal on its own source, the rest at VDDIO
    set lines {}
    set probes {}
    dict for {role item} $pair {
        lassign $item device terminal
        set nets [lrepeat 4 vddio]
        lset nets $terminal j_$role
        lappend lines "vj_$role j_$role 0 dc $vddio" \
            "x$role [join $nets] [dict get $device model] [join [dict get $device params]]"
        lappend probes "@m.x$role.m[dict get $device model]\[[expr {$terminal == 0 ? "ibd" : "ibs"}]\]"
    }

    # Step the temperature and the forward voltage
    set steps {}
    foreach temp $temps {
        foreach v $forward {
            lappend steps "option temp=$temp"
            foreach role [dict keys $pair] {
                lappend steps "alter vj_$role dc=[expr {$vddio + $v}]"
            }
            lappend steps op "echo \"junction $temp $v\"" "print [join $probes]"
        }
    }

    put [file join $run deck.sp] [join [list \
        "Junctions of a bare and a drawn PMOS terminal against temperature" \
        ".lib \"$models\" $direction" \
        "" \
        "vvddio vddio 0 dc $vddio" \
        {*}$lines \
        "" \
        ".control" \
        "set num_threads=1" \
        [dict get $fields PROCESS] \
        "option [::ucpadmod::characterise::iv_options]" \
        {*}$steps \
        "echo \"secondpath junctions done\"" \
        ".endc" \
        ".end"] \n]
}

# Read "name = value" lines of an ngspice print
proc read_print {path} {
    set values [dict create]
    set f [open $path]
    foreach line [split [read $f] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    close $f
    return $values
}

# Check a run's log and return why it failed, or nothing
proc failure {name log marker} {
    global result
    if {$name in [dict get $result failed]} {
        return "ngspice exited with an error"
    }
    if {[string first "Transient op started" $log] >= 0} {
        return "the operating point needed the transient operating point"
    }
    if {[regexp -nocase -line {^.*error.*$} $log message]} {
        return "the log shows: [string trim $message]"
    }
    if {[string first $marker $log] < 0} {
        return "the run stopped before the operating point"
    }
    return ""
}

# Read a file
proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Node of a netlist net in the deck
proc node {net} {
    global port_nodes
    if {[dict exists $port_nodes $net]} {
        return [dict get $port_nodes $net]
    }
    return xpad.[string tolower $net]
}

# Currents into each terminal of a device, as channel, junction and other
proc terminal_currents {device values} {
    set vector [dict get $device vector]
    foreach quantity [quantities [dict get $device kind]] {
        set key @$vector\[$quantity\]
        if {![dict exists $values $key]} {
            error "the run printed no $key"
        }
        set q($quantity) [dict get $values $key]
    }
    if {[dict get $device kind] eq "res"} {
        return [list [list $q(i) 0.0 0.0] [list [expr {-$q(i)}] 0.0 0.0]]
    }

    # Undo BSIM4's normalisation. Its id is the channel current in its
    # mode's frame, positive from the mode's drain; its junction currents
    # flow from the body in NMOS terms; impact ionisation leaves the mode's
    # drain. The body takes what the other terminals give.
    set t [dict get $device type]
    set ahead [expr {$q(vds) >= 0}]
    set channel [expr {$t * ($ahead ? 1 : -1) * $q(id)}]
    set drain [list $channel [expr {-$t * $q(ibd)}] \
        [expr {$t * ($q(igidl) + ($ahead ? $q(isub) : 0.0))}]]
    set source [list [expr {-$channel}] [expr {-$t * $q(ibs)}] \
        [expr {$t * ($q(igisl) + ($ahead ? 0.0 : $q(isub)))}]]
    set body [expr {-([total $drain] + [total $source])}]
    return [list $drain {0.0 0.0 0.0} $source [list 0.0 $body 0.0]]
}

# List the devices and the supply ports
set devices [read_devices $netlist]
set supplies {}
foreach port $ports {
    if {[dict exists $ties $port] && [regexp {supply$|^ground$} [dict get $ties $port use]]} {
        lappend supplies $port
    }
}
set pair [junction_devices]
puts stderr "secondpath: [llength $devices] devices, supply ports [join $supplies {, }]"
puts stderr "secondpath: junction deck on [dict get [lindex [dict get $pair zero] 0] name] (bare)\
    and [dict get [lindex [dict get $pair drawn] 0] name] (drawn)"

# Write the decks
if {!$reuse} {
    file delete -force $folder
    file mkdir $folder
}
set jobs {}
set points {}
foreach temp $temps {
    foreach offset $depths {
        foreach state $states {
            set corner [dict merge $base [dict create temp $temp]]
            set name [format "t%+.2f_d%.1f_%s" $temp $offset $state]
            set run [file join $folder $name]
            if {!$reuse} {
                write_deck $run $corner $offset $state
            }
            lappend jobs [list $name $run "ngspice -b deck.sp > ngspice.log 2>&1"]
            lappend points [dict create name $name run $run temp $temp offset $offset state $state]
        }
    }
}
set junction_run [file join $folder junctions]
if {!$reuse} {
    write_junction_deck $junction_run $pair
}
lappend jobs [list junctions $junction_run "ngspice -b deck.sp > ngspice.log 2>&1"]

# Run the decks and keep their times
if {$reuse} {
    set result [slurp [file join $folder times.txt]]
    puts stderr "secondpath: reading the [llength $jobs] runs in $folder again"
} else {
    ::ucpadmod::run::write_jobs [file join $folder jobs.txt] $jobs
    puts stderr "secondpath: [llength $jobs] ngspice jobs in $folder, $workers at a time"
    set start [clock milliseconds]
    set result [::ucpadmod::run::pool [file join $folder jobs.txt] -workers $workers]
    dict set result wall [expr {([clock milliseconds] - $start) / 1000.0}]
    put [file join $folder times.txt] $result
}
set cpu [::tcl::mathop::+ {*}[dict values [dict get $result seconds]]]

# Map the ports to the deck's nodes
set line [string map {"\n+" ""} [::ucpadmod::decks::instance $pad [signal_map] $ports vss]]
set port_nodes [dict create]
foreach port $ports node [lrange [regexp -all -inline {\S+} $line] 1 end-1] {
    dict set port_nodes $port $node
}

# Check and read each operating point
set summary {}
set failed {}
foreach point $points {
    set name [dict get $point name]
    set run [dict get $point run]
    set log [slurp [file join $run ngspice.log]]
    set reason [failure $name $log "secondpath op done"]
    if {$reason ne ""} {
        puts ""
        puts "$name: FAILED, $reason"
        lappend failed $name
        continue
    }
    set solution [expr {[string first "source stepping" $log] >= 0 ? "source stepping" :
        [string first "gmin stepping" $log] >= 0 ? "gmin stepping" : "direct"}]
    set values [dict merge [read_print [file join $run nodes.txt]] [read_print [file join $run devices.txt]]]
    set ipad [dict get $values vpad#branch]

    # Sum each device's currents into the nets
    set into [dict create]
    set groups [dict create]
    set listed {}
    set pullup {0.0 0.0}
    set bare_junctions 0.0
    foreach device $devices {
        set nets [dict get $device nets]
        set currents [terminal_currents $device $values]
        set largest 0.0
        set terminal 0
        foreach net $nets parts $currents {
            if {![dict exists $into $net]} {
                dict set into $net 0.0
            }
            dict set into $net [expr {[dict get $into $net] + [total $parts]}]
            set largest [expr {max($largest, abs([total $parts]))}]
            if {[bare $device $terminal]} {
                set bare_junctions [expr {$bare_junctions + [lindex $parts 1]}]
            }
            incr terminal
        }
        if {$largest > $share * abs($ipad)} {
            lappend listed [list $device $currents]
        }

        # Group what the devices at PAD take from it
        foreach net $nets parts $currents {
            if {$net ne "PAD" || [total $parts] == 0.0} {
                continue
            }
            if {[dict get $device kind] eq "fet"} {
                set key "[dict get $device model] gate [short [lindex $nets 1]]"
                if {[dict get $device type] == -1} {
                    lassign $parts c j o
                    lset pullup 0 [expr {[lindex $pullup 0] + $c}]
                    lset pullup 1 [expr {[lindex $pullup 1] + $j + $o}]
                }
            } else {
                set other [lindex $nets [expr {$net eq [lindex $nets 0] ? 1 : 0}]]
                set key "[dict get $device model] to [short $other]"
            }
            if {![dict exists $groups $key]} {
                dict set groups $key {count 0 channel 0.0 junction 0.0 other 0.0 largest 0.0}
            }
            if {abs([total $parts]) > [dict get $groups $key largest]} {
                dict set groups $key largest [expr {abs([total $parts])}]
                dict set groups $key device [list $device $currents]
            }
            dict set groups $key count [expr {[dict get $groups $key count] + 1}]
            foreach field {channel junction other} part $parts {
                dict set groups $key $field [expr {[dict get $groups $key $field] + $part}]
            }
        }
    }

    # Add the largest finger of each group above the share, where parallel
    # fingers each carry less than it
    set names [lmap item $listed {dict get [lindex $item 0] name}]
    dict for {key group} $groups {
        set part [expr {[dict get $group channel] + [dict get $group junction] + [dict get $group other]}]
        if {abs($part) > $share * abs($ipad)
                && [dict get [lindex [dict get $group device] 0] name] ni $names} {
            lappend listed [concat [dict get $group device] [list "largest of [dict get $group count]"]]
        }
    }

    # Check Kirchhoff's law at PAD and the ports
    set worst 0.0
    foreach port $supplies {
        set sense [dict get $values vp_[string tolower $port]#branch]
        set worst [expr {max($worst, abs([dict get $into $port] - $sense))}]
    }

    # Print the point
    puts ""
    puts [format "%s: %s C, PAD = VDDIO + %s V, driver %s, I(PAD) = %s mA (%s)" $name \
        [dict get $point temp] [dict get $point offset] [dict get $point state] [mA $ipad] $solution]
    puts [format "  Kirchhoff's law: the devices at PAD take the sense source's current to %+.4f %%,\
        the worst supply port's to %.3g A" [expr {100.0 * ([dict get $into PAD] - $ipad) / $ipad}] $worst]
    set outflow [dict create]
    set text "  leaves through (mA):"
    foreach port $supplies {
        dict set outflow $port [expr {-[dict get $values vp_[string tolower $port]#branch]}]
        if {abs([dict get $outflow $port]) > 1e-3 * abs($ipad)} {
            append text " $port [mA [dict get $outflow $port]]"
        }
    }
    # Take the ties' current as what the rails sink beyond the ports
    set tied [expr {[dict get $values vvddio#branch] + [dict get $values vvccd#branch] \
        + [dict get $values vvss#branch] + [dict get $values vsig#branch] \
        - [::tcl::mathop::+ {*}[dict values $outflow]]}]
    if {abs($tied) > 1e-3 * abs($ipad)} {
        append text " ties [mA $tied]"
    }
    puts $text
    puts "  PAD's current by group of devices at PAD (% of I(PAD)):"
    puts [format "    %-72s %5s %8s %8s %8s" group count channel junction other]
    set rows {}
    dict for {key group} $groups {
        lappend rows [list $key $group [expr {abs([dict get $group channel] + [dict get $group junction] \
            + [dict get $group other])}]]
    }
    foreach row [lsort -real -decreasing -index 2 $rows] {
        lassign $row key group size
        if {$size < 1e-3 * abs($ipad)} {
            continue
        }
        puts [format "    %-72s %5d %8.2f %8.2f %8.2f" $key [dict get $group count] \
            [expr {100.0 * [dict get $group channel] / $ipad}] \
            [expr {100.0 * [dict get $group junction] / $ipad}] \
            [expr {100.0 * [dict get $group other] / $ipad}]]
    }
    puts "  devices above [expr {round(100 * $share)}] % of I(PAD), or the largest of a group above it:\
        current into each terminal (mA; d and s as channel + junction + other) at its voltage (V)"
    foreach item $listed {
        lassign $item device currents note
        set fet [expr {[dict get $device kind] eq "fet"}]
        set words {}
        foreach label [expr {$fet ? {d g s b} : {r0 r1}}] net [dict get $device nets] parts $currents {
            set v [dict get $values [node $net]]
            if {$fet && $label in {d s}} {
                lassign $parts c j o
                lappend words [format "%s %s (%s + %s + %s) at %.4f" $label [mA [total $parts]] \
                    [mA $c] [mA $j] [mA $o] $v]
            } else {
                lappend words [format "%s %s at %.4f" $label [mA [total $parts]] $v]
            }
        }
        puts [format "    %-6s %-30s %s" [dict get $device name] [dict get $device model] [join $words ", "]]
        set extra [expr {$fet ? [list [join [dict get $device params]]] : {}}]
        if {$note ne ""} {
            lappend extra $note
        }
        puts "           nets [join [lmap net [dict get $device nets] {short $net}] {, }][join [lmap word $extra {string cat "; " $word}] ""]"
    }

    # Keep the shares for the table
    set grounds 0.0
    foreach port {VSSIO VSSIO_Q VSSD VSSA} {
        set grounds [expr {$grounds + [dict get $outflow $port]}]
    }
    lassign $pullup channel junction
    lappend summary [list $name $ipad $channel $junction $bare_junctions \
        [expr {$ipad - $channel - $junction - $bare_junctions}] \
        [dict get $outflow VDDIO] [dict get $outflow VDDIO_Q] $grounds $solution]
}

# Read the junction deck
puts ""
set log [slurp [file join $junction_run ngspice.log]]
set reason [failure junctions $log "secondpath junctions done"]
if {$reason ne ""} {
    puts "junctions: FAILED, $reason"
    lappend failed junctions
} else {
    set zero [lindex [dict get $pair zero] 0]
    set drawn [lindex [dict get $pair drawn] 0]
    puts "Forward current of one PMOS junction to its well at VDDIO (A): [dict get $zero name]'s bare\
        terminal ([join [dict get $zero params]]) and [dict get $drawn name]'s drawn drain ([join [dict get $drawn params]])"
    puts [format "%8s %8s %14s %14s" T(C) V(V) bare drawn]
    foreach {- temp v bare_current drawn_current} [regexp -all -inline \
            {junction (\S+) (\S+)\n@\S+ = (\S+)\n@\S+ = (\S+)} $log] {
        puts [format "%8s %8s %14.4e %14.4e" $temp $v $bare_current $drawn_current]
    }
}

# Print the table
puts ""
puts "PAD's current above VDDIO at tt, 3.30 V, 1.775 V (% of I(PAD)): the pull-up's channel and drain"
puts "junctions at PAD, the bare junctions behind PAD's resistors, the rest, and the current of each rail (mA)"
puts [format "%-18s %9s %8s %8s %8s %8s %9s %9s %9s  %s" point I(PAD) pu-ch% pu-jn% bare% rest% \
    VDDIO VDDIO_Q grounds solution]
foreach row $summary {
    lassign $row name ipad channel junction bare_part rest vddio vddio_q grounds solution
    puts [format "%-18s %9.4f %8.2f %8.2f %8.2f %8.2f %9.4f %9.4f %9.4f  %s" $name [expr {$ipad * 1e3}] \
        [expr {100 * $channel / $ipad}] [expr {100 * $junction / $ipad}] [expr {100 * $bare_part / $ipad}] \
        [expr {100 * $rest / $ipad}] [expr {$vddio * 1e3}] [expr {$vddio_q * 1e3}] [expr {$grounds * 1e3}] \
        $solution]
}
foreach name $failed {
    puts [format "%-18s FAILED" $name]
}
puts [format "%d runs, %d at a time: %.1f s, %.2f core-minutes" [llength $jobs] $workers \
    [dict get $result wall] [expr {$cpu / 60.0}]]
