# Netlist stage of the flow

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
