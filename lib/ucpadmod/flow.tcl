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
    # the heaviest external load of the Liberty files, PAD to IN into the
    # lightest load on IN, both edges at every transition, the pin
    # capacitances, and the I-V sweeps against the rails given
    variable check_corners {11}
    variable check_loads {0.01 14.46}
    variable check_pad_in_loads {0.01}
    # The I-V sweeps of the check corner against VSSIO alone: the corner is
    # cold, where a sweep falls back on gmin stepping at most points, and
    # one cold job took 53 minutes on loaded cores (bin/ucpadmod train
    # -kinds iv at commit 662b45f)
    variable check_iv_rails {vssio}
    # I-V tables that the IBIS files leave out, because their prediction
    # missed the bound at a held-out point; each stands in signoff/pending
    # with its measured error, and the heldout bench still measures it
    variable ibis_left_out {}
    variable liberty_corners {tt_tt_025C_1v80_3v30 ss_ss_100C_1v60_3v00}
    # Kinds of run that training makes: clamp sweeps the disabled state at
    # the corners of the band's clamp design, and keeps its clamp tables
    variable kinds {out_pad pad_in pincap iv clamp}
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

# Load the stages in the order of the data flow
source [file join [file dirname [info script]] extract.tcl]
source [file join [file dirname [info script]] design.tcl]
source [file join [file dirname [info script]] train.tcl]
source [file join [file dirname [info script]] assemble.tcl]
source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] models.tcl]
source [file join [file dirname [info script]] direct.tcl]
source [file join [file dirname [info script]] pending.tcl]

# Run the stage of a command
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
        ibis { ibis $options }
        heldout { heldout_bench $options }
        direct { direct $options }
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
        if {$name in {-check -commit -resume -plan}} {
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

# Text of a file, or an error where it cannot be read
proc ::ucpadmod::flow::Read {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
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

# The decks' input edge as signoff's waveform line: time over the edge's
# length, share of the swing
proc ::ucpadmod::flow::waveform {options} {
    Options $options {}
    set points [lmap {f share} [::ucpadmod::decks::cosine_shape] {
        format {[%.9g, %.9g]} $f $share
    }]
    puts "waveform = \[[join $points {, }]\]"
}
