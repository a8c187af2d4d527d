# Command flow of ucpadmod

package provide ucpadmod::flow 1.0
package require ucpadmod::pad
package require ucpadmod::band
package require ucpadmod::netlist
package require ucpadmod::characterise
package require ucpadmod::run
package require ucpadmod::model

namespace eval ::ucpadmod::flow {
    variable root ""
    variable pad_file pads/sky130_fd_io__top_gpiov2.tcl
    variable band 3v3
    variable mode push_pull
    # Fixed training design of this sample: count and exchange seed
    variable design_count 20
    variable design_seed 130
    # Training corners that CI simulates again, by their place in the design,
    # and the jobs that it repeats of each: OUT to PAD into the lightest and
    # the heaviest external load of the Liberty files, both edges at every
    # transition, and the pin capacitances
    variable check_corners {11}
    variable check_loads {0.01 14.46}
    variable liberty_corners {tt_tt_025C_1v80_3v30 ss_ss_100C_1v60_3v00}
    # Kinds of run that this sample trains. PAD to IN is left out: with the
    # step control it needs, its runs at the slow corners did not finish in
    # the time of the first training run (see the method document), so the
    # arc and its bench stand in signoff/pending.
    variable kinds {out_pad pincap}
    # Largest external load of OUT to PAD that the Liberty files hold. The
    # 50 pF column is trained but not written: the leave-one-out error of
    # its rise transition is 21.55 %, against the surface's 2 % share.
    variable out_pad_max_external 14.46
    variable training_file pads/training/sky130_fd_io__top_gpiov2_3v3_push_pull.tcl
    # Relative difference allowed between a committed and a repeated run.
    # On the canonical netlist the repeat of the check jobs in two fresh
    # clones gave every entry to all nine written digits. This leaves two
    # hundred times the rounding of nine digits for another processor's
    # last bits, and catches any change of a deck, model or netlist.
    variable repeat_tolerance 1e-6
}

proc ::ucpadmod::flow::main {root_folder command options} {
    variable root
    set root $root_folder
    cd $root
    switch -- $command {
        netlist { netlist $options }
        design { design $options }
        train { train $options }
        liberty { liberty $options }
        kit { kit_bench $options }
        padin { padin_bench $options }
        outpad { outpad_bench $options }
        pending { pending $options }
        waveform { waveform $options }
        default { error "unknown command '$command'" }
    }
}

# Parse options against their defaults; a flag has the default 0
proc ::ucpadmod::flow::Options {options defaults} {
    set result $defaults
    while {[llength $options]} {
        set options [lassign $options name]
        if {![dict exists $defaults $name]} {
            error "unknown option $name, expected one of [join [dict keys $defaults] {, }]"
        }
        if {$name in {-check -commit -resume}} {
            dict set result $name 1
            continue
        }
        if {![llength $options]} {
            error "option $name needs a value"
        }
        set options [lassign $options value]
        if {$name eq "-corner"} {
            dict lappend result $name $value
        } else {
            dict set result $name $value
        }
    }
    return $result
}

proc ::ucpadmod::flow::Pad {} {
    variable pad_file
    return [::ucpadmod::pad::load $pad_file]
}

proc ::ucpadmod::flow::NetlistPath {pad} {
    return [file join build netlist [dict get $pad cell].spice]
}

# Netlist stage
proc ::ucpadmod::flow::netlist {options} {
    package require ucpadmod::lvs
    set pad [Pad]
    set folder [file join build netlist]
    set magic [file join $folder magic]
    file delete -force $magic
    set seconds [::ucpadmod::netlist::extract $pad $magic]
    set out [NetlistPath $pad]
    set report [::ucpadmod::netlist::prepare $pad [file join $magic c_thresh.spice] $out]
    set all [::ucpadmod::netlist::capacitance \
        [::ucpadmod::netlist::lines [file join $magic c_all.spice]]]
    set kept [dict get $report capacitance_ff]
    puts [format "netlist: %d elements, %.0f fF of %.0f fF kept (%.1f %%), %d ESD instances mapped" \
        [dict get $report elements] $kept $all [expr {100.0 * $kept / $all}] [dict get $report mapped]]
    if {$kept < 0.5 * $all} {
        error "the netlist keeps less than half of Magic's capacitance"
    }
    puts [format "netlist: %d capacitors merged into %d, rounded to %d digits: largest change %.3g (bound %g), %.3f fF in all against %.3f fF" \
        [dict get $report capacitors] [dict get $report merged] $::ucpadmod::netlist::digits \
        [dict get $report largest_change] [::ucpadmod::netlist::fraction] $kept [dict get $report raw_ff]]
    foreach island [dict get $report islands] {
        puts "netlist: dropped the capacitors of $island, which no device or resistor touches"
    }

    # Compare the device-only extraction with the kit's schematic
    set kit_spice [file join $::env(PDK_ROOT) [dict get $pad kit] libs.ref \
        [dict get $pad library] spice [dict get $pad library].spice]
    set setup [file join $::env(PDK_ROOT) [dict get $pad kit] libs.tech netgen \
        [dict get $pad kit]_setup.tcl]
    set lvs [file join $folder lvs]
    file mkdir $lvs
    ::ucpadmod::lvs::prepare [file join $magic lvs.spice] [file join $lvs layout_lvs.spice]
    ::ucpadmod::lvs::prepare $kit_spice [file join $lvs schematic_lvs.spice]
    set here [pwd]
    cd $lvs
    set code [catch {::ucpadmod::lvs::run layout_lvs.spice schematic_lvs.spice \
        [dict get $pad cell] $setup lvs_report.txt} result]
    cd $here
    if {$code} {
        error "LVS: $result"
    }
    set paths {}
    foreach {from to} {OUT PAD PAD IN} {
        lappend paths {*}[::ucpadmod::lvs::path_nets [file join $lvs layout_lvs.spice] \
            [dict get $pad cell] $from $to]
    }
    set off [::ucpadmod::lvs::judge $result [lsort -unique $paths] {}]
    puts [format "netlist: LVS %s, %s devices and %s nets in the layout, %s and %s in the schematic" \
        [expr {[dict get $result match] ? "matches uniquely" : "differs off the signal path"}] \
        [dict get $result devices layout] [dict get $result nets layout] \
        [dict get $result devices schematic] [dict get $result nets schematic]]
    foreach item $off {
        puts "netlist: LVS difference off the signal path: $item"
    }

    # Record the stage
    set f [open [file join $folder report.txt] w]
    puts $f [list extraction_seconds $seconds]
    puts $f [list capacitance_ff $kept magic_ff $all]
    puts $f [list islands [dict get $report islands] dropped_ff [dict get $report dropped_ff]]
    puts $f [list devices [dict get $report devices]]
    puts $f [list lvs_match [dict get $result match] lvs_off_path $off]
    puts $f [list capacitors [dict get $report capacitors] merged [dict get $report merged] \
        largest_change [dict get $report largest_change] raw_ff [dict get $report raw_ff]]
    puts $f [list sha256 [::ucpadmod::netlist::hash $out]]
    close $f
    puts "netlist: wrote $out, sha256 [::ucpadmod::netlist::hash $out]"
}

# The decks' input edge as signoff's waveform line: time over the edge's
# length, share of the swing
proc ::ucpadmod::flow::waveform {options} {
    Options $options {}
    set points [lmap {f share} [::ucpadmod::decks::cosine_shape] {
        format {[%.9g, %.9g]} $f $share
    }]
    puts "waveform = \[[join $points {, }]\]"
}

# Training design
proc ::ucpadmod::flow::Design {} {
    variable band
    variable design_count
    variable design_seed
    variable liberty_corners
    set exclude [lmap name $liberty_corners {::ucpadmod::band::kit_corner $name}]
    return [::ucpadmod::band::design $band $design_count $design_seed $exclude]
}

proc ::ucpadmod::flow::design {options} {
    variable band
    variable design_count
    variable design_seed
    variable check_corners
    set corners [Design]
    set path [file join doc reports training_design.md]
    set f [open $path w]
    puts $f "# Training design of the $band band"
    puts $f ""
    puts $f "Generated by `bin/ucpadmod design` from the exchange algorithm of the fit extension."
    puts $f ""
    puts $f "The design is a D-optimal subset of the band's three-level grid (81 corners)"
    puts $f "for a full quadratic in the four coordinates (15 terms), drawn with the fixed"
    puts $f "seed $design_seed. It holds $design_count corners, against [::ucpadmod::band::sweep_count]"
    puts $f "corners of the full sweep of the band (5 process, 5 VDDIO, 4 VCCD and 6"
    puts $f "temperature levels). The corner marked as checked is simulated again in CI."
    puts $f ""
    puts $f "| # | process | VDDIO (V) | VCCD (V) | T (C) | checked in CI |"
    puts $f "|---|---|---|---|---|---|"
    set i 0
    foreach corner $corners {
        puts $f [format "| %d | %g | %.3f | %.3f | %g | %s |" $i [dict get $corner process] \
            [dict get $corner vddio] [dict get $corner vccd] [dict get $corner temp] \
            [expr {$i in $check_corners ? "yes" : ""}]]
        incr i
    }
    close $f
    puts "design: $design_count corners of [::ucpadmod::band::sweep_count], written to $path"
}

# Training runs, or the repeat of the check corners against the committed file
proc ::ucpadmod::flow::train {options} {
    variable mode
    variable band
    variable check_corners
    variable training_file
    set options [Options $options {-check 0 -commit 0 -resume 0 -workers 0 -skip {} -loads {}}]
    set skip [split [dict get $options -skip] ,]
    set loads [split [dict get $options -loads] ,]
    if {[llength $loads] && [dict get $options -check]} {
        error "-loads adds loads to the committed data and cannot be checked"
    }
    set pad [Pad]
    set netlist [NetlistPath $pad]
    if {![file exists $netlist]} {
        error "no netlist; run the netlist stage first"
    }
    set sha256 [::ucpadmod::netlist::hash $netlist]
    set corners [Design]
    if {[dict get $options -check]} {
        Hash $pad [::ucpadmod::model::read_training $training_file]
        set corners [lmap i $check_corners {lindex $corners $i}]
    }
    set folder [file join build runs train[expr {[dict get $options -check] ? "_check" : ""}]]
    set resume [dict get $options -resume]
    if {$resume && ![file exists [file join $folder manifest.tcl]]} {
        error "nothing to resume in $folder"
    }
    if {!$resume} {
        file delete -force $folder
    }
    file mkdir $folder
    variable kinds
    variable check_loads
    set run_kinds $kinds
    set external [dict get $pad grids out_pad external]
    set indices {}
    if {[dict get $options -check]} {
        set loads $check_loads
    }
    if {[llength $loads]} {
        if {![dict get $options -check]} {
            set run_kinds out_pad
        }
        foreach value $loads {
            set j -1
            if {[string is double -strict $value]} {
                set j [lsearch -exact -real $external $value]
            }
            if {$j < 0} {
                error "-loads: '$value' is no load of the OUT to PAD grid ($external)"
            }
            lappend indices $j
        }
    }
    set jobs [::ucpadmod::characterise::jobs $pad $mode $corners $folder $netlist $run_kinds $indices]
    puts "train: [llength $corners] corners, [llength $jobs] ngspice jobs in $folder"

    # Run again only the jobs whose runs did not all finish
    set list [file join $folder jobs.txt]
    if {$resume} {
        set open {}
        foreach job [::ucpadmod::characterise::manifest $folder] {
            set name [dict get $job name]
            if {$name in $skip} {
                continue
            }
            if {![::ucpadmod::characterise::finished [file join $folder $name] \
                    [llength [dict get $job corners]]]} {
                lappend open [lsearch -inline -index 0 $jobs $name]
            }
        }
        set list [file join $folder jobs_resume.txt]
        ::ucpadmod::run::write_jobs $list $open
        puts "train: resuming [llength $open] unfinished jobs"
    }
    set workers [dict get $options -workers]
    if {$workers == 0} {
        set workers [::ucpadmod::run::DefaultWorkers]
    }
    set start [clock seconds]
    if {[llength [::ucpadmod::run::read_jobs $list]]} {
        ::ucpadmod::run::pool_or_die $list -workers $workers
    }
    puts "train: simulation took [expr {[clock seconds] - $start}] s on $workers workers"
    foreach name $skip {
        puts "train: job $name is left out, and its entries are fitted on the other corners"
    }
    set results [::ucpadmod::characterise::collect $folder $skip]
    package require ucpadmod::model
    set header [dict create band $band mode $mode corners [llength $corners] skipped $skip \
        out_pad_external $external]
    dict set header netlist_sha256 $sha256
    set out [file join $folder training.tcl]
    if {[llength $loads] && ![dict get $options -check]} {
        # Add the new loads to the committed data of the same netlist,
        # whose load indices follow the grid without them
        set committed [::ucpadmod::model::read_training $training_file]
        Hash $pad $committed
        set before {}
        foreach c $external {
            if {[lsearch -exact -real $loads $c] < 0} {
                lappend before $c
            }
        }
        if {[dict exists $committed header out_pad_external]
                && [dict get $committed header out_pad_external] ne $before} {
            error "the committed data were trained on the loads\
                [dict get $committed header out_pad_external], not on $before"
        }
        set renumbered [Reindex [dict get $committed corners] $before $external]
        set results [Merge $renumbered $results]
        set header [dict merge [dict get $committed header] [dict create out_pad_external $external]]
    }
    ::ucpadmod::model::write_training $out $header $results
    if {[dict get $options -check]} {
        Compare $training_file $out $indices
    } elseif {[dict get $options -commit]} {
        file mkdir [file dirname $training_file]
        file copy -force $out $training_file
        puts "train: wrote $training_file"
    } else {
        puts "train: wrote $out"
    }
}

# Renumber the OUT to PAD load index of every entry from one grid to a
# grid that holds every load of the first
proc ::ucpadmod::flow::Reindex {corners from to} {
    set map {}
    set i 0
    foreach c $from {
        set j [lsearch -exact -real $to $c]
        if {$j < 0} {
            error "load $c of the committed data is not in the grid $to"
        }
        dict set map $i $j
        incr i
    }
    set result {}
    dict for {id item} $corners {
        set entries {}
        dict for {key value} [dict get $item entries] {
            if {[string match out_pad.* $key]} {
                set parts [split $key .]
                set i [lindex $parts end]
                if {![dict exists $map $i]} {
                    error "corner $id: entry $key has no load $i in the grid $from"
                }
                set key [join [lreplace $parts end end [dict get $map $i]] .]
            }
            dict set entries $key $value
        }
        dict set result $id [dict create corner [dict get $item corner] entries $entries]
    }
    return $result
}

# Committed corners with the entries of added runs; the corners must be
# the same, and no added entry may be there already
proc ::ucpadmod::flow::Merge {committed added} {
    if {[lsort [dict keys $committed]] ne [lsort [dict keys $added]]} {
        error "the added runs have other corners than the committed data"
    }
    set merged $committed
    dict for {id item} $added {
        if {[dict get $item corner] ne [dict get $committed $id corner]} {
            error "corner $id: the added run has other coordinates"
        }
        dict for {key value} [dict get $item entries] {
            if {[dict exists $committed $id entries $key]} {
                error "corner $id: entry $key is committed already"
            }
            dict set merged $id entries $key $value
        }
    }
    return $merged
}

# Compare repeated corners with the committed training data: every entry
# of the repeated jobs, which are the capacitances and OUT to PAD into the
# given load columns, or every entry where no column is given
proc ::ucpadmod::flow::Compare {committed repeated {columns {}}} {
    variable repeat_tolerance
    set a [::ucpadmod::model::read_training $committed]
    set b [::ucpadmod::model::read_training $repeated]
    set worst 0.0
    set count 0
    dict for {id item} [dict get $b corners] {
        if {![dict exists $a corners $id]} {
            error "corner $id is not in the committed training data"
        }
        set old [dict get $a corners $id entries]
        set new [dict get $item entries]
        set expected {}
        foreach key [dict keys $old] {
            set parts [split $key .]
            if {![llength $columns] || [lindex $parts 0] ne "out_pad" || [lindex $parts end] in $columns} {
                lappend expected $key
            }
        }
        if {[lsort $expected] ne [lsort [dict keys $new]]} {
            error "corner $id: the repeated run has other entries than the committed one"
        }
        dict for {key value} $new {
            set reference [dict get $old $key]
            set difference [expr {abs($value - $reference) / max(abs($reference), 1e-30)}]
            if {$difference > $worst} {
                set worst $difference
            }
            if {$difference > $repeat_tolerance} {
                error [format "corner %s entry %s: repeated %.9g against committed %.9g" \
                    $id $key $value $reference]
            }
            incr count
        }
    }
    puts [format "train: %d entries of %d corners repeat the committed data (worst relative difference %.2g)" \
        $count [dict size [dict get $b corners]] $worst]
}

# Print the pending list, and with -check refuse an accuracy gate on it
proc ::ucpadmod::flow::pending {options} {
    set options [Options $options {-check 0 -list signoff/pending -config signoff/gpiov2.toml}]
    set text [Read [dict get $options -list]]
    puts -nonewline $text
    if {[dict get $options -check]} {
        CheckPending $text [Read [dict get $options -config]]
        puts "pending: no accuracy gate of a built bench stands on the list"
    }
}

# Accuracy rows of the specification and the bench that makes each figure
namespace eval ::ucpadmod::flow {
    variable accuracy_rows {
        kit_median kit pad_to_in padin out_to_pad outpad heldout_iv heldout heldout_vt_time heldout
        heldout_vt_voltage heldout sta_path sta playback_path playback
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

# Liberty files at the kit corners, from the fitted surfaces
proc ::ucpadmod::flow::liberty {options} {
    variable training_file
    variable liberty_corners
    variable band
    variable mode
    package require ucpadmod::model
    package require ucpadmod::liberty
    set options [Options $options [dict create -training $training_file -corner {} -out build/lib \
        -config signoff/gpiov2.toml]]
    set pad [Pad]
    set training [::ucpadmod::model::read_training [dict get $options -training]]
    Hash $pad $training
    set fits [::ucpadmod::model::fit $band $training]
    foreach {kind worst} [::ucpadmod::model::loo_report $fits] {
        puts [format "liberty: leave-one-out error of %-28s %6.2f %% (%s)" $kind {*}$worst]
    }
    set corners [dict get $options -corner]
    if {$corners eq ""} {
        set corners $liberty_corners
    }
    file mkdir [dict get $options -out]
    foreach name $corners {
        set corner [::ucpadmod::band::kit_corner $name]
        ::ucpadmod::band::check $band $corner
        foreach other [dict keys [dict get $training corners]] {
            if {[::ucpadmod::band::Same $corner [dict get $training corners $other corner]]} {
                error "kit corner $name is a training corner"
            }
        }
        set values [::ucpadmod::model::predict $fits $corner]
        set lib [Library $pad $mode $corner $values]
        set path [file join [dict get $options -out] [dict get $pad cell]_$name.lib]
        ::ucpadmod::liberty::write $path $lib
        puts [format "liberty: wrote %s (C_PAD %.6f pF)" $path [Cpad $values]]

        # Check the fixture that signoff places against PAD's capacitance, to
        # 0.1 fF, which a fresh training run moves by far less
        set fixture [SignoffCpad [dict get $options -config] $name]
        if {abs($fixture - [Cpad $values] * 1e-12) > 1e-16} {
            error [format "signoff's fixture of %s is -%s F, but C_PAD is %s pF: set cpad = %.6fe-12" \
                $name $fixture [Cpad $values] [Cpad $values]]
        }
    }
}

# Check that training data belong to the netlist built here
proc ::ucpadmod::flow::Hash {pad training {netlist {}}} {
    if {$netlist eq ""} {
        set netlist [NetlistPath $pad]
    }
    if {![file exists $netlist]} {
        error "no netlist; run the netlist stage first"
    }
    if {![dict exists $training header netlist_sha256]} {
        error "the training data do not name their netlist (no netlist_sha256)"
    }
    set then [dict get $training header netlist_sha256]
    set now [::ucpadmod::netlist::hash $netlist]
    if {$then ne $now} {
        error "the training data were simulated on another netlist (sha256 $then, $netlist has $now)"
    }
}

# Capacitance of PAD with the driver off, rounded as the Liberty file writes it
proc ::ucpadmod::flow::Cpad {values} {
    set c [expr {0.5 * ([dict get $values cap.PAD.first] + [dict get $values cap.PAD.second])}]
    return [format %.6f $c]
}

# Table of one arc from predicted entries, in the given load columns
proc ::ucpadmod::flow::Table {values arc table index_1 index_2 {columns {}}} {
    if {$columns eq ""} {
        set columns [lsort -integer [Loads $values $arc]]
    }
    set rows {}
    foreach x1 $index_1 {
        set row {}
        foreach j $columns {
            set key $arc.$table.$x1.$j
            if {![dict exists $values $key]} {
                error "no prediction for $key"
            }
            lappend row [dict get $values $key]
        }
        if {[llength $row] != [llength $index_2]} {
            error "$arc $table: [llength $row] loads predicted, [llength $index_2] in the grid"
        }
        lappend rows $row
    }
    return $rows
}

proc ::ucpadmod::flow::Loads {values arc} {
    set result {}
    foreach key [dict keys $values $arc.cell_rise.*] {
        lappend result [lindex [split $key .] end]
    }
    return [lsort -unique -integer $result]
}

# Library dict of one corner
proc ::ucpadmod::flow::Library {pad mode corner values} {
    set cpad [Cpad $values]
    set settings [dict get $pad modes $mode]
    set grid [dict get $pad grids out_pad]
    set padin [dict get $pad grids pad_in]
    set vddio [dict get $corner vddio]
    set vccd [dict get $corner vccd]

    # Pins with their measured capacitances
    set pins {}
    foreach name {OUT OE_N DM SLOW INP_DIS} {
        set port [dict get $pad ports $name]
        set pin [dict create name $name direction input related_power_pin VCCD related_ground_pin VSSD]
        set bus [dict get $port bus]
        if {$bus ne ""} {
            dict set pin bus $bus
            set caps {}
            lassign $bus high low
            for {set bit $high} {$bit >= $low} {incr bit -1} {
                foreach edge {first second} {
                    set key cap.$name\[$bit\].$edge
                    if {![dict exists $values $key]} {
                        error "no prediction for $key"
                    }
                    lappend caps [dict get $values $key]
                }
            }
        } else {
            set caps [list [dict get $values cap.$name.first] [dict get $values cap.$name.second]]
        }
        set sum 0.0
        foreach c $caps {
            set sum [expr {$sum + $c}]
        }
        dict set pin capacitance [expr {$sum / [llength $caps]}]
        lappend pins $pin
    }
    variable out_pad_max_external
    set index_2 {}
    set columns {}
    set j 0
    foreach c [dict get $grid external] {
        if {$c <= $out_pad_max_external} {
            lappend index_2 [expr {$cpad + $c}]
            lappend columns $j
        }
        incr j
    }
    lappend pins [dict create name PAD direction inout capacitance $cpad function OUT \
        three_state OE_N is_pad true related_power_pin VDDIO related_ground_pin VSSIO \
        max_capacitance [lindex $index_2 end] max_transition [lindex [dict get $padin transition] end]]
    lappend pins [dict create name IN direction output function "(PAD&!INP_DIS)" \
        related_power_pin VCCHIB related_ground_pin VSSD \
        max_capacitance [lindex [dict get $padin load] end]]

    # Arcs
    set arcs {}
    set arc [dict create pin PAD related_pin OUT timing_type combinational \
        timing_sense positive_unate when [dict get $settings when] \
        index_1 [dict get $grid transition] index_2 $index_2]
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        dict set arc $table [Table $values out_pad $table [dict get $grid transition] $index_2 $columns]
    }
    lappend arcs $arc

    # PAD to IN, where it was trained
    if {[llength [dict keys $values pad_in.*]]} {
        set arc [dict create pin IN related_pin PAD timing_type combinational \
            timing_sense positive_unate when "" \
            index_1 [dict get $padin transition] index_2 [dict get $padin load]]
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            dict set arc $table [Table $values pad_in $table [dict get $padin transition] [dict get $padin load]]
        }
        lappend arcs $arc
    }

    # The raised-cosine input edge of the decks at every transition index
    set transitions [lsort -real -unique [concat [dict get $grid transition] [dict get $padin transition]]]
    set shape [::ucpadmod::decks::cosine_shape]
    set shares [lmap {f share} $shape {set share}]
    set rows [lmap transition $transitions {
        set length [::ucpadmod::decks::edge_length $transition]
        lmap {f share} $shape {expr {$f * $length}}
    }]
    set waveform [dict create name raised_cosine index_1 $transitions index_2 $shares values $rows]

    set name [dict get $corner name]
    set voltages [dict create VCCD $vccd VCCHIB $vccd VDDIO $vddio VDDIO_Q $vddio VDDA $vddio \
        VSWITCH $vddio VSSIO 0 VSSIO_Q 0 VSSD 0 VSSA 0]
    return [dict create library [dict get $pad cell]_$name \
        generator "ucpadmod liberty: surfaces fitted to the committed training runs, predicted at $name" \
        corner [dict create name $name process [dict get $corner process] vddio $vddio \
            vccd $vccd temp [dict get $corner temp]] \
        voltages $voltages cell [dict get $pad cell] pins $pins arcs $arcs driver_waveform $waveform]
}

# Corner of a bench: an option, else signoff's environment
proc ::ucpadmod::flow::BenchCorner {options} {
    set corner [dict get $options -corner]
    if {$corner eq "" && [info exists ::env(SIGNOFF_CORNER)]} {
        set corner $::env(SIGNOFF_CORNER)
    }
    if {[llength $corner] != 1} {
        error "name one corner with -corner, or run under signoff"
    }
    return [lindex $corner 0]
}

proc ::ucpadmod::flow::LibertyPath {pad corner} {
    set path [file join build lib [dict get $pad cell]_$corner.lib]
    if {![file readable $path]} {
        error "no Liberty file for $corner at $path"
    }
    return $path
}

# Ties of the pad as logic levels, for the kit's conditions
proc ::ucpadmod::flow::Ties {pad} {
    set result {}
    dict for {name tie} [dict get $pad ties] {
        switch -- [dict get $tie value] {
            0 { dict set result $name 0 }
            vddio - vccd { dict set result $name 1 }
        }
    }
    return $result
}

# Kit bench: median error against the kit's own table of the corner
proc ::ucpadmod::flow::kit_bench {options} {
    package require ucpadmod::kit
    set options [Options $options {-corner {}}]
    set pad [Pad]
    set corner [BenchCorner $options]
    set ours [LibertyPath $pad $corner]
    set kit [::ucpadmod::kit::kit_path $corner]

    # Check that the Liberty file comes from the netlist that signoff judges
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        variable training_file
        set netlist [IncludedNetlist $::env(SIGNOFF_NETLIST)]
        set training [::ucpadmod::model::read_training $training_file]
        if {[catch {Hash $pad $training $netlist} message]} {
            error "signoff's netlist is not the one the training data come from: $message"
        }
        puts "kit: signoff's netlist is the training data's ($netlist)"
    }
    set result [::ucpadmod::kit::bench $ours $kit [Ties $pad]]
    set worst [dict get $result worst]
    puts "kit: $ours against the kit's table of $corner"
    puts "kit: [dict get $result count] entries of [llength [dict get $result matched]] arcs compared"
    puts "kit: worst entry $worst"
    puts [format "median_error_pct = %.4f" [dict get $result median_error_pct]]
}

# Netlist that a file holds, following the include lines that signoff writes
proc ::ucpadmod::flow::IncludedNetlist {path} {
    set text [Read $path]
    set includes [regexp -all -inline -line {^\s*\.include\s+"?([^"\s]+)"?\s*$} $text]
    if {[llength $includes] == 2} {
        return [lindex $includes 1]
    }
    if {[llength $includes] > 2} {
        error "$path includes several files"
    }
    return $path
}

# Points of a direct bench: the grid and the middle of each cell
proc ::ucpadmod::flow::PadinPoints {grid} {
    set mids {}
    foreach axis {transition load} {
        set values [dict get $grid $axis]
        set middle {}
        for {set i 1} {$i < [llength $values]} {incr i} {
            set low [lindex $values [expr {$i - 1}]]
            lappend middle [format %.6g [expr {0.5 * ($low + [lindex $values $i])}]]
        }
        dict set mids $axis $middle
    }
    return [list [dict get $grid transition] [dict get $grid load] \
        [dict get $mids transition] [dict get $mids load]]
}

# What a direct bench runs for each arc: the arc's pins, its deck, the
# grid of the written table (load: the external load on the arc's output),
# and the rails of the input and output waveforms
proc ::ucpadmod::flow::DirectArc {pad kind} {
    variable out_pad_max_external
    switch -- $kind {
        pad_in {
            return [dict create pin IN related_pin PAD template arcs.sp enabled 0 \
                grid [dict get $pad grids pad_in] rails {vddio vccd}]
        }
        out_pad {
            set grid [dict get $pad grids out_pad]
            set loads {}
            foreach c [dict get $grid external] {
                if {$c <= $out_pad_max_external} {
                    lappend loads $c
                }
            }
            return [dict create pin PAD related_pin OUT template vt.sp enabled 1 \
                grid [dict create transition [dict get $grid transition] load $loads] \
                rails {vccd vddio}]
        }
    }
    error "no direct bench for the arc kind $kind"
}

# Capacitance of a pin as the Liberty file writes it
proc ::ucpadmod::flow::PinCapacitance {tree pin} {
    foreach cell [::ucpadmod::libread::Children $tree cell] {
        foreach group [::ucpadmod::libread::Children $cell pin] {
            if {[lindex [dict get $group names] 0] eq $pin} {
                set value [::ucpadmod::libread::Attribute $group capacitance]
                if {![string is double -strict $value] || $value <= 0} {
                    error "pin $pin has no positive capacitance: '$value'"
                }
                return $value
            }
        }
    }
    error "the Liberty file has no pin $pin"
}

# PAD to IN bench: direct runs on and off the grid against the written tables
proc ::ucpadmod::flow::padin_bench {options} {
    DirectBench pad_in padin $options
}

# OUT to PAD bench: the same against the written tables of OUT to PAD
proc ::ucpadmod::flow::outpad_bench {options} {
    DirectBench out_pad outpad $options
}

# Direct bench of one arc: ngspice runs at the corner, at every grid point
# and in the middle of every cell, against the written tables; prints the
# worst error divided by 5 % or 2 ps, whichever is larger
proc ::ucpadmod::flow::DirectBench {kind word options} {
    variable mode
    package require ucpadmod::libread
    package require sha256
    set options [Options $options {-corner {} -workers 0 -report {}}]
    set pad [Pad]
    set name [BenchCorner $options]
    if {[dict get $options -report] ne ""} {
        set commit [Commit]
    }
    set corner [::ucpadmod::band::kit_corner $name]
    set what [DirectArc $pad $kind]
    set tree [::ucpadmod::libread::read [LibertyPath $pad $name]]
    set arc {}
    foreach candidate [::ucpadmod::libread::arcs $tree] {
        if {[dict get $candidate pin] eq [dict get $what pin]
                && [dict get $candidate related_pin] eq [dict get $what related_pin]} {
            set arc $candidate
        }
    }
    if {$arc eq ""} {
        error "the Liberty file of $name has no [dict get $what related_pin] to [dict get $what pin] arc"
    }
    # The load index of OUT to PAD holds C_PAD as well as the external load
    set offset 0.0
    if {$kind eq "out_pad"} {
        set offset [PinCapacitance $tree PAD]
    }

    # Simulate with the project's models at the kit corner, so that the runs
    # that make test makes beside signoff serve the bench under signoff too.
    # Under signoff, take its netlist, and check that its corner is this one.
    set netlist [file normalize [NetlistPath $pad]]
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set netlist [file normalize $::env(SIGNOFF_NETLIST)]
        SameCorner $corner [array get ::env SIGNOFF_*]
    }
    lassign [::ucpadmod::decks::section [dict get $corner process]] direction factor
    set models ".lib \"[::ucpadmod::decks::models $pad]\" $direction"
    set header_text $models
    set vccd [dict get $corner vccd]
    set vddio [dict get $corner vddio]
    set temp [dict get $corner temp]
    set process "alterparam corner_factor=$factor\nreset"

    # Reuse direct runs made before on the same netlist, models, points,
    # deck and input edge
    lassign [PadinPoints [dict get $what grid]] transitions loads mid_transitions mid_loads
    set template [file join decks [dict get $what template]]
    set key [::sha2::sha256 -hex [join [list $kind \
        [::ucpadmod::netlist::hash [IncludedNetlist $netlist]] $header_text \
        $name $vccd $vddio $temp $transitions $loads $mid_transitions $mid_loads \
        [Read $template] [::ucpadmod::characterise::tmax $kind 0] \
        [::ucpadmod::decks::cosine_shape]] \n]]
    set cache [file join build $word $name [string range $key 0 15]]
    set results_file [file join $cache results.tcl]
    # Under signoff, wait while make test still makes the direct runs
    set maker [file join build $word.running]
    if {[info exists ::env(SIGNOFF_NETLIST)] && [AwaitRuns $maker 5000]} {
        puts "$word: waited for the direct runs of make test"
    }
    set reused [file exists $results_file]
    if {$reused} {
        puts "$word: reusing the direct runs in $cache"
        set direct [Read $results_file]
    } else {
        set direct [DirectRuns $pad $mode $kind $what $cache $netlist $models $process \
            $vccd $vddio $temp $transitions $loads $mid_transitions $mid_loads \
            [dict get $options -workers]]
        set f [open $results_file.tmp w]
        puts $f $direct
        close $f
        file rename -force $results_file.tmp $results_file
    }
    lassign [Compare_direct $arc $direct $offset] count worst where
    puts "$word: $count entries compared at $name, worst $where"
    if {[dict get $options -report] ne ""} {
        set points [expr {[llength $transitions] * [llength $loads] + [llength $mid_transitions] * [llength $mid_loads]}]
        DirectReport [dict get $options -report] $word $kind $name $netlist $points \
            [Compare_tables $arc $direct $offset] $count $worst $where $commit \
            [expr {$reused ? $cache : ""}]
    }
    puts [format "error_ratio = %.4f" $worst]
}

# Commit of the working tree, and whether it holds uncommitted changes
proc ::ucpadmod::flow::Commit {} {
    set commit [exec git rev-parse --short=12 HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# Short report of a direct bench, with the command and commit that made it
proc ::ucpadmod::flow::DirectReport {path word kind name netlist points tables count worst where commit reused} {
    set arc [dict get {out_pad "OUT to PAD" pad_in "PAD to IN"} $kind]
    set lines {}
    lappend lines "# $arc against direct runs at $name" ""
    lappend lines "Written by `bin/ucpadmod $word -corner $name -report $path` at commit $commit,"
    lappend lines "on the netlist with SHA-256 [string range [::ucpadmod::netlist::hash [IncludedNetlist $netlist]] 0 15]." ""
    lappend lines "The bench simulated the arc's deck at the kit corner at $points points, every grid"
    lappend lines "point of the written tables and the middle of every cell, and looked each"
    lappend lines "direct value up in the written Liberty file. The error ratio is the error divided"
    lappend lines "by 5 % of the direct value or 2 ps, whichever is larger, and must not exceed 1."
    if {$reused ne ""} {
        lappend lines "The direct runs were reused from `$reused`, made earlier on the same"
        lappend lines "netlist, models, corner, points, deck and input edge."
    }
    lappend lines ""
    lappend lines "| table | entries | worst error ratio | where |" "|---|---|---|---|"
    foreach table [lsort [dict keys $tables]] {
        lassign [dict get $tables $table] n ratio at
        lappend lines [format "| %s | %d | %.4f | %s |" $table $n $ratio $at]
    }
    lappend lines [format "| all | %d | %.4f | %s |" $count $worst $where]
    file mkdir [file dirname $path]
    set f [open $path.tmp w]
    puts $f [join $lines \n]
    close $f
    file rename -force $path.tmp $path
    puts "$word: wrote $path"
}

# Fail unless signoff's corner values are those of the kit corner
proc ::ucpadmod::flow::SameCorner {corner told} {
    set expected [dict create SIGNOFF_PROCESS [dict get {0 tt -1 ss 1 ff} [dict get $corner process]] \
        SIGNOFF_VDD [dict get $corner vccd] SIGNOFF_VDDIO [dict get $corner vddio] \
        SIGNOFF_TEMP [dict get $corner temp]]
    dict for {name value} $expected {
        if {![dict exists $told $name]} {
            error "signoff gives no $name"
        }
        set given [dict get $told $name]
        if {$name eq "SIGNOFF_PROCESS"} {
            set same [expr {$given eq $value}]
        } else {
            set same [expr {[string is double -strict $given] && abs($given - $value) <= 1e-9}]
        }
        if {!$same} {
            error "signoff's $name is '$given', the kit corner [dict get $corner name] has $value"
        }
    }
}

# Wait while the process that a file names is alive; 1 if it was, 0 if
# the file is missing, garbled or names a process that has ended
proc ::ucpadmod::flow::AwaitRuns {owner poll} {
    if {![file readable $owner]} {
        return 0
    }
    set f [open $owner]
    set id [string trim [read $f]]
    close $f
    if {![string is integer -strict $id] || ![Alive $id]} {
        return 0
    }
    while {[Alive $id]} {
        after $poll
    }
    return 1
}

# Whether a process runs; one that has ended but is not yet reaped does not
proc ::ucpadmod::flow::Alive {id} {
    if {[catch {open /proc/$id/stat} f]} {
        return 0
    }
    set stat [read $f]
    close $f
    set state [lindex [string range $stat [expr {[string last ")" $stat] + 1}] end] 0]
    return [expr {$state ne "" && $state ni {Z X}}]
}

# Worst error of the direct values against the tables: count, ratio, where.
# offset is added to each point's load to give the table's load index.
proc ::ucpadmod::flow::Compare_direct {arc direct offset} {
    set worst -1.0
    set where ""
    set count 0
    dict for {table result} [Compare_tables $arc $direct $offset] {
        lassign $result n ratio at
        incr count $n
        if {$ratio > $worst} {
            set worst $ratio
            set where $at
        }
    }
    if {$count == 0} {
        error "no direct value to compare"
    }
    return [list $count $worst $where]
}

# Worst error of the direct values against each table: table, then count,
# ratio and where
proc ::ucpadmod::flow::Compare_tables {arc direct offset} {
    set result [dict create]
    dict for {point measured} $direct {
        lassign $point transition load
        dict for {table value} $measured {
            if {![string is double -strict $value] || $value <= 0} {
                error "direct $table at $transition ns, $load pF is no positive number: '$value'"
            }
            # Take the written index value where the sum differs from it by
            # the seven digits that the Liberty file keeps, so that a grid
            # column is not read as outside the grid
            set index [expr {$load + $offset}]
            foreach column [dict get $arc tables $table index_2] {
                if {abs($index - $column) <= 1e-6 * abs($column)} {
                    set index $column
                }
            }
            set predicted [::ucpadmod::libread::lookup [dict get $arc tables $table] $transition $index]
            set bound [expr {max(0.05 * $value, 0.002)}]
            set ratio [expr {abs($predicted - $value) / $bound}]
            lassign [expr {[dict exists $result $table] ? [dict get $result $table] : {0 -1.0 {}}}] \
                count worst where
            incr count
            if {$ratio > $worst} {
                set worst $ratio
                set where [format "%s at %s ns, %s pF: table %.5f ns, ngspice %.5f ns" \
                    $table $transition $load $predicted $value]
            }
            dict set result $table [list $count $worst $where]
        }
    }
    return $result
}

proc ::ucpadmod::flow::Read {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Direct runs of a bench, one job a load
proc ::ucpadmod::flow::DirectRuns {pad mode kind what folder netlist models process vccd vddio temp
        transitions loads mid_transitions mid_loads workers} {
    variable root
    file delete -force $folder
    file mkdir $folder
    set ports [::ucpadmod::pad::kit_ports $pad]
    set signals [::ucpadmod::decks::mode_signals $pad $mode [dict get $what enabled]]
    set jobs {}
    set plan {}
    set index 0
    foreach {set_loads set_transitions} [list $loads $transitions $mid_loads $mid_transitions] {
        foreach load $set_loads {
            set window [list ::ucpadmod::characterise::${kind}_window $load]
            set edges [::ucpadmod::decks::edges $set_transitions $window]
            set name run_$index
            set run [file join $folder $name]
            file mkdir $run
            ::ucpadmod::decks::spiceinit $run
            set tmax [::ucpadmod::characterise::tmax $kind $load]
            set fields [dict create MODELS $models NETLIST $netlist VDDIO $vddio VCCD $vccd \
                RAMP [::ucpadmod::decks::pwl $edges] \
                INSTANCE [::ucpadmod::decks::instance $pad $signals $ports] \
                CLOAD ${load}p TSTEP [format %.3g [expr {$tmax / 5}]] \
                TSTOP [format %.12g [dict get [lindex $edges end] end]] TMAX [format %.3g $tmax]]
            set corner [dict create PROCESS $process TEMP $temp TAG 0 WAVE wave0.dat \
                HALF_VDDIO [expr {0.5 * $vddio}] HALF_VCCD [expr {0.5 * $vccd}]]
            set text [::ucpadmod::decks::fill [file join $root decks [dict get $what template]] \
                $fields [list $corner]]
            set f [open [file join $run deck.sp] w]
            puts -nonewline $f $text
            close $f
            lappend jobs [list $name $run "ngspice -b deck.sp > ngspice.log 2>&1"]
            lappend plan $name $load $edges
            incr index
        }
    }
    ::ucpadmod::run::write_jobs [file join $folder jobs.txt] $jobs
    if {$workers == 0} {
        set workers [::ucpadmod::run::DefaultWorkers]
    }
    puts "$kind: [llength $jobs] ngspice jobs in $folder"
    ::ucpadmod::run::pool_or_die [file join $folder jobs.txt] -workers $workers

    # Measure each edge, the input in its rail and the output in its own
    set rails [dict get $what rails]
    set direct [dict create]
    foreach {name load edges} $plan {
        set run [file join $folder $name]
        set log [file join $run ngspice.log]
        ::ucpadmod::measure::check_log $log 0
        set stop [dict get [lindex $edges end] end]
        lassign [::ucpadmod::measure::read_wrdata [file join $run wave0.dat] 4 $stop] \
            time first second vddio_wave vccd_wave
        set levels [dict create vddio [lindex $vddio_wave end] vccd [lindex $vccd_wave end]]
        set measured [::ucpadmod::measure::edges $time $first $second \
            [dict get $levels [lindex $rails 0]] [dict get $levels [lindex $rails 1]] $edges]
        ::ucpadmod::measure::cross_check [dict get [lindex $measured 0] delay] \
            [lindex [::ucpadmod::measure::meas_values $log ucpadmod_meas_rise] 0]
        foreach m $measured {
            set point [list [dict get $m transition_in] $load]
            set direction [dict get $m direction]
            dict set direct $point cell_$direction [expr {[dict get $m delay] * 1e9}]
            dict set direct $point ${direction}_transition [expr {[dict get $m transition] * 1e9}]
        }
    }
    return $direct
}

# C_PAD of a corner in signoff's configuration, which its -C_PAD fixture uses
proc ::ucpadmod::flow::SignoffCpad {config corner} {
    set text [Read $config]
    set blocks [regexp -all -inline {(?s)\[\[corner\]\].*?(?=\n\[|\Z)} $text]
    foreach block $blocks {
        if {[regexp "(?n)^name\\s*=\\s*\"$corner\"" $block]} {
            if {![regexp {cpad\s*=\s*([0-9.eE+-]+)} $block -> value]} {
                error "$config: corner $corner has no cpad parameter"
            }
            return $value
        }
    }
    error "$config: no corner $corner"
}
