# Leave-one-out errors of the I-V surfaces of the committed training data

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
cd $root
package require ucpadmod::band
package require ucpadmod::model

set training [::ucpadmod::model::read_training pads/training/sky130_fd_io__top_gpiov2_3v3_push_pull.tcl]
set grid [::ucpadmod::band::iv_grid 3v3]
puts "Worst leave-one-out error of each I-V table, as a ratio to the bound (5 % or 0.2 mA)"
dict for {table worst} [::ucpadmod::model::iv_loo_report [::ucpadmod::model::fit 3v3 $training]] {
    # Skip the clamp tables, whose rows outside the rails come from the fit
    # at fixed currents and not from these single entries
    if {$table in {gnd_clamp power_clamp}} {
        continue
    }
    lassign $worst ratio key id
    puts [format "  %-12s %.2f at %s V, corner %s" $table $ratio [lindex $grid [lindex [split $key .] end]] $id]
}
puts "  The clamp tables are fitted at fixed currents outside the rails; tclsh doc/runs/clamps.tcl gives their leave-one-out errors."
