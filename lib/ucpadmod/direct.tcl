# Direct runs that make test starts beside signoff, in one pool

namespace eval ::ucpadmod::flow {
    # ngspice runs that signoff makes at once in its own checks of this
    # configuration: the arcs check simulates one transient at a time at
    # each of the two corners, and the logic check one run at each
    variable signoff_runs 4
    # Expected time of each kind of job, in seconds, which sets the pool's
    # order: about the mean of each kind in the CI run of commit c0f177f,
    # beside signoff on 8 cores
    variable expected_seconds {
        pad_in_direct 380
        iv_vssio 250
        iv_vddio 130
        out_pad 220
        pad_in 430
        pincap 265
    }
}

# Direct runs of the padin bench at both kit corners, of the heldout bench
# at the first held-out triple and of the repeat of the check corner, in
# one pool, longest expected job first. -plan prints whether the pool goes
# beside signoff or before it, and on how many cores; -beside N and
# -before N run it on N workers.
proc ::ucpadmod::flow::direct {options} {
    variable liberty_corners
    package require sha256
    set options [Options $options {-plan 0 -beside 0 -before 0}]
    set free [FreeCores]
    if {[dict get $options -plan]} {
        if {$free >= 1} {
            puts "beside $free"
        } else {
            puts "before [::ucpadmod::run::DefaultWorkers]"
        }
        return
    }
    set beside [dict get $options -beside]
    set before [dict get $options -before]
    if {($beside == 0) == ($before == 0)} {
        error "give -beside N or -before N"
    }
    set workers [expr {$beside ? $beside : $before}]
    set cores [expr {$beside ? $free : [::ucpadmod::run::DefaultWorkers]}]
    if {$cores < 1} {
        error "signoff's $::ucpadmod::flow::signoff_runs runs leave no core free beside it"
    }
    if {![string is integer -strict $workers] || $workers < 1 || $workers > $cores} {
        error "$workers workers asked, but $cores cores are free [expr {$beside ? "beside" : "before"}] signoff"
    }

    # Gather every task's jobs, each name prefixed with its task's
    set pad [Pad]
    set tasks [concat [lmap corner $liberty_corners {PadinTask $pad $corner}] \
        [list [HeldoutTask $pad 1] [CheckTask]]]
    set jobs {}
    set expected [dict create]
    foreach task $tasks {
        foreach job [dict get $task jobs] kind [dict get $task kinds] {
            lassign $job name folder command
            set name [dict get $task name]/$name
            lappend jobs [list $name $folder $command]
            dict set expected $name [Expected $kind]
        }
    }
    set folder [file join build direct]
    file delete -force $folder
    file mkdir $folder
    set list [::ucpadmod::run::write_jobs [file join $folder jobs.txt] \
        [::ucpadmod::run::longest_first $jobs $expected]]

    # Run them, then measure each task, naming every one that fails
    set failed {}
    if {[llength $jobs]} {
        puts "direct: [llength $jobs] ngspice jobs of [llength $tasks] tasks on $workers workers\
            ([expr {$beside ? "beside signoff" : "before signoff"}], $cores cores free)"
        set failed [dict get [::ucpadmod::run::pool $list -workers $workers -free $cores] failed]
    }
    set errors {}
    foreach task $tasks {
        set prefix [dict get $task name]/
        set own [lmap name $failed {
            expr {[string match $prefix* $name] ? [string range $name [string length $prefix] end] : [continue]}
        }]
        if {[catch {{*}[dict get $task finish] $own} message]} {
            lappend errors "[dict get $task name]: $message"
            puts "direct: [dict get $task name] FAILED: $message"
        } else {
            puts "direct: [dict get $task name] done"
        }
    }
    if {[llength $errors]} {
        error "[llength $errors] of [llength $tasks] tasks failed:\n[join $errors \n]"
    }
}

# Cores that signoff's own runs leave free on this machine
proc ::ucpadmod::flow::FreeCores {} {
    variable signoff_runs
    return [expr {[::ucpadmod::run::DefaultWorkers] - $signoff_runs}]
}

# Expected seconds of a kind of job
proc ::ucpadmod::flow::Expected {kind} {
    variable expected_seconds
    if {![dict exists $expected_seconds $kind]} {
        error "no expected time for a job of kind $kind"
    }
    return [dict get $expected_seconds $kind]
}

# Task of the padin bench's direct runs at a kit corner, none where its
# results are there already
proc ::ucpadmod::flow::PadinTask {pad corner} {
    set plan [DirectPlan $pad pad_in padin $corner [file normalize [NetlistPath $pad]]]
    set jobs {}
    set edges {}
    if {![file exists [dict get $plan results_file]]} {
        lassign [DirectDecks $plan] jobs edges
    }
    return [dict create name padin/$corner jobs $jobs kinds [lrepeat [llength $jobs] pad_in_direct] \
        finish [list ::ucpadmod::flow::FinishPlan $plan $edges]]
}

proc ::ucpadmod::flow::FinishPlan {plan edges failed} {
    if {![llength $edges]} {
        return
    }
    DirectMeasure $plan $edges
}

# Task of the heldout bench's direct runs at a triple, none where its
# results are there already
proc ::ucpadmod::flow::HeldoutTask {pad i} {
    set plan [HeldoutPlan $pad $i [file normalize [NetlistPath $pad]]]
    set jobs {}
    if {![file exists [dict get $plan results_file]]} {
        set jobs [HeldoutDecks $plan]
    }
    set kinds [lmap job $jobs {expr {[string match *_vssio [lindex $job 0]] ? "iv_vssio" : "iv_vddio"}}]
    return [dict create name heldout/$i jobs $jobs kinds $kinds \
        finish [list ::ucpadmod::flow::FinishHeldout $plan [llength $jobs]]]
}

proc ::ucpadmod::flow::FinishHeldout {plan count failed} {
    if {!$count} {
        return
    }
    HeldoutMeasure $plan
}

# Task of the repeat of the check corner's fixed jobs
proc ::ucpadmod::flow::CheckTask {} {
    set setup [TrainSetup {-check}]
    set jobs [::ucpadmod::run::read_jobs [dict get $setup list]]
    set of [dict create]
    foreach job [::ucpadmod::characterise::manifest [dict get $setup folder]] {
        set kind [dict get $job kind]
        dict set of [dict get $job name] [expr {$kind eq "iv" ? "iv_[dict get $job rail]" : $kind}]
    }
    set kinds [lmap job $jobs {dict get $of [lindex $job 0]}]
    return [dict create name check jobs $jobs kinds $kinds \
        finish [list ::ucpadmod::flow::TrainFinish $setup]]
}
