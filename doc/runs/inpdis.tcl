# I-V entries with the input buffer disabled against those with it enabled

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
cd $root
package require ucpadmod::flow
set ::ucpadmod::flow::root $root

# Read the training data of the deck with the buffer enabled from its
# commit, and those of the present deck from the committed file or a run
lassign $argv commit path
if {$commit eq ""} {
    error "usage: tclsh doc/runs/inpdis.tcl COMMIT ?TRAINING?"
}
if {$path eq ""} {
    set path $::ucpadmod::flow::training_file
}
set old [file join build doc-runs inpdis_$commit.tcl]
file mkdir [file dirname $old]
exec git show $commit:$::ucpadmod::flow::training_file > $old
set before [dict get [::ucpadmod::model::read_training $old] corners]
set after [dict get [::ucpadmod::model::read_training $path] corners]
set grid [::ucpadmod::band::iv_grid 3v3]

# Disabled pad's current at a PAD voltage from a corner's clamp tables:
# [GND Clamp] up to VDDIO, [POWER Clamp] above it
proc disabled {entries grid vddio pad} {
    set ground [lmap k [lsearch -all $grid *] {dict get $entries iv.gnd_clamp.$k}]
    set power [lmap k [lsearch -all $grid *] {dict get $entries iv.power_clamp.$k}]
    if {$pad <= $vddio} {
        return [::ucpadmod::measure::value_at $grid $ground $pad]
    }
    return [::ucpadmod::measure::value_at $grid $power [expr {$vddio - $pad}]]
}

# Compare every I-V entry that both hold: the clamp tables as a ratio to
# their bound, the driver tables as a ratio to the bound of the driving
# pad's current (the driver's entry plus the disabled pad's current at the
# same PAD voltage) and to their own, and the AC capacitances and the
# thresholds in percent
set worst [dict create]
set count 0
proc keep {table figure where} {
    upvar 1 worst worst
    if {![dict exists $worst $table] || $figure > [lindex [dict get $worst $table] 0]} {
        dict set worst $table [list $figure $where]
    }
}
dict for {id item} $before {
    if {![dict exists $after $id]} {
        continue
    }
    set vddio [dict get $item corner vddio]
    set entries [dict get $item entries]
    dict for {key value} $entries {
        if {![dict exists $after $id entries $key]} {
            continue
        }
        set new [dict get $after $id entries $key]
        incr count
        if {[regexp {^iv\.([a-z_]+)\.(\d+)$} $key -> table k]} {
            set v [lindex $grid $k]
            set where [format "%s at %s V, %.6g A before, %.6g A after" $id $v $value $new]
            set own [expr {abs($new - $value) / [::ucpadmod::model::iv_bound $value]}]
            if {$table in {pulldown pullup}} {
                keep "\[$table\], of its own entry" $own $where

                # Judge against the driving current where the disabled
                # pad's current at the same PAD voltage lies on the grid
                set pad [expr {$table eq "pulldown" ? $v : $vddio - $v}]
                set other [expr {$vddio - $pad}]
                if {$pad < [lindex $grid 0] || $pad > [lindex $grid end]
                        || $other < [lindex $grid 0] || $other > [lindex $grid end]} {
                    continue
                }
                set driving [expr {$value + [disabled $entries $grid $vddio $pad]}]
                keep "\[$table\], of the driving pad's current" \
                    [expr {abs($new - $value) / [::ucpadmod::model::iv_bound $driving]}] $where
            } else {
                keep "\[$table\]" $own $where
            }
        } elseif {[string match cap_ac.* $key] || [string match input.* $key]} {
            keep "$key (%)" [expr {100.0 * abs($new / $value - 1.0)}] \
                [format "%s, %.6g before, %.6g after" $id $value $new]
        }
    }
}

# Print the report
puts "Entries compared: $count, training data of commit $commit against $path"
puts ""
puts "| entry | worst change (ratio to the bound, or %) | where |"
puts "|---|---|---|"
foreach table [lsort [dict keys $worst]] {
    lassign [dict get $worst $table] figure where
    puts [format "| %s | %.4f | %s |" $table $figure $where]
}
