# Newton restarts of the I-V sweeps at a fast cold corner

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
cd $root
package require ucpadmod::flow
set ::ucpadmod::flow::root $root

# Name the corners, net and shunt
set workers [expr {[llength $argv] ? [lindex $argv 0] : 3}]
set failing {process 0.5 vddio 3.63 vccd 1.95 temp 2}
set reference {process 0 vddio 3.30 vccd 1.80 temp 0}
set net xpad.li_4745_6400#
set shorts {R54 R59 R65}
set shunt [dict get [::ucpadmod::characterise::iv_tolerances] gmin]
set pad [::ucpadmod::flow::Pad]
set netlist [file normalize [::ucpadmod::flow::NetlistPath $pad]]
set grid [::ucpadmod::band::iv_grid 3v3]
set folder [file normalize build/doc-runs/ivconverge]
file delete -force $folder
file mkdir $folder

# Read and write whole files
proc read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Replace one piece exactly once
proc replace_once {text old new} {
    set at [string first $old $text]
    if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
        error "the deck does not hold \"[string trim $old]\" exactly once"
    }
    return [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
}

# Keep a deck unchanged
proc unchanged {text} {
    return $text
}

# Add gshunt to the options
proc with_gshunt {text} {
    set line "\noption [::ucpadmod::characterise::iv_options]\n"
    return [replace_once $text $line "[string trimright $line] gshunt=$::shunt\n"]
}

# Write one corner's edited jobs
proc write_jobs {name corner edit} {
    set dir [file join $::folder $name]
    set jobs [::ucpadmod::characterise::jobs $::pad push_pull [list $corner] $dir $::netlist iv {} {} $::grid]
    foreach job $jobs {
        set path [file join [lindex $job 1] deck.sp]
        write_text $path [$edit [read_text $path]]
    }
    return [lmap job $jobs {lreplace $job 0 0 $name.[lindex $job 0]}]
}

# Run jobs in the pool
proc run_jobs {name jobs} {
    set path [file join $::folder $name.txt]
    ::ucpadmod::run::write_jobs $path $jobs
    set result [::ucpadmod::run::pool $path -workers $::workers]
    if {[llength [dict get $result failed]]} {
        error "ngspice failed in [dict get $result failed]"
    }
    return [dict get $result seconds]
}

# Count steppings after a marker
proc steppings {log marker} {
    set text [::ucpadmod::measure::ReadLog $log]
    set at [string first $marker $text]
    if {$at < 0} {
        error "$log does not show \"$marker\""
    }
    set text [string range $text $at end]
    return [list [regexp -all {Starting dynamic gmin stepping} $text] \
        [regexp -all {Transient op started} $text]]
}

# Write the present decks
puts stderr "ivconverge: decks in $folder"
set present [write_jobs present_failing $failing unchanged]
set against [lsearch -inline -index 0 $present *_vddio]
set deck [read_text [file join [lindex $against 1] deck.sp]]

# Cut the deck against VDDIO after its starting state. A DC sweep solves
# its first point from the junctions' initial voltages and each later point
# from the point before; here four such restarts follow at the first
# point's PAD voltage, 1e-9 of the index apart.
if {![regexp {^(.*?\nalter vindex dc=(\d+)\nop\n)} $deck -> head zero]} {
    error "no starting state found in the deck against VDDIO"
}
set tail [join [list "echo \"ucpadmod restarts\"" "let start_net = v($net)" "print start_net" \
    "dc vindex $zero [expr {$zero + 4e-9}] 1e-9" "let restart_net = v($net)\[4\]" \
    "print restart_net" ".endc" ".end"] \n]

# Copy the netlist with the net's three metal shorts, 6.5 milliohm each,
# made 1000 times as long
set text [read_text $netlist]
foreach name $shorts {
    if {![regsub -line "^($name .* sky130_fd_pr__res_generic_m1 .*l=10)m\$" $text {\1} text]} {
        error "no metal short $name of length 10m in $netlist"
    }
}
set longer [file join $folder netlist_longer_shorts.spice]
write_text $longer $text

# Name the variants of the cut deck
set variants [list \
    extracted $head \
    longer_shorts [replace_once $head "\"$netlist\"" "\"$longer\""] \
    ground_1pS [replace_once $head "\n.control\n" "\nrnet $net 0 [expr {1.0 / $shunt}]\n.control\n"] \
    vddio_1pS [replace_once $head "\n.control\n" "\nrnet $net vddio [expr {1.0 / $shunt}]\n.control\n"] \
    into_3.5pA [replace_once $head "\n.control\n" "\ninet 0 $net dc 3.5e-12\n.control\n"] \
    gshunt [with_gshunt $head]]
set jobs {}
foreach {name text} $variants {
    set dir [file join $folder restarts $name]
    ::ucpadmod::decks::spiceinit $dir [::ucpadmod::characterise::iv_behaviour]
    write_text [file join $dir deck.sp] $text$tail
    lappend jobs [list restarts.$name $dir "ngspice -b deck.sp > ngspice.log 2>&1"]
}

# Run the restarts
puts stderr "ivconverge: [llength $jobs] decks of four restarts at the first point"
set seconds [run_jobs restarts $jobs]

# Report the restarts
puts "Restarts at the first point of the driving sweep against VDDIO, [::ucpadmod::characterise::corner_id $failing]"
puts ""
puts "| variant | gmin steppings in 4 restarts | $net at the start (V) | after the last restart (V) | seconds |"
puts "|---|---|---|---|---|"
foreach {name text} $variants {
    set log [file join $folder restarts $name ngspice.log]
    lassign [steppings $log "ucpadmod restarts"] dynamic transient
    set start [::ucpadmod::measure::meas_values $log start_net]
    set restart [::ucpadmod::measure::meas_values $log restart_net]
    if {$transient} {
        append dynamic ", $transient transient op"
    }
    puts [format "| %s | %s | %.7f | %.7f | %.0f |" $name $dynamic $start $restart \
        [dict get $seconds restarts.$name]]
}
puts ""

# Write the whole jobs
set jobs [list $against]
lappend jobs {*}[write_jobs present_reference $reference unchanged]
lappend jobs {*}[write_jobs gshunt_failing $failing with_gshunt]
lappend jobs {*}[write_jobs gshunt_reference $reference with_gshunt]

# Run the whole jobs
puts stderr "ivconverge: [llength $jobs] I-V jobs"
set seconds [dict merge $seconds [run_jobs jobs $jobs]]

# Collect a folder with the shunt counted at every point. The collection
# counts the shunt of gmin on every equation only after a source stepping
# and drops it after a gmin stepping, which gshunt outlasts; gshunt is
# gmin here, so the conductance is the same.
proc collect_shunted {dir} {
    rename ::ucpadmod::characterise::iv_shunt_points kept_shunt_points
    proc ::ucpadmod::characterise::iv_shunt_points {text start} {
        return [dict create conductance [::ucpadmod::characterise::ShuntConductance $text]]
    }
    set failed [catch {::ucpadmod::characterise::collect $dir} result]
    rename ::ucpadmod::characterise::iv_shunt_points {}
    rename kept_shunt_points ::ucpadmod::characterise::iv_shunt_points
    if {$failed} {
        return -code error $result
    }
    return $result
}

# Shorten a collection's failure
proc failure {message} {
    set line [lindex [split $message \n] [expr {[string match "*job(s) failed:*" $message] ? 1 : 0}]]
    regexp {\.(?:dat|log): (.*)$} $line -> line
    return [string range $line 0 140]
}

# Report each job
puts "Whole jobs"
puts ""
puts "| job | gmin steppings after the start | transient op after the start | seconds |"
puts "|---|---|---|---|"
foreach job $jobs {
    lassign [steppings [file join [lindex $job 1] ngspice.log] "ucpadmod started"] dynamic transient
    puts [format "| %s | %d | %d | %.0f |" [lindex $job 0] $dynamic $transient [dict get $seconds [lindex $job 0]]]
}
puts ""

# Report each folder's collection
puts "| folder | collects | collects with the shunt counted at every point |"
puts "|---|---|---|"
set collected [dict create]
foreach name {present_reference gshunt_failing gshunt_reference} {
    set dir [file join $folder $name]
    if {[catch {::ucpadmod::characterise::collect $dir} result]} {
        set plain "no: [failure $result]"
    } else {
        set plain yes
        dict set collected plain $name $result
    }
    if {[catch {collect_shunted $dir} result]} {
        set shunted "no: [failure $result]"
    } else {
        set shunted yes
        dict set collected shunted $name $result
    }
    puts "| $name | $plain | $shunted |"
}
puts ""

# Compare the reference corner's files
set same 0
set files 0
foreach path [glob [file join $folder present_reference * iv0_*.dat]] {
    set other [string map [list /present_reference/ /gshunt_reference/] $path]
    incr files
    if {[read_text $path] eq [read_text $other]} {
        incr same
    }
}
puts "Reference corner: $same of $files wrdata files equal byte for byte with gshunt"

# Compare the reference corner's entries
if {[dict exists $collected plain present_reference] && [dict exists $collected shunted gshunt_reference]} {
    set before [dict get $collected plain present_reference]
    set after [dict get $collected shunted gshunt_reference]
    set worst 0.0
    set relative 0.0
    set count 0
    dict for {id item} $before {
        dict for {key value} [dict get $item entries] {
            set new [dict get $after $id entries $key]
            incr count
            if {[string match iv.* $key]} {
                set worst [expr {max($worst, abs($new - $value) / [::ucpadmod::model::iv_bound $value])}]
            }
            if {$value != 0} {
                set relative [expr {max($relative, abs($new / $value - 1.0))}]
            }
        }
    }
    puts [format "Reference corner: %d entries, largest I-V change %.3g of the bound, largest relative change %.3g" \
        $count $worst $relative]
}

# Report the core time
set total 0.0
dict for {name value} $seconds {
    set total [expr {$total + $value}]
}
puts stderr [format "ivconverge: %.1f core-minutes of ngspice" [expr {$total / 60.0}]]
