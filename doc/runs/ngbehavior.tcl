# ngspice's compatibility modes on the kit's models: bins, operating points and tables

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ucpadmod::pad
package require ucpadmod::band
package require ucpadmod::decks
package require ucpadmod::characterise
package require ucpadmod::measure
package require ucpadmod::model
package require ucpadmod::run

set mode push_pull
set pad [::ucpadmod::pad::load [file join $root pads sky130_fd_io__top_gpiov2.tcl]]
set ports [::ucpadmod::pad::kit_ports $pad]
set models [::ucpadmod::decks::models $pad]
set netlist [file join $root build netlist sky130_fd_io__top_gpiov2.spice]
set training [::ucpadmod::model::read_training \
    [file join $root pads training sky130_fd_io__top_gpiov2_3v3_push_pull.tcl]]
set folder [file join $root build doc-runs ngbehavior]
# With -reuse, measure the runs already in the folder again; with -decks,
# only write the decks
set reuse [expr {[lindex $argv 0] eq "-reuse"}]
set decks_only [expr {[lindex $argv 0] eq "-decks"}]
if {!$reuse} {
    file delete -force $folder
    file mkdir $folder
}

# .spiceinit lines of each mode
set modes {
    hsa   {{set ngbehavior=hsa} {set ng_nomodcheck}}
    plain {{set ng_nomodcheck}}
    spe   {{set ngbehavior=spe} {set ng_nomodcheck}}
}

# Both process directions at both temperature ends, from the design
set corners {
    {process -1 vddio 2.97 vccd 1.95 temp -40}
    {process -1 vddio 2.97 vccd 1.6 temp 125}
    {process 1 vddio 2.97 vccd 1.6 temp -40}
    {process 1 vddio 3.63 vccd 1.95 temp 125}
}

# Operating points whose solution ends at a fallback in the present deck:
# the point of the job against VDDIO at p = +1, 2.97 V, 1.60 V, -40 C whose
# rails returned less than PAD took (PAD at 1.17 V), and the cold check
# corner's disabled pad at 1.8 V; each with the settings tried
set points {
    rails {process 1 vddio 2.97 vccd 1.6 temp -40 pad 1.17 out 1}
    check {process 0 vddio 3.63 vccd 1.95 temp -40 pad 1.8 out 0}
}
set settings {
    hsa       {mode hsa options {}}
    hsa_itl1  {mode hsa options {itl1=1000}}
    hsa_gmin1 {mode hsa options {gminsteps=1}}
    hsa_src   {mode hsa options {gminsteps=0}}
    plain     {mode plain options {}}
    spe       {mode spe options {}}
}

proc put {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc spiceinit {run name} {
    global modes
    file mkdir $run
    put [file join $run .spiceinit] [join [dict get $modes $name] \n]\n
}

# Operating-point deck of the pad with every signal input on a sense
# source, OUT high where the corner's out is 1
proc op_deck {run corner pad_v enabled options tail} {
    global pad ports models netlist mode
    lassign [::ucpadmod::decks::section [dict get $corner process]] direction factor
    set signals [::ucpadmod::decks::mode_signals $pad $mode 1]
    set sources {}
    foreach port {OUT OE_N {DM[2]} {DM[1]} {DM[0]} SLOW INP_DIS} {
        set node s_[string tolower [string map {[ "" ] ""} $port]]
        set level [dict get $signals $port]
        if {$port eq "OE_N"} {
            set level [expr {$enabled ? 0 : "vccd"}]
        }
        if {$port eq "OUT" && [dict exists $corner out] && [dict get $corner out]} {
            set level vccd
        }
        dict set signals $port $node
        lappend sources "v$node $node 0 dc [expr {$level eq "vccd" ? [dict get $corner vccd] : 0}]"
    }
    set names [lmap line $sources {lindex $line 0}]
    put [file join $run deck.sp] [join [list "Operating point of the pad with sensed inputs" \
        ".lib \"$models\" $direction" ".include \"$netlist\"" \
        "vvddio vddio 0 dc [dict get $corner vddio]" "vvccd vccd 0 dc [dict get $corner vccd]" \
        "vvss vss 0 dc 0" "vpad_source pad_source 0 dc $pad_v" "vpad pad_source pad dc 0" \
        {*}$sources [::ucpadmod::decks::instance $pad $signals $ports vss] \
        ".control" "set num_threads=1" "alterparam corner_factor=$factor" "reset" \
        "option reltol=3e-3 [join $options]" "option temp=[dict get $corner temp]" "op" \
        "print i(vpad) i(vvss) i(vvddio) i(vvccd) [join [lmap n $names {format i(%s) $n}]] v(in)" \
        {*}$tail "rusage totiter" "echo \"ucpadmod done 0\"" ".endc" ".end"] \n]\n
}

# Write every job
set jobs {}

# Bins: every model and instance of the pad after one operating point
set bin_corner {process -1 vddio 3.3 vccd 1.8 temp 125}
foreach name [dict keys $modes] {
    set run [file join $folder bins_$name]
    spiceinit $run $name
    op_deck $run $bin_corner 1.0 1 {} {{showmod all > showmod.txt} {show all > show.txt}}
    lappend jobs [list bins_$name $run "ngspice -b deck.sp > ngspice.log 2>&1"]
}

# Operating points at the points of the fallbacks
foreach {point corner} $points {
    foreach {name setting} $settings {
        set run [file join $folder op_${point}_$name]
        spiceinit $run [dict get $setting mode]
        op_deck $run $corner [dict get $corner pad] 0 [dict get $setting options] {}
        lappend jobs [list op_${point}_$name $run "ngspice -b deck.sp > ngspice.log 2>&1"]
    }
}

# OUT to PAD into the lightest load, and the I-V sweeps of the present
# deck, at both process directions and both temperature ends
set grid [::ucpadmod::band::iv_grid 3v3]
foreach name [dict keys $modes] {
    set sub [file join $folder vt_$name]
    file mkdir $sub
    set some [::ucpadmod::characterise::jobs $pad $mode $corners $sub $netlist out_pad {0}]
    foreach job $some {
        spiceinit [lindex $job 1] $name
        lappend jobs [list vt_${name}_[lindex $job 0] [lindex $job 1] [lindex $job 2]]
    }
}
set sub [file join $folder iv_plain]
file mkdir $sub
foreach job [::ucpadmod::characterise::jobs $pad $mode $corners $sub $netlist iv {} {} $grid] {
    spiceinit [lindex $job 1] plain
    lappend jobs [list iv_plain_[lindex $job 0] [lindex $job 1] [lindex $job 2]]
}

if {$decks_only} {
    puts "ngbehavior: wrote [llength $jobs] decks in $folder"
    exit 0
}
if {$reuse} {
    set seconds [exec cat [file join $folder seconds.tcl]]
    puts "ngbehavior: measuring the [llength $jobs] runs already in $folder"
} else {
    set list [::ucpadmod::run::write_jobs [file join $folder jobs.txt] $jobs]
    puts "ngbehavior: [llength $jobs] ngspice jobs in $folder"
    set result [::ucpadmod::run::pool $list -workers [expr {min([llength $jobs], 4)}]]
    set seconds [dict get $result seconds]
    put [file join $folder seconds.tcl] $seconds
}

# Model parameters of each instance from showmod, by model name
proc model_cards {path} {
    set cards [dict create]
    set names {}
    set f [open $path]
    foreach line [split [read $f] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "model"} {
            set names [lrange $words 1 end]
            continue
        }
        if {![llength $names] || [llength $words] != [llength $names] + 1} {
            continue
        }
        foreach name $names value [lrange $words 1 end] {
            dict set cards $name [lindex $words 0] $value
        }
    }
    close $f
    return $cards
}

puts "\nBins: model cards of the pad's instances after one operating point at p = -1, 3.30 V, 1.80 V, 125 C"
set cards [dict create]
foreach name [dict keys $modes] {
    dict set cards $name [model_cards [file join $folder bins_$name showmod.txt]]
}
foreach name {plain spe} {
    set differ 0
    set total 0
    dict for {instance card} [dict get $cards hsa] {
        incr total
        if {![dict exists $cards $name $instance] || [dict get $cards $name $instance] ne $card} {
            incr differ
        }
    }
    set same [expr {[exec cat [file join $folder bins_hsa show.txt]] eq [exec cat [file join $folder bins_$name show.txt]]}]
    puts [format "  %-6s against hsa: %d of %d instances' model cards differ; instance listings %s" \
        $name $differ $total [expr {$same ? "equal" : "differ"}]]
}

puts "\nOperating points at the fallback points, every signal input on a sense source"
foreach {point corner} $points {
    foreach {name setting} $settings {
        set log [file join $folder op_${point}_$name ngspice.log]
        set f [open $log]
        set text [read $f]
        close $f
        set rung direct
        foreach {pattern label} {{Dynamic gmin stepping completed} {dynamic gmin}
                {True gmin stepping completed} {true gmin} {source stepping completed} source
                {Transient op started} {transient op}} {
            if {[regexp $pattern $text]} {
                set rung $label
            }
        }
        set values [dict create]
        foreach {all key value} [regexp -all -inline -line {^(i\(\S+\)|v\(in\))\s*=\s*(\S+)} $text] {
            dict set values $key $value
        }
        set sum [expr {[dict get $values i(vvss)] + [dict get $values i(vvddio)] + [dict get $values i(vvccd)]}]
        set signals 0.0
        dict for {key value} $values {
            if {[string match i(vs_*) $key]} {
                set signals [expr {$signals + $value}]
            }
        }
        set iterations [lindex [regexp -inline {Total iterations = (\d+)} $text] 1]
        set s [expr {[dict exists $seconds op_${point}_$name] ? round([dict get $seconds op_${point}_$name]) : "-"}]
        puts [format "  %-5s %-9s %-12s PAD %.4g A, rails %.4g A, missing %.3g A, signal inputs %.3g A, IN %.3f V, %s iterations, %s s" \
            $point $name $rung [dict get $values i(vpad)] $sum [expr {[dict get $values i(vpad)] - $sum}] \
            $signals [dict get $values v(in)] $iterations $s]
    }
}

puts "\nOUT to PAD into 0.01 pF outside the pad, against hsa (largest difference of a delay or transition)"
set vt [dict create]
foreach name [dict keys $modes] {
    dict set vt $name [::ucpadmod::characterise::collect [file join $folder vt_$name]]
}
foreach name {plain spe} {
    set worst 0.0
    set where ""
    dict for {id item} [dict get $vt hsa] {
        dict for {key value} [dict get $item entries] {
            set other [dict get $vt $name $id entries $key]
            set change [expr {abs($other - $value) / $value}]
            if {$change > $worst} {
                set worst $change
                set where "$id $key: hsa $value ns, $name $other ns"
            }
        }
    }
    puts [format "  %-6s %.4f %% at %s" $name [expr {100 * $worst}] $where]
}

puts "\nI-V entries without a mode against the committed training data, in tenths of the bound"
set iv [::ucpadmod::characterise::collect [file join $folder iv_plain]]
dict for {id item} $iv {
    set worst [dict create]
    dict for {key value} [dict get $item entries] {
        if {![string match iv.* $key]} {
            continue
        }
        set table [lindex [split $key .] 1]
        set reference [dict get $training corners $id entries $key]
        set ratio [expr {abs($value - $reference) / (0.1 * max(0.05 * abs($reference), 2e-4))}]
        if {![dict exists $worst $table] || $ratio > [lindex [dict get $worst $table] 0]} {
            dict set worst $table [list $ratio $key $reference $value]
        }
    }
    foreach table {pulldown pullup gnd_clamp power_clamp} {
        lassign [dict get $worst $table] ratio key reference value
        set v [lindex $grid [lindex [split $key .] end]]
        puts [format "  %-28s %-12s %8.3f at %s V (committed %.4g A, no mode %.4g A)" $id $table $ratio $v $reference $value]
    }
}
