# Training stage of the flow

# Training runs, or the repeat of the check corners against the committed file
proc ::ucpadmod::flow::train {options} {
    set setup [TrainSetup $options]
    set list [dict get $setup list]
    set workers [dict get $setup workers]
    set start [clock seconds]
    set failed {}
    if {[llength [::ucpadmod::run::read_jobs $list]]} {
        set failed [dict get [::ucpadmod::run::pool $list -workers $workers] failed]
    }
    puts "train: simulation took [expr {[clock seconds] - $start}] s on $workers workers"
    TrainFinish $setup $failed
}

# Jobs of a training run or of the repeat: writes the decks and returns
# what the run's collection needs
proc ::ucpadmod::flow::TrainSetup {options} {
    variable mode
    variable band
    variable check_corners
    variable training_file
    variable kinds
    set options [Options $options {-check 0 -commit 0 -resume 0 -workers 0 -skip {} -loads {} -kinds {}}]
    set skip [split [dict get $options -skip] ,]
    set loads [split [dict get $options -loads] ,]
    set added [split [dict get $options -kinds] ,]
    if {[llength $loads] && [dict get $options -check]} {
        error "-loads adds loads to the committed data and cannot be checked"
    }
    if {[llength $added] && [dict get $options -check]} {
        error "-kinds adds kinds of run to the committed data and cannot be checked"
    }
    if {[llength $added] && [llength $loads]} {
        error "give -loads or -kinds, not both"
    }
    foreach kind $added {
        if {$kind ni $kinds} {
            error "-kinds: '$kind' is no kind of run ($kinds)"
        }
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
    variable check_loads
    variable check_pad_in_loads
    set run_kinds $kinds
    if {[llength $added]} {
        set run_kinds $added
    }
    set external [dict get $pad grids out_pad external]
    set indices {}
    set pad_in_indices {}
    if {[dict get $options -check]} {
        set loads $check_loads
        set pad_in_grid [dict get $pad grids pad_in load]
        foreach value $check_pad_in_loads {
            set j [lsearch -exact -real $pad_in_grid $value]
            if {$j < 0} {
                error "check load $value is no load of the PAD to IN grid ($pad_in_grid)"
            }
            lappend pad_in_indices $j
        }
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
    set iv_grid [::ucpadmod::band::iv_grid $band]
    variable check_iv_rails
    set iv_rails [expr {[dict get $options -check] ? $check_iv_rails : {vssio vddio}}]
    set jobs [::ucpadmod::characterise::jobs $pad $mode $corners $folder $netlist $run_kinds \
        $indices $pad_in_indices $iv_grid $iv_rails]
    puts "train: [llength $corners] corners, [llength $jobs] ngspice jobs in $folder"

    # Sweep the disabled state at the clamp design's corners, in a folder
    # of their own because their jobs take the same names
    set clamp_folder [file join $folder clamp]
    set clamp_jobs {}
    if {"clamp" in $run_kinds && ![dict get $options -check]} {
        if {!$resume} {
            file delete -force $clamp_folder
        }
        file mkdir $clamp_folder
        set clamp_corners [::ucpadmod::band::clamp_design $band]
        set clamp_jobs [::ucpadmod::characterise::jobs $pad $mode $clamp_corners $clamp_folder \
            $netlist iv {} {} $iv_grid]
        puts "train: [llength $clamp_corners] corners of the clamp design, [llength $clamp_jobs] ngspice jobs in $clamp_folder"
    }

    # Run every job, or again only those whose runs did not all finish
    set list [file join $folder jobs.txt]
    set open [concat [OpenJobs $folder $jobs $skip $resume] \
        [OpenJobs $clamp_folder $clamp_jobs $skip $resume clamp/]]
    if {$resume} {
        set list [file join $folder jobs_resume.txt]
        puts "train: resuming [llength $open] unfinished jobs"
    }
    ::ucpadmod::run::write_jobs $list $open
    set workers [dict get $options -workers]
    if {$workers == 0} {
        set workers [::ucpadmod::run::DefaultWorkers]
    }
    return [dict create options $options list $list workers $workers folder $folder skip $skip \
        corners $corners sha256 $sha256 external $external loads $loads added $added \
        run_kinds $run_kinds iv_grid $iv_grid iv_rails $iv_rails indices $indices \
        pad_in_indices $pad_in_indices]
}

# Jobs of a folder to run: every one, or where resuming those whose runs
# did not all finish and that are not skipped. Each name takes the prefix,
# so that the pool tells the jobs of two folders apart.
proc ::ucpadmod::flow::OpenJobs {folder jobs skip resume {prefix {}}} {
    if {![llength $jobs]} {
        return {}
    }
    set open {}
    foreach job [::ucpadmod::characterise::manifest $folder] {
        set name [dict get $job name]
        if {$resume && ("$prefix$name" in $skip || [::ucpadmod::characterise::finished \
                [file join $folder $name] [llength [dict get $job corners]]])} {
            continue
        }
        set record [lsearch -inline -index 0 $jobs $name]
        lappend open [lreplace $record 0 0 $prefix$name]
    }
    return $open
}

# Collect a training run or the repeat once its jobs have run, given the
# jobs whose process failed
proc ::ucpadmod::flow::TrainFinish {setup failed} {
    variable mode
    variable band
    variable training_file
    set pad [Pad]
    dict with setup {}

    # Name the corner and edge of every left-out job, and of every failed
    # one, which collect refuses with its corner and edge
    foreach job [::ucpadmod::characterise::manifest $folder] {
        set name [dict get $job name]
        if {$name in $skip} {
            puts "train: job $name is left out, and its entries are fitted on the other corners:\
                [::ucpadmod::characterise::Locate $job [file join $folder $name ngspice.log]]"
        }
    }
    set results [::ucpadmod::characterise::collect $folder $skip]
    set clamp {}
    if {"clamp" in $run_kinds && ![dict get $options -check]} {
        set clamp [ClampResults [file join $folder clamp] $skip]
    }
    set failed [lmap name $failed {expr {$name in $skip ? [continue] : $name}}]
    if {[llength $failed]} {
        error "ngspice exited with an error in [join $failed {, }], whose logs show no error line"
    }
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
        lassign [SplitClamp [dict get $committed corners]] design clamp
        set renumbered [Reindex $design $before $external]
        set results [Merge $renumbered $results]
        set header [dict merge [dict get $committed header] [dict create out_pad_external $external]]
    }
    if {[llength $added]} {
        # Put the new runs of each kind in place of the committed data's
        # entries of that kind, on the same netlist, and the clamp design's
        # corners in place of the committed ones
        set committed [::ucpadmod::model::read_training $training_file]
        Hash $pad $committed
        lassign [SplitClamp [dict get $committed corners]] design old
        set kinds [lsearch -all -inline -not -exact $added clamp]
        if {[llength $kinds]} {
            set design [Merge [Drop $design $kinds] $results]
        }
        if {"clamp" ni $added} {
            set clamp $old
        }
        set results $design
        set header [dict get $committed header]
        set left [concat [dict get $header skipped] $skip]
        dict set header skipped $left
    }
    if {[dict size $clamp] || [dict exists $header clamp_corners]} {
        dict for {id item} $clamp {
            if {[dict exists $results $id]} {
                error "corner $id of the clamp design is a training corner too"
            }
            dict set results $id $item
        }
        dict set header clamp_corners [dict size $clamp]
    }
    if {"iv" in $run_kinds} {
        dict set header iv_grid $iv_grid
    }
    ::ucpadmod::model::write_training $out $header $results
    if {[dict get $options -check]} {
        Compare $training_file $out [dict create out_pad $indices pad_in $pad_in_indices] $iv_rails
    } elseif {[dict get $options -commit]} {
        file mkdir [file dirname $training_file]
        file copy -force $out $training_file
        puts "train: wrote $training_file"
    } else {
        puts "train: wrote $out"
    }
}

# I-V tables of the clamp design's runs, the driver tables with the clamp
# tables, so that every I-V table has the design's five temperatures:
# every other entry of a run is left out, because those corners are not
# in the training design of the other kinds
proc ::ucpadmod::flow::ClampResults {folder skip} {
    set names [lmap name $skip {expr {[string match clamp/* $name] ? [string range $name 6 end] : [continue]}}]
    set results [::ucpadmod::characterise::collect $folder $names]
    dict for {id item} $results {
        dict set results $id entries [dict filter [dict get $item entries] script {key value} {
            regexp {^iv\.(pulldown|pullup|gnd_clamp|power_clamp)\.} $key
        }]
    }
    return $results
}

# Training corners and the clamp design's corners of a set of corners
proc ::ucpadmod::flow::SplitClamp {corners} {
    variable band
    set ids [lmap corner [::ucpadmod::band::clamp_design $band] {
        ::ucpadmod::characterise::corner_id $corner
    }]
    set design [dict filter $corners script {id item} {expr {$id ni $ids}}]
    set clamp [dict filter $corners script {id item} {expr {$id in $ids}}]
    return [list $design $clamp]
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

# Kind of run that gives a table entry
proc ::ucpadmod::flow::KindOf {key} {
    switch -glob -- $key {
        out_pad.* { return out_pad }
        pad_in.* { return pad_in }
        cap.* { return pincap }
        iv.* - input.* - cap_ac.* { return iv }
    }
    error "entry $key belongs to no kind of run"
}

# Committed corners without the entries of some kinds of run
proc ::ucpadmod::flow::Drop {corners kinds} {
    set result {}
    dict for {id item} $corners {
        set entries [dict filter [dict get $item entries] script {key value} {
            expr {[KindOf $key] ni $kinds}
        }]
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
# of the repeated jobs. columns gives the load columns repeated of each arc
# it names (out_pad, pad_in); an arc it does not name is repeated in full,
# and the entries of the I-V sweeps only of the table rails given.
proc ::ucpadmod::flow::Compare {committed repeated {columns {}} {rails {vssio vddio}}} {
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
            set arc [lindex $parts 0]
            set rail [IvRail $key]
            if {$rail ne "" && $rail ni $rails} {
                continue
            }
            if {![dict exists $columns $arc] || [lindex $parts end] in [dict get $columns $arc]} {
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

# Table rail of the I-V job that gives an entry, or an empty string for
# an entry of another kind of run
proc ::ucpadmod::flow::IvRail {key} {
    set rails {iv.pulldown vssio iv.gnd_clamp vssio iv.pullup vddio iv.power_clamp vddio
        input.vinh vssio input.vinl vssio cap_ac.drive_low vssio cap_ac.off_low vssio
        cap_ac.drive_high vddio cap_ac.off_high vddio}
    set parts [split $key .]
    set head [join [lrange $parts 0 1] .]
    if {[dict exists $rails $head]} {
        return [dict get $rails $head]
    }
    if {[lindex $parts 0] in {iv input cap_ac}} {
        error "entry $key belongs to no I-V table rail"
    }
    return ""
}
