# Bench stage of the flow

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

    # Under signoff, take its netlist, and check that its corner is this one
    set netlist [file normalize [NetlistPath $pad]]
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set netlist [file normalize $::env(SIGNOFF_NETLIST)]
        SameCorner $corner [array get ::env SIGNOFF_*]
    }
    set plan [DirectPlan $pad $kind $word $name $netlist]
    set cache [dict get $plan cache]
    set results_file [dict get $plan results_file]

    # Under signoff, wait while make test still makes the direct runs
    set made [MadeByTest]
    set reused [file exists $results_file]
    if {$reused} {
        puts "$word: reusing the direct runs in $cache"
        set direct [Read $results_file]
    } elseif {$made} {
        error "make test's direct runs left no results in $cache"
    } else {
        lassign [DirectDecks $plan] jobs edges
        set workers [dict get $options -workers]
        if {$workers == 0} {
            set workers [::ucpadmod::run::DefaultWorkers]
        }
        puts "$kind: [llength $jobs] ngspice jobs in $cache"
        ::ucpadmod::run::pool_or_die [file join $cache jobs.txt] -workers $workers
        set direct [DirectMeasure $plan $edges]
    }
    lassign [dict get $plan points] transitions loads mid_transitions mid_loads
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
    WriteLines $path $lines
    puts "$word: wrote $path"
}

# Write the lines of a report through a temporary file, so that no report
# is left half written
proc ::ucpadmod::flow::WriteLines {path lines} {
    file mkdir [file dirname $path]
    set f [open $path.tmp w]
    puts $f [join $lines \n]
    close $f
    file rename -force $path.tmp $path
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

# Whether make test makes the direct runs of the benches under signoff:
# waits while it makes them, and is true where build/direct.running is there
proc ::ucpadmod::flow::MadeByTest {} {
    set maker [file join build direct.running]
    if {![info exists ::env(SIGNOFF_NETLIST)] || ![file exists $maker]} {
        return 0
    }
    if {[AwaitRuns $maker 5000]} {
        puts "waited for the direct runs of make test"
    }
    return 1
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

# Direct runs of a bench at a kit corner: the project's models at the kit
# corner, the points, and the cache folder, named by a hash of the netlist,
# models, corner, points, deck and input edge, so that the runs that make
# test makes beside signoff serve the bench under signoff too
proc ::ucpadmod::flow::DirectPlan {pad kind word name netlist} {
    variable mode
    set corner [::ucpadmod::band::kit_corner $name]
    set what [DirectArc $pad $kind]
    lassign [::ucpadmod::decks::section [dict get $corner process]] direction factor
    set models ".lib \"[::ucpadmod::decks::models $pad]\" $direction"
    set points [PadinPoints [dict get $what grid]]
    lassign $points transitions loads mid_transitions mid_loads
    set template [file join decks [dict get $what template]]
    set key [::sha2::sha256 -hex [join [list $kind \
        [::ucpadmod::netlist::hash [IncludedNetlist $netlist]] $models \
        $name [dict get $corner vccd] [dict get $corner vddio] [dict get $corner temp] \
        $transitions $loads $mid_transitions $mid_loads \
        [Read $template] [::ucpadmod::characterise::tmax $kind 0] \
        [::ucpadmod::decks::cosine_shape]] \n]]
    set cache [file join build $word $name [string range $key 0 15]]
    return [dict create kind $kind word $word name $name corner $corner what $what \
        netlist $netlist models $models process "alterparam corner_factor=$factor\nreset" \
        points $points cache $cache results_file [file join $cache results.tcl]]
}

# Decks of a bench's direct runs, one job a load; returns the jobs, also
# written to the cache's job list, and each job's load and edges
proc ::ucpadmod::flow::DirectDecks {plan} {
    variable root
    variable mode
    set pad [Pad]
    dict with plan {}
    file delete -force $cache
    file mkdir $cache
    lassign $points transitions loads mid_transitions mid_loads
    set vccd [dict get $corner vccd]
    set vddio [dict get $corner vddio]
    set ports [::ucpadmod::pad::kit_ports $pad]
    set signals [::ucpadmod::decks::mode_signals $pad $mode [dict get $what enabled]]
    set jobs {}
    set edges_of {}
    set index 0
    foreach {set_loads set_transitions} [list $loads $transitions $mid_loads $mid_transitions] {
        foreach load $set_loads {
            set window [list ::ucpadmod::characterise::${kind}_window $load]
            set edges [::ucpadmod::decks::edges $set_transitions $window]
            set name run_$index
            set run [file join $cache $name]
            file mkdir $run
            ::ucpadmod::decks::spiceinit $run
            set tmax [::ucpadmod::characterise::tmax $kind $load]
            set fields [dict create MODELS $models NETLIST $netlist VDDIO $vddio VCCD $vccd \
                RAMP [::ucpadmod::decks::pwl $edges] \
                INSTANCE [::ucpadmod::decks::instance $pad $signals $ports] \
                CLOAD ${load}p TSTEP [format %.3g [expr {$tmax / 5}]] \
                TSTOP [format %.12g [dict get [lindex $edges end] end]] TMAX [format %.3g $tmax]]
            set at [dict create PROCESS $process TEMP [dict get $corner temp] TAG 0 WAVE wave0.dat \
                HALF_VDDIO [expr {0.5 * $vddio}] HALF_VCCD [expr {0.5 * $vccd}]]
            set text [::ucpadmod::decks::fill [file join $root decks [dict get $what template]] \
                $fields [list $at]]
            set f [open [file join $run deck.sp] w]
            puts -nonewline $f $text
            close $f
            lappend jobs [list $name $run "ngspice -b deck.sp > ngspice.log 2>&1"]
            lappend edges_of $name $load $edges
            incr index
        }
    }
    ::ucpadmod::run::write_jobs [file join $cache jobs.txt] $jobs
    return [list $jobs $edges_of]
}

# Measure a bench's direct runs, each edge's input in its rail and its
# output in its own, and keep them in the cache's results file
proc ::ucpadmod::flow::DirectMeasure {plan edges_of} {
    set kind [dict get $plan kind]
    set cache [dict get $plan cache]
    set rails [dict get $plan what rails]
    set direct [dict create]
    foreach {name load edges} $edges_of {
        set run [file join $cache $name]
        set log [file join $run ngspice.log]
        ::ucpadmod::measure::check_log $log 0
        set stop [dict get [lindex $edges end] end]
        lassign [::ucpadmod::measure::read_wrdata [file join $run wave0.dat] 4 $stop] \
            time first second vddio_wave vccd_wave
        set levels [dict create vddio [lindex $vddio_wave end] vccd [lindex $vccd_wave end]]
        set measured [::ucpadmod::measure::edges $time $first $second \
            [dict get $levels [lindex $rails 0]] [dict get $levels [lindex $rails 1]] $edges]
        set meas [::ucpadmod::measure::first_meas $log \
            [::ucpadmod::characterise::meas_directions $kind] 1]
        ::ucpadmod::measure::cross_check_first $measured \
            [dict map {direction values} $meas {lindex $values 0}]
        foreach m $measured {
            set point [list [dict get $m transition_in] $load]
            set direction [dict get $m direction]
            dict set direct $point cell_$direction [expr {[dict get $m delay] * 1e9}]
            dict set direct $point ${direction}_transition [expr {[dict get $m transition] * 1e9}]
        }
    }
    WriteLines [dict get $plan results_file] [list $direct]
    return $direct
}
