# IBIS stage of the flow: requests, the IBIS files and the held-out bench

# Tables of the IBIS model, in the writer's names, and the rail that each
# table's voltage is relative to
namespace eval ::ucpadmod::flow {
    variable iv_tables {pulldown vssio gnd_clamp vssio pullup vddio power_clamp vddio}
    variable iv_keywords {pulldown {[Pulldown]} gnd_clamp {[GND Clamp]} pullup {[Pullup]}
        power_clamp {[POWER Clamp]}}
    # Timing test load of the push-pull model: the first default fixture,
    # 50 ohm to VSSIO, measured at half of VDDIO
    variable test_load {rref 50 vref 0 cref 0}
    # Model and selector names of the IBIS file
    variable ibis_models {push_pull gpiov2_push_pull}
    variable ibis_selector gpiov2_io
}

# IBIS file of a request, from the fitted surfaces
proc ::ucpadmod::flow::ibis {options} {
    variable training_file
    variable band
    package require ucpadmod::request
    set options [Options $options [dict create -request requests/default_3v3.tcl \
        -training $training_file -out build/ibis]]
    set request [::ucpadmod::request::read [dict get $options -request]]
    set pad [Pad]
    CheckRequest $pad $request
    set fits [IbisFits $pad [dict get $options -training]]
    set name [file rootname [file tail [dict get $options -request]]]
    set path [file join [dict get $options -out] [string tolower $name].ibs]
    set command "bin/ucpadmod ibis -request [dict get $options -request]"
    WriteIbis $pad $request $fits $path $command
}

# Refuse a request for another pad or band, for modes not built, or with
# a corner in a temperature interval where the model is not written
proc ::ucpadmod::flow::CheckRequest {pad request} {
    variable band
    variable ibis_models
    if {[dict get $request pad] ne [dict get $pad cell]} {
        error "the request names the pad [dict get $request pad]; this flow models [dict get $pad cell]"
    }
    if {[dict get $request band] ne $band} {
        error "the request names the [dict get $request band] band; only the $band band is built"
    }
    set modes [dict get $request modes]
    if {$modes ne "all"} {
        foreach mode $modes {
            if {![dict exists $ibis_models $mode]} {
                error "the request names the mode $mode, which is not built ([dict keys $ibis_models])"
            }
        }
    }

    # Refuse a corner inside a refused interval, naming its pending row
    foreach role {typ min max} {
        if {![dict exists $request $role]} {
            error "the request has no $role corner"
        }
        set corner [dict get $request $role]
        set interval [::ucpadmod::band::refused_interval $band $corner]
        if {$interval ne ""} {
            lassign $interval low high row range
            set where ""
            if {[llength $range]} {
                set where [format " with the process coordinate above %g and up to %g" {*}$range]
                set at [format "p = %g, %g C" [dict get $corner process] [dict get $corner temp]]
            } else {
                set at [format "%g C" [dict get $corner temp]]
            }
            error [format "the request's %s corner at %s lies in the temperature interval from %g C to %g C%s, where the I-V model misses and is not written (pending row %s)" \
                $role $at $low $high $where $row]
        }
    }
}

# Surfaces of every entry from the committed training data
proc ::ucpadmod::flow::IbisFits {pad training_path} {
    variable band
    set training [::ucpadmod::model::read_training $training_path]
    Hash $pad $training
    if {![dict exists $training header iv_grid]} {
        error "the training data hold no I-V sweeps (no iv_grid); run bin/ucpadmod train -kinds iv -commit"
    }
    set grid [dict get $training header iv_grid]
    if {$grid ne [::ucpadmod::band::iv_grid $band]} {
        error "the training data were swept on another I-V grid than the $band band's"
    }
    set clamp 0
    if {[dict exists $training header clamp_corners]} {
        set clamp [dict get $training header clamp_corners]
    }
    return [dict create fits [::ucpadmod::model::fit $band $training] grid $grid \
        corners [expr {[dict size [dict get $training corners]] - $clamp}] clamp_corners $clamp \
        netlist_sha256 [dict get $training header netlist_sha256]]
}

# Predicted OUT to PAD delay of a corner into the first load of the
# Liberty grid at its fastest transition, the mean of rise and fall
proc ::ucpadmod::flow::SlowDelay {pad values} {
    set transition [lindex [dict get $pad grids out_pad transition] 0]
    set rise out_pad.cell_rise.$transition.0
    set fall out_pad.cell_fall.$transition.0
    foreach key [list $rise $fall] {
        if {![dict exists $values $key]} {
            error "no predicted $key to rank the corners by"
        }
    }
    return [expr {0.5 * ([dict get $values $rise] + [dict get $values $fall])}]
}

# Columns of a request: the typical corner, the weak corner (the larger
# predicted delay) in min and the strong one in max. Returns the three
# corners and their predictions in that order, and whether the request's
# min and max were swapped.
proc ::ucpadmod::flow::Columns {pad request fits} {
    foreach column {typ min max} {
        set corner [dict get $request $column]
        set values($column) [::ucpadmod::model::predict $fits $corner]
        set delay($column) [SlowDelay $pad $values($column)]
    }
    if {$delay(min) == $delay(max)} {
        error [format "the min and max corners have the same predicted delay (%.6g ns), so neither is weak" \
            $delay(min)]
    }
    set swapped [expr {$delay(min) < $delay(max)}]
    set order [expr {$swapped ? {typ max min} : {typ min max}}]
    set result {}
    foreach column $order {
        lappend result [dict create corner [dict get $request $column] values $values($column) \
            delay $delay($column)]
    }
    return [list $result $swapped]
}

# I-V table rows of three columns: grid voltage, then the current of each
# column's corner
proc ::ucpadmod::flow::IvRows {grid columns table} {
    set rows {}
    set k 0
    foreach v $grid {
        set row [list $v]
        foreach column $columns {
            set key iv.$table.$k
            if {![dict exists $column values $key]} {
                error "no predicted entry $key"
            }
            lappend row [dict get $column values $key]
        }
        lappend rows $row
        incr k
    }
    return $rows
}

# Data of one IBIS file for the writer
proc ::ucpadmod::flow::IbisData {pad request model path command commit} {
    variable iv_tables
    variable iv_keywords
    variable test_load
    variable ibis_models
    variable ibis_selector
    lassign [Columns $pad $request [dict get $model fits]] columns swapped
    set grid [dict get $model grid]
    set corners [lmap column $columns {dict get $column corner}]
    set typ [lindex $columns 0]

    # Push-pull model of every column
    set data [dict create name [dict get $ibis_models push_pull] model_type I/O \
        polarity Non-Inverting enable Active-Low]
    dict set data vinl [dict get $typ values input.vinl]
    dict set data vinh [dict get $typ values input.vinh]
    dict set data vmeas [expr {0.5 * [dict get $typ corner vddio]}]
    dict for {key value} $test_load {
        dict set data $key $value
    }
    dict set data c_comp [lmap column $columns {expr {[Cpad [dict get $column values]] * 1e-12}}]
    dict set data temperature [lmap corner $corners {dict get $corner temp}]
    dict set data voltage [lmap corner $corners {dict get $corner vddio}]
    variable ibis_left_out
    foreach {table rail} $iv_tables {
        if {$table ni $ibis_left_out} {
            dict set data $table [IvRows $grid $columns $table]
        }
    }

    # Component, package and notes
    set package [dict get $request package]
    set load [lindex [dict get $pad grids out_pad external] 0]
    set transition [lindex [dict get $pad grids out_pad transition] 0]
    set notes {}
    lappend notes [list "Columns: the request's typical corner in typ, and of its other two the one" \
        "with the larger predicted OUT to PAD delay (mean of rise and fall into $load pF" \
        "outside the pad at $transition ns) in min and the other in max."]
    foreach column $columns label {typ min max} {
        set c [dict get $column corner]
        lappend notes [list [format "%s: process %g, VDDIO %g V, VCCD %g V, %g C, delay %.4f ns." \
            $label [dict get $c process] [dict get $c vddio] [dict get $c vccd] [dict get $c temp] \
            [dict get $column delay]]]
    }
    if {$swapped} {
        lappend notes [list "The request's min and max corners were reordered by predicted delay."]
    }
    lappend notes [list "I-V tables: every row of every column is a prediction at a simulated" \
        "voltage. Currents flow into the pin. \[Pullup\] and \[POWER Clamp\] are relative to" \
        "VDDIO. The disabled pad's current is subtracted from \[Pulldown\] and \[Pullup\]." \
        "\[GND Clamp\] holds that current where PAD is at or below VDDIO and \[POWER Clamp\]" \
        "where PAD is above VDDIO, so that the two add up to it. The input receiver's" \
        "current from the supplies to the grounds does not flow through PAD and is in" \
        "no table."]
    if {[llength $ibis_left_out]} {
        lappend notes [list "Not written: the tables [join [lmap t $ibis_left_out {dict get $iv_keywords $t}] { and }]," \
            "whose predictions missed the bound (5 % or 0.2 mA) at a held-out point in the" \
            "clamp knees. The driver tables above do not hold the clamp currents."]
    }
    lappend notes [list "C_comp is PAD's capacitance with the driver off (charge over a 0 V to" \
        "VDDIO swing), smallest in min and largest in max. PAD's capacitance at 100 MHz" \
        "at its rails, in pF for the typ, min and max corners:"] {*}[lmap line [CcompModes $columns] {list $line}]
    lappend notes [list "Vinh and Vinl are the PAD voltages at which IN passes half of VCCD on a" \
        "slow ramp of the disabled pad up and down ([format %.2f [expr {1e-6 * [dict get [::ucpadmod::characterise::iv_ramp] rate]}]] V/us)," \
        "predicted at the typical corner. The receiver's hysteresis is Vinh - Vinl."]
    lappend notes [list "The V-t waveforms and \[Ramp\] of this model are not written yet."]
    set source {}
    lappend source [list "Written by ucpadmod ($command) at commit $commit."]
    set clamp_note ""
    if {[dict get $model clamp_corners]} {
        set clamp_note "and of the disabled pad at [dict get $model clamp_corners] corners between the training temperatures,"
    }
    lappend source [list "Data: ucpadmod's own ngspice 45 runs of decks/iv.sp and decks/pincap.sp" \
        "at [dict get $model corners] training corners of the [dict get $request band] band," $clamp_note "on the netlist" \
        "[dict get $pad cell].spice (SHA-256 [string range [dict get $model netlist_sha256] 0 15])" \
        "extracted by Magic from the layout of [dict get $pad library] in the [dict get $pad kit] kit," \
        "with the kit's combined model library, fitted by response surfaces and" \
        "predicted at the corners of the notes."]
    return [list [dict create \
        file_name [string tolower [file tail $path]] file_rev 1.0 \
        source [Wrap $source] notes [Wrap $notes] \
        component [dict get $pad cell] \
        manufacturer "SkyWater Technology (sky130 open process kit)" \
        package [dict create r [dict get $package r] l [dict get $package l] c [dict get $package c]] \
        pins [list [list PAD PAD $ibis_selector]] \
        selector [dict create name $ibis_selector models [list [list [dict get $data name] \
            "push-pull, DM 110, SLOW low"]]] \
        models [list $data]] $swapped $columns]
}

# Text of paragraphs, each a list of phrases, wrapped at 78 columns
proc ::ucpadmod::flow::Wrap {paragraphs} {
    set lines {}
    foreach paragraph $paragraphs {
        set line ""
        foreach word [split [join $paragraph " "] " "] {
            if {$word eq ""} {
                continue
            }
            if {$line ne "" && [string length "$line $word"] > 78} {
                lappend lines $line
                set line ""
            }
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
        if {$line ne ""} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# PAD's AC capacitance of each column with the driver off and on, at the
# low and the high rail, as note lines; every value must be there and
# positive, so that C_comp is checked with the pad as input and as output
proc ::ucpadmod::flow::CcompModes {columns} {
    set lines {}
    foreach {key label} {off_low "driver off, PAD at VSSIO" off_high "driver off, PAD at VDDIO"
            drive_low "driving low" drive_high "driving high"} {
        set values {}
        foreach column $columns {
            set name cap_ac.$key
            if {![dict exists $column values $name]} {
                error "no predicted $name, so C_comp is not checked with the pad $label"
            }
            set c [dict get $column values $name]
            if {![string is double -strict $c] || $c <= 0} {
                error "the predicted $name is not a positive capacitance: '$c'"
            }
            lappend values [format %.4f $c]
        }
        lappend lines "  $label: [join $values { }]"
    }
    return $lines
}

# Write, read back and check one IBIS file. With strict set, nothing
# stays where a check fails; otherwise the file stays and the findings of
# the quality checks and of the peer reader are returned.
proc ::ucpadmod::flow::WriteIbis {pad request model path command {strict 1}} {
    package require ucpadmod::ibis
    lassign [IbisData $pad $request $model $path $command [Commit]] data swapped columns
    # Check in a folder of this process's own, because signoff may run the
    # bench at two corners at once
    file mkdir [file dirname $path]
    set scratch [file join [file dirname $path] .check_[pid]]
    file delete -force $scratch
    file mkdir $scratch
    set trial [file join $scratch [file tail $path]]
    ::ucpadmod::ibis::write $trial $data
    set findings [::ucpadmod::ibis::quality [::ucpadmod::ibis::read $trial]]
    if {[catch {::ucpadmod::ibis::compare [PeerCopy $trial]} message]} {
        lappend findings "peer reader: $message"
    }
    if {$strict && [llength $findings]} {
        file delete -force $scratch
        error "$path fails its checks:\n[join $findings \n]"
    }
    file rename -force $trial $path
    file delete -force $scratch
    if {$swapped} {
        puts "ibis: the request's min and max corners were reordered by predicted delay"
    }
    foreach column $columns label {typ min max} {
        puts [format "ibis: %s column at %s, predicted OUT to PAD delay %.4f ns" $label \
            [::ucpadmod::characterise::corner_id [dict get $column corner]] [dict get $column delay]]
    }
    foreach finding $findings {
        puts "ibis: $path: $finding"
    }
    puts "ibis: wrote $path"
    return $findings
}

# Copy of an IBIS file that PyIBIS-AMI reads. It refuses an I/O model
# without [Ramp], which comes with the V-t waveforms, so the copy gets a
# stand-in [Ramp] before the first I-V table of each such model; both
# readers then read every number of the written file, and the stand-in
# is compared as any other value.
proc ::ucpadmod::flow::PeerCopy {path} {
    set text [Read $path]
    set lines [split $text \n]
    set out {}
    set model 0
    set ramp 0
    foreach line $lines {
        set keyword [string tolower [string trim $line]]
        if {[string match {\[model\]*} $keyword]} {
            set model 1
            set ramp 0
        } elseif {[string match {\[ramp\]*} $keyword]} {
            set ramp 1
        } elseif {$model && !$ramp && [string match {\[pulldown\]*} $keyword]} {
            lappend out {[Ramp]} {| variable  typ     min     max} \
                {dV/dt_r    1/1n    1/1n    1/1n} {dV/dt_f    1/1n    1/1n    1/1n}
            set ramp 1
        }
        lappend out $line
    }
    set folder [file join [file dirname $path] peer]
    file mkdir $folder
    set copy [file join $folder [file tail $path]]
    set f [open $copy w]
    puts -nonewline $f [join $out \n]
    close $f
    return $copy
}

# Held-out bench: direct I-V runs at the held-out triples against the
# IBIS file of each triple, read back from disk
proc ::ucpadmod::flow::heldout_bench {options} {
    variable band
    variable mode
    variable training_file
    variable iv_tables
    package require ucpadmod::request
    package require ucpadmod::ibis
    set options [Options $options [dict create -triples 1 -workers 0 -report {} \
        -training $training_file]]
    set pad [Pad]
    set triples [::ucpadmod::band::heldout $band]
    set chosen [split [dict get $options -triples] ,]
    if {$chosen eq "all"} {
        set chosen {}
        for {set i 1} {$i <= [llength $triples]} {incr i} {
            lappend chosen $i
        }
    }
    foreach i $chosen {
        if {![string is integer -strict $i] || $i < 1 || $i > [llength $triples]} {
            error "-triples: no held-out triple '$i' (1 to [llength $triples], or all)"
        }
    }
    set grid [::ucpadmod::band::iv_grid $band]
    set default [::ucpadmod::request::read requests/default_3v3.tcl]

    # Simulate each triple's points directly, or reuse runs made before on
    # the same netlist, models, deck, grid and points
    set netlist [file normalize [NetlistPath $pad]]
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    }
    set made [MadeByTest]
    set direct [dict create]
    set reused {}
    foreach i $chosen {
        set plan [HeldoutPlan $pad $i $netlist]
        set cache [dict get $plan cache]
        if {[file exists [dict get $plan results_file]]} {
            puts "heldout: reusing the direct runs of triple $i in $cache"
            lappend reused $cache
            set results [Read [dict get $plan results_file]]
        } elseif {$made} {
            error "make test's direct runs left no results in $cache"
        } else {
            set jobs [HeldoutDecks $plan]
            set workers [dict get $options -workers]
            if {$workers == 0} {
                set workers [::ucpadmod::run::DefaultWorkers]
            }
            puts "heldout: triple $i, [llength [dict get $plan corners]] points, [llength $jobs] ngspice jobs in $cache"
            ::ucpadmod::run::pool_or_die [file join $cache jobs.txt] -workers $workers
            set results [HeldoutMeasure $plan]
        }
        set direct [dict merge $direct $results]
    }
    set model [IbisFits $pad [dict get $options -training]]
    if {[dict get $model grid] ne $grid} {
        error "the training data were swept on another grid than the held-out runs"
    }

    # Write each triple's IBIS file and compare every row of every column
    # with the direct run at that column's own corner
    variable ibis_left_out
    set worst [dict create]
    set left [dict create]
    set findings 0
    foreach i $chosen {
        set triple [lindex $triples [expr {$i - 1}]]
        set request [dict merge $default [dict create typ [dict get $triple typical] \
            min [dict get $triple weak] max [dict get $triple strong]]]
        set path [file join build heldout heldout_$i.ibs]
        incr findings [llength [WriteIbis $pad $request $model $path \
            "bin/ucpadmod heldout -triples $i" 0]]
        set file [::ucpadmod::ibis::read $path]
        set written [lindex [dict get $file models] 0]

        # Take each column's point from the corner that the file's notes
        # give it, because the writer may reorder min and max
        set roles [WrittenColumns [dict get $file notes] $triple]

        # Measure the tables left out of the file on the predictions
        lassign [Columns $pad $request [dict get $model fits]] columns
        foreach column $columns role $roles {
            if {[::ucpadmod::characterise::corner_id [dict get $column corner]] ne
                    [::ucpadmod::characterise::corner_id [dict get $triple $role]]} {
                error "the predictions of triple $i are not in the written file's column order"
            }
        }
        foreach {table rail} $iv_tables {
            if {$table in $ibis_left_out} {
                set rows [IvRows $grid $columns $table]
                set into left
                set source predicted
            } elseif {[dict exists $written $table]} {
                set rows [dict get $written $table]
                set into worst
                set source written
            } else {
                error "the held-out file of triple $i has no $table table"
            }
            foreach column {1 2 3} role $roles entries [ColumnEntries $roles $triple $direct $i] {
                set id [::ucpadmod::characterise::corner_id [dict get $triple $role]]
                lassign [IvErrors $grid $rows $column $entries $table $source] count ratio where
                set item [dict get {1 typ 2 min 3 max} $column]
                Worst $into $table $count $ratio "triple $i $item ($role, $id): $where"
            }
        }
    }
    dict for {table result} $left {
        lassign $result count ratio where
        puts [format "heldout: %-12s %4d rows, left out of the file, worst ratio %.4f at %s" \
            $table $count $ratio $where]
    }

    # Print each table kind's worst, and the worst of all
    set all -1.0
    set total 0
    set at ""
    foreach {table rail} $iv_tables {
        if {$table in $ibis_left_out} {
            continue
        }
        lassign [dict get $worst $table] count ratio where
        puts [format "heldout: %-12s %4d rows, worst ratio %.4f at %s" $table $count $ratio $where]
        incr total $count
        if {$ratio > $all} {
            set all $ratio
            set at $where
        }
    }
    puts "heldout: $total I-V rows compared, worst at $at"
    if {[dict get $options -report] ne ""} {
        HeldoutReport [dict get $options -report] $chosen $triples $worst $total $all $at $reused $left \
            $findings
    }
    # The findings of the quality checks and the peer reader are a figure
    # of their own, so that a wrong value is still judged by its ratio
    puts [format "iv_error_ratio = %.4f" $all]
    puts "file_findings = $findings"
}

# Direct I-V runs of one held-out triple: its points and the cache folder,
# named by a hash of the netlist, models, deck, settings, grid and points
proc ::ucpadmod::flow::HeldoutPlan {pad i netlist} {
    variable band
    set triples [::ucpadmod::band::heldout $band]
    if {![string is integer -strict $i] || $i < 1 || $i > [llength $triples]} {
        error "no held-out triple '$i' (1 to [llength $triples])"
    }
    set triple [lindex $triples [expr {$i - 1}]]
    set corners [lmap role {weak typical strong} {dict remove [dict get $triple $role] name}]
    set grid [::ucpadmod::band::iv_grid $band]
    set key [::sha2::sha256 -hex [join [list \
        [::ucpadmod::netlist::hash [IncludedNetlist $netlist]] \
        [::ucpadmod::decks::models $pad] [Read decks/iv.sp] \
        [::ucpadmod::characterise::iv_options] [::ucpadmod::characterise::iv_behaviour] \
        [::ucpadmod::characterise::iv_step] [::ucpadmod::characterise::iv_ramp] \
        [::ucpadmod::characterise::iv_op_voltage] $grid $corners] \n]]
    set cache [file join build heldout [string range $key 0 15]]
    return [dict create triple $i corners $corners grid $grid netlist $netlist cache $cache \
        results_file [file join $cache results.tcl]]
}

# Decks of a held-out triple's direct runs, strong point first, whose
# cold sweeps took the longest; returns the jobs
proc ::ucpadmod::flow::HeldoutDecks {plan} {
    variable mode
    set cache [dict get $plan cache]
    file delete -force $cache
    file mkdir $cache
    return [::ucpadmod::characterise::jobs [Pad] $mode [lreverse [dict get $plan corners]] $cache \
        [dict get $plan netlist] iv {} {} [dict get $plan grid]]
}

# Collect a held-out triple's direct runs into the cache's results file
proc ::ucpadmod::flow::HeldoutMeasure {plan} {
    set results [::ucpadmod::characterise::collect [dict get $plan cache]]
    WriteLines [dict get $plan results_file] [list $results]
    return $results
}

# Points of a triple in the typ, min and max columns of a written file,
# from the corners that its notes give each column
proc ::ucpadmod::flow::WrittenColumns {notes triple} {
    set roles {}
    foreach label {typ min max} {
        set pattern "^$label: process (\\S+), VDDIO (\\S+) V, VCCD (\\S+) V, (\\S+) C,"
        if {![regexp -line $pattern $notes -> process vddio vccd temp]} {
            error "the written file's notes give no corner of its $label column"
        }
        set found {}
        foreach role {weak typical strong} {
            set same 1
            foreach axis {process vddio vccd temp} value [list $process $vddio $vccd $temp] {
                set point [dict get $triple $role $axis]
                if {![string is double -strict $value]
                        || abs($value - $point) > 1e-9 + 1e-5 * abs($point)} {
                    set same 0
                }
            }
            if {$same} {
                lappend found $role
            }
        }
        if {[llength $found] != 1} {
            error "the $label column of the written file is at process $process, VDDIO $vddio V,\
                VCCD $vccd V, $temp C, which is not one point of the triple"
        }
        lappend roles [lindex $found 0]
    }
    if {[llength [lsort -unique $roles]] != 3} {
        error "the written file puts one point of the triple in two columns ([join $roles {, }])"
    }
    return $roles
}

# Direct entries of the typ, min and max columns, from the points that
# the written file puts in them
proc ::ucpadmod::flow::ColumnEntries {roles triple direct i} {
    set result {}
    foreach role $roles {
        set id [::ucpadmod::characterise::corner_id [dict get $triple $role]]
        if {![dict exists $direct $id]} {
            error "no direct run at the $role point of triple $i ($id)"
        }
        lappend result [dict get $direct $id entries]
    }
    return $result
}

# Keep the worst of a table kind
proc ::ucpadmod::flow::Worst {var table count ratio where} {
    upvar 1 $var worst
    lassign [expr {[dict exists $worst $table] ? [dict get $worst $table] : {0 -1.0 {}}}] n best at
    incr n $count
    if {$ratio > $best} {
        set best $ratio
        set at $where
    }
    dict set worst $table [list $n $best $at]
}

# Error of one column of a written I-V table against the direct entries:
# count, worst ratio to the bound (5 % of the direct current or 0.2 mA,
# whichever is larger) and where. The table's rows must be the grid's.
proc ::ucpadmod::flow::IvErrors {grid rows column entries table {source written}} {
    if {[llength $rows] != [llength $grid]} {
        error "the written $table table has [llength $rows] rows, the grid [llength $grid]"
    }
    set worst -1.0
    set where ""
    set k 0
    foreach row $rows v $grid {
        if {abs([lindex $row 0] - $v) > 1e-9} {
            error "row $k of the written $table table is at [lindex $row 0] V, the grid's at $v V"
        }
        set key iv.$table.$k
        if {![dict exists $entries $key]} {
            error "no direct $key"
        }
        set direct [dict get $entries $key]
        set written [lindex $row $column]
        if {![string is double -strict $written]} {
            error "row $k of the written $table table has no number in column $column"
        }
        set ratio [expr {abs($written - $direct) / max(0.05 * abs($direct), 2e-4)}]
        if {$ratio > $worst} {
            set worst $ratio
            set where [format "%s V: %s %.6g A, ngspice %.6g A" $v $source $written $direct]
        }
        incr k
    }
    return [list $k $worst $where]
}

# Short report of the held-out bench, with the command and commit that made it
proc ::ucpadmod::flow::HeldoutReport {path chosen triples worst total all at reused left findings} {
    set lines {}
    lappend lines "# I-V tables at held-out points against direct runs" ""
    lappend lines "Written by `bin/ucpadmod heldout -triples [join $chosen ,] -report $path` at commit [Commit]." ""
    lappend lines "The bench simulated decks/iv.sp directly at each point of the triples below, wrote"
    lappend lines "each triple as one IBIS file, read it back and compared every row of every column"
    lappend lines "with the direct run at the point that the file's notes give that column. The"
    lappend lines "writer puts the point with the larger predicted OUT to PAD delay in min. The error"
    lappend lines "ratio is the current error divided by 5 % of the direct current or 0.2 mA,"
    lappend lines "whichever is larger, and must not exceed 1."
    if {[llength $reused]} {
        lappend lines "The direct runs were reused from [join [lmap r $reused {format `%s` $r}] {, }],"
        lappend lines "made earlier on the same netlist, models, deck, grid and points."
    }
    lappend lines "" "| triple | point | process | VDDIO (V) | VCCD (V) | T (C) |" "|---|---|---|---|---|---|"
    foreach i $chosen {
        set triple [lindex $triples [expr {$i - 1}]]
        foreach role {weak typical strong} {
            set c [dict get $triple $role]
            lappend lines [format "| %d | %s | %g | %g | %g | %g |" $i $role [dict get $c process] \
                [dict get $c vddio] [dict get $c vccd] [dict get $c temp]]
        }
    }
    lappend lines "" "| table | rows | worst error ratio | where |" "|---|---|---|---|"
    dict for {table result} $worst {
        lassign $result n ratio where
        lappend lines [format "| %s | %d | %.4f | %s |" $table $n $ratio $where]
    }
    lappend lines [format "| all | %d | %.4f | %s |" $total $all $at]
    lappend lines "" "The IBIS Quality checks and the PyIBIS-AMI peer gave $findings findings on the written"
    lappend lines "files; the bench prints each one."
    if {[dict size $left]} {
        lappend lines "" "These tables are left out of the IBIS files, because their predictions"
        lappend lines "miss the bound; each stands in signoff/pending. Their rows were compared"
        lappend lines "on the predictions." "" "| table | rows | worst error ratio | where |" "|---|---|---|---|"
        dict for {table result} $left {
            lassign $result n ratio where
            lappend lines [format "| %s | %d | %.4f | %s |" $table $n $ratio $where]
        }
    }
    WriteLines $path $lines
    puts "heldout: wrote $path"
}
