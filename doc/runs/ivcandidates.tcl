# I-V model candidates at leave-one-out and at the probe corners

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
cd $root
package require ucpadmod::flow
set ::ucpadmod::flow::root $root

# Read the training data and the probe runs. The I-V design's corners
# come in levels of temperature, which each candidate takes or leaves.
set training [::ucpadmod::model::read_training [expr {[info exists ::env(TRAINING)] ? $::env(TRAINING) : $::ucpadmod::flow::training_file}]]
set header [dict get $training header]
set grid [dict get $header iv_grid]
lassign [::ucpadmod::flow::SplitClamp [dict get $training corners]] design extra
set probes [dict get [::ucpadmod::model::read_training build/doc-runs/ivsets/probes/results.tcl] corners]
set tables {pulldown gnd_clamp pullup power_clamp}

# Corners of one table for a candidate: the 20 design corners, and for
# the tables that it names the I-V design's corners at its levels
proc table_data {table candidate} {
    dict with candidate {}
    set corners [dict create]
    dict for {id item} [dict merge $::design $::extra] {
        if {![dict exists $::design $id]
                && ($table ni $clamp_tables || [lsearch -real -exact $levels [dict get $item corner temp]] < 0)} {
            continue
        }
        set entries [dict filter [dict get $item entries] key iv.$table.*]
        if {[dict size $entries]} {
            dict set corners $id [dict create corner [dict get $item corner] entries $entries]
        }
    }
    return [dict create header $::header corners $corners]
}

# Worst ratio to the bound of one table's rows at a corner, with its row;
# a prediction that fails counts as infinitely far, with its message
proc worst {fits table corner entries} {
    if {[catch {::ucpadmod::model::predict $fits $corner} predicted]} {
        return [list Inf "no prediction: $predicted"]
    }
    set result {0.0 {}}
    for {set k 0} {$k < [llength $::grid]} {incr k} {
        set direct [dict get $entries iv.$table.$k]
        set ratio [expr {abs([dict get $predicted iv.$table.$k] - $direct) / [::ucpadmod::model::iv_bound $direct]}]
        if {$ratio > [lindex $result 0]} {
            set result [list $ratio [lindex $::grid $k]]
        }
    }
    return $result
}

# Measure one candidate: leave-one-out by refitting without each corner,
# and every probe corner that is none of its training corners
set ::fixed $::ucpadmod::model::clamp_terms
proc measure {candidate} {
    set ::ucpadmod::model::temperature_form [dict get $candidate form]
    set ::ucpadmod::model::clamp_terms [concat $::fixed [dict get $candidate extra_terms]]
    set result {}
    foreach table $::tables {
        puts stderr "ivcandidates: [dict get $candidate name], $table"
        set data [table_data $table $candidate]
        set loo {0.0 {} {}}
        dict for {id item} [dict get $data corners] {
            set rest $data
            dict unset rest corners $id
            set fits [::ucpadmod::model::fit 3v3 $rest]
            lassign [worst $fits $table [dict get $item corner] [dict get $item entries]] ratio row
            if {$ratio > [lindex $loo 0]} {
                set loo [list $ratio $id $row]
            }
            if {$ratio == Inf} {
                break
            }
        }
        set fits [::ucpadmod::model::fit 3v3 $data]
        set probe {0.0 {} {}}
        set count 0
        dict for {id item} $::probes {
            if {[dict exists $data corners $id]} {
                continue
            }
            incr count
            lassign [worst $fits $table [dict get $item corner] [dict get $item entries]] ratio row
            if {$ratio > [lindex $probe 0]} {
                set probe [list $ratio $id $row]
            }
        }
        dict set result $table [dict create loo $loo probe $probe probes $count \
            corners [dict size [dict get $data corners]]]
    }
    return $result
}

# Candidates: the form in temperature, the tables fitted with the I-V
# design's corners, the I-V design's levels that they take, and the clamp
# terms added to the fixed ones
set quarters {1.25 83.75}
set candidates [dict create \
    A [list name "polynomial, driver tables on the 20 design corners" form polynomial \
        clamp_tables {gnd_clamp power_clamp} levels $quarters] \
    B [list name "polynomial, every table on 30 corners" form polynomial \
        clamp_tables {pulldown gnd_clamp pullup power_clamp} levels $quarters] \
    C [list name "spline in T, every table on 30 corners" form spline \
        clamp_tables {pulldown gnd_clamp pullup power_clamp} levels $quarters] \
    D [list name "polynomial, every table on 35 corners with a level at -19.375 C" form polynomial \
        clamp_tables {pulldown gnd_clamp pullup power_clamp} levels [concat -19.375 $quarters]] \
    E [list name "spline in T, every table on 35 corners with a level at -19.375 C" form spline \
        clamp_tables {pulldown gnd_clamp pullup power_clamp} levels [concat -19.375 $quarters]] \
    F [list name "as D, with the cube of the process coordinate in the clamp depths" form polynomial \
        clamp_tables {pulldown gnd_clamp pullup power_clamp} levels [concat -19.375 $quarters] \
        extra_terms {{3 0 0 0}}] \
    G [list name "as D, with the cube of the process coordinate and its square times 1/T in the clamp depths" \
        form polynomial clamp_tables {pulldown gnd_clamp pullup power_clamp} \
        levels [concat -19.375 $quarters] extra_terms {{3 0 0 0} {2 0 0 1}}] \
    H [list name "polynomial, every table on 45 corners with levels at -19.375 C, 21.875 C and 63.125 C" \
        form polynomial clamp_tables {pulldown gnd_clamp pullup power_clamp} \
        levels [concat -19.375 21.875 63.125 $quarters]] \
    I [list name "spline in T, every table on 45 corners with levels at -19.375 C, 21.875 C and 63.125 C" \
        form spline clamp_tables {pulldown gnd_clamp pullup power_clamp} \
        levels [concat -19.375 21.875 63.125 $quarters]]]
dict for {key candidate} $candidates {
    if {![dict exists $candidate extra_terms]} {
        dict set candidates $key extra_terms {}
    }
}
# Print the report of the measured candidates, or measure those named
if {[lindex $argv 0] eq "report"} {
    puts "# I-V model candidates"
    puts ""
    puts "Generated by `tclsh doc/runs/ivcandidates.tcl report` from the runs of `tclsh"
    puts "doc/runs/ivcandidates.tcl` on the training data of commit [::ucpadmod::flow::Commit] and the"
    puts "probe runs of `tclsh doc/runs/ivsets.tcl probes`. Each cell gives the worst"
    puts "leave-one-out error over the candidate's own corners (each left out and the table"
    puts "refitted), then the worst error at the probe corners that it does not train on, as"
    puts "ratios to the bound at the grid's rows. inf is a prediction that failed."
    puts ""
    puts "| candidate | corners | \[Pulldown\] | \[GND Clamp\] | \[Pullup\] | \[POWER Clamp\] |"
    puts "|---|---|---|---|---|---|"
    set worst {}
    foreach key [dict keys $candidates] {
        set path build/doc-runs/ivcandidates/$key.tcl
        if {![file exists $path]} {
            error "candidate $key was not measured: no $path"
        }
        set f [open $path]
        lassign [read $f] - candidate result
        close $f
        set cells {}
        foreach table $tables {
            set item [dict get $result $table]
            lappend cells [format "%.2f, %.2f" [lindex [dict get $item loo] 0] [lindex [dict get $item probe] 0]]
            lappend worst [list $key $table {*}[dict get $item loo] {*}[dict get $item probe]]
        }
        puts "| $key: [dict get $candidate name] | [dict get $result pulldown corners] | [join $cells { | }] |"
    }
    puts ""
    puts "Where each worst figure lies:"
    puts ""
    puts "| candidate | table | leave-one-out | corner left out | at (V) | probes | probe corner | at (V) |"
    puts "|---|---|---|---|---|---|---|---|"
    foreach item $worst {
        lassign $item key table loo id row probe pid prow
        puts [format "| %s | %s | %.3f | %s | %s | %.3f | %s | %s |" $key $table $loo $id \
            [expr {[string is double -strict $row] ? $row : "no prediction"}] $probe $pid \
            [expr {[string is double -strict $prow] ? $prow : "no prediction"}]]
    }
    exit 0
}
set chosen [expr {[llength $argv] ? $argv : [dict keys $candidates]}]
file mkdir build/doc-runs/ivcandidates
foreach key $chosen {
    set candidate [dict get $candidates $key]
    foreach level [dict get $candidate levels] {
        if {![llength [dict keys [dict filter $extra script {id item} {
                expr {abs([dict get $item corner temp] - $level) < 1e-6}}]]]} {
            error "candidate $key needs the I-V design's corners at $level C in the training data"
        }
    }
    set result [measure $candidate]
    set f [open build/doc-runs/ivcandidates/$key.tcl w]
    puts $f [list $key $candidate $result]
    close $f
    foreach table $tables {
        set item [dict get $result $table]
        puts [format "%s %-12s loo %s (%s at %s V) probes %s (%s at %s V) over %d probes, %d corners" \
            $key $table {*}[dict get $item loo] {*}[dict get $item probe] [dict get $item probes] \
            [dict get $item corners]]
    }
}
