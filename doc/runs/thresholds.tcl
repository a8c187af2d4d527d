# Input thresholds of the committed training data against those of an earlier commit

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ucpadmod::model

# The earlier commit's data, by default those of the DC sweeps' thresholds
set commit [expr {[llength $argv] ? [lindex $argv 0] : "349a3c9"}]
set path pads/training/sky130_fd_io__top_gpiov2_3v3_push_pull.tcl
set old_file [file join $root build doc-runs thresholds_$commit.tcl]
file mkdir [file dirname $old_file]
set f [open $old_file w]
puts -nonewline $f [exec git -C $root show $commit:$path]
close $f
set old [dict get [::ucpadmod::model::read_training $old_file] corners]
set new [dict get [::ucpadmod::model::read_training [file join $root $path]] corners]

puts "| process | VDDIO (V) | VCCD (V) | T (C) | Vinh, ramp (V) | Vinh, $commit (V) | Vinl, ramp (V) | Vinl, $commit (V) | hysteresis (V) |"
puts "|---|---|---|---|---|---|---|---|---|"
set moved {}
dict for {id item} $new {
    set c [dict get $item corner]
    set e [dict get $item entries]
    set o [dict get $old $id entries]
    lappend moved [expr {[dict get $e input.vinh] - [dict get $o input.vinh]}] \
        [expr {[dict get $e input.vinl] - [dict get $o input.vinl]}]
    puts [format "| %g | %.3f | %.3f | %g | %.3f | %.3f | %.3f | %.3f | %.3f |" \
        [dict get $c process] [dict get $c vddio] [dict get $c vccd] [dict get $c temp] \
        [dict get $e input.vinh] [dict get $o input.vinh] [dict get $e input.vinl] [dict get $o input.vinl] \
        [expr {[dict get $e input.vinh] - [dict get $e input.vinl]}]]
}
set moved [lsort -real $moved]
puts [format "\nThe thresholds moved by %.3f V to %.3f V." [lindex $moved 0] [lindex $moved end]]
