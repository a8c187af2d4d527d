# Stall probe of signoff's arcs transients
#
# usage: tclsh doc/runs/stall.tcl DECK INDEX ?-segments N? ?-tie NODE=VOLTS? ?-minutes M? ?-nodes K?
#
# DECK is an arcs deck that signoff wrote (build/signoff/gpiov2/models/CELL/CORNER/arcs1-0.sp),
# INDEX the transient of it, from 0. The probe runs that transient alone, as
# signoff runs it, and reports whether it finishes or where it stops
# gaining time.

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ucpadmod::decks

# Read the arguments
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh doc/runs/stall.tcl DECK INDEX ?-segments N? ?-tie NODE=VOLTS? ?-minutes M? ?-nodes K?"
    exit 2
}
set argv [lassign $argv deck index]
set segments {}
set ties {}
set minutes 5
set nodes 0
foreach {option value} $argv {
    switch -- $option {
        -segments { set segments $value }
        -tie { lappend ties $value }
        -minutes { set minutes $value }
        -nodes { set nodes $value }
        default { error "unknown option $option" }
    }
}
if {![string is integer -strict $index] || $index < 0} {
    error "transient index '$index' is no whole number"
}

# Split the deck into its netlist part and the transients of its control block
set f [open $deck]
set text [read $f]
close $f
set text [string map {"\n+" " "} $text]
set lines [split $text \n]
set control [lsearch -exact $lines .control]
if {$control < 0} {
    error "$deck: no .control block"
}
set circuit [lrange $lines 0 $control-1]
set pwl ""
set loads {}
set transients {}
foreach line $circuit {
    if {[regexp {^vout out 0 pwl\((.*)\)\s*$} $line -> points]} {
        set pwl $points
    }
    if {[regexp {^(cload_\w+) \S+ 0 } $line -> name]} {
        dict set loads $name ""
    }
}
if {$pwl eq ""} {
    error "$deck: no PWL source on OUT"
}
foreach line [lrange $lines $control+1 end] {
    if {[regexp {^alter @vout\[pwl\] = \[ (.*) \]$} $line -> points]} {
        set pwl $points
    } elseif {[regexp {^alter (cload_\w+) = (\S+)$} $line -> name value]} {
        dict set loads $name $value
    } elseif {[regexp {^tran (.*)$} $line -> arguments]} {
        lappend transients [dict create pwl $pwl loads $loads tran $arguments]
    }
}
if {$index >= [llength $transients]} {
    error "$deck holds [llength $transients] transients, not [expr {$index + 1}]"
}
set transient [lindex $transients $index]

# Resample the OUT edge as a raised cosine of N segments, with the same
# 20 % to 80 % time and the same 50 % time, rounded as signoff rounds
proc resample {points segments} {
    set times {}
    set values {}
    foreach {t v} $points {
        lappend times $t
        lappend values $v
    }
    set first [lindex $values 0]
    set last [lindex $values end]
    set edge {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $values $i] != [lindex $values $i-1]} {
            lappend edge $i
        }
    }
    if {![llength $edge]} {
        error "the OUT source has no edge"
    }
    set low [expr {[lindex $edge 0] - 1}]
    set high [lindex $edge end]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    set crossing {}
    foreach share {0.2 0.5 0.8} {
        set level [expr {$v0 + $share * ($v1 - $v0)}]
        for {set i $low} {$i < $high} {incr i} {
            set a [lindex $values $i]
            set b [lindex $values $i+1]
            if {($a - $level) * ($b - $level) <= 0 && $a != $b} {
                set ta [lindex $times $i]
                set tb [lindex $times $i+1]
                lappend crossing [expr {$ta + ($level - $a) * ($tb - $ta) / ($b - $a)}]
                break
            }
        }
    }
    lassign $crossing t20 t50 t80
    set length [expr {[::ucpadmod::decks::edge_length [expr {($t80 - $t20) * 1e9}]] * 1e-9}]
    set result [list 0 $first]
    foreach {f share} [::ucpadmod::decks::cosine_shape $segments] {
        set t [expr {round(($t50 + ($f - 0.5) * $length) * 1e16) / 1e16}]
        lappend result [format %.12g $t] [format %.9g [expr {$v0 + $share * ($v1 - $v0)}]]
    }
    lappend result [lindex $times end] $last
    return $result
}

set points [dict get $transient pwl]
if {$segments ne ""} {
    set points [resample $points $segments]
}

# Write the standalone deck beside the original
set name [format "stall_%d%s%s" $index [expr {$segments ne "" ? "_s$segments" : ""}] \
    [expr {[llength $ties] ? "_tied" : ""}]]
set folder [file join [file dirname $deck] $name]
file mkdir $folder
set f [open [file join $folder .spiceinit] w]
puts $f "set ngbehavior=hsa"
puts $f "set ng_nomodcheck"
puts $f [expr {$nodes ? "set filetype=ascii" : "set filetype=binary"}]
close $f
set out [open [file join $folder deck.sp] w]
foreach line $circuit {
    if {[string match "vout out 0 pwl(*" $line]} {
        foreach tie $ties {
            lassign [split $tie =] node volts
            puts $out "vtie_$node $node 0 $volts"
        }
        puts $out "vout out 0 pwl($points)"
        continue
    }
    if {[regexp {^(cload_\w+) (\S+) 0 } $line -> load node]} {
        puts $out "$load $node 0 [dict get $transient loads $load]"
        continue
    }
    if {[regexp {^\.include "?([^"]+)"?$} $line -> path] && [file pathtype $path] eq "relative"} {
        set line ".include \"[file normalize [file join [file dirname $deck] $path]]\""
    }
    puts $out $line
}
if {!$nodes} {
    puts $out ".save v(out) v(pad) v(in)"
}
puts $out ".tran [dict get $transient tran]"
puts $out ".end"
close $out
puts "stall: transient $index of $deck, [expr {$segments eq "" ? "as signoff wrote it" : "OUT resampled with $segments segments"}][expr {[llength $ties] ? ", tied [join $ties {, }]" : ""}], in $folder"

# Run it and follow the time that ngspice reports
set stop [lindex [dict get $transient tran] 1]
set start [clock seconds]
set here [pwd]
cd $folder
set channel [open "|ngspice -b -r run.raw deck.sp 2>@1" r]
cd $here
fconfigure $channel -blocking 0 -translation binary
set reached 0.0
set history {}
set log ""
set state running
while {1} {
    set chunk [read $channel]
    append log $chunk
    foreach {- value} [regexp -all -inline {Reference value :\s+(\S+)} $chunk] {
        if {[string is double -strict $value] && $value > $reached} {
            set reached $value
        }
    }
    lappend history [clock seconds] $reached
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set state [expr {[catch {close $channel}] ? "failed" : "finished"}]
        break
    }
    if {[clock seconds] - $start > 60 * $minutes} {
        set state stalled
        break
    }
    after 1000
}
set f [open [file join $folder ngspice.log] w]
puts -nonewline $f $log
close $f
set seconds [expr {[clock seconds] - $start}]
switch -- $state {
    finished {
        puts [format "stall: finished in %d s (stop time %s s)" $seconds $stop]
    }
    failed {
        puts "stall: ngspice failed after $seconds s, see [file join $folder ngspice.log]"
    }
    stalled {
        # Take the simulated time gained over the last minute: a run that
        # gains less than 1 ps a minute has stalled, one that gains more
        # is only unfinished
        set before 0.0
        foreach {wall time} $history {
            if {$wall <= [clock seconds] - 60} {
                set before $time
            }
        }
        set gained [expr {$reached - $before}]
        if {$gained >= 1e-12} {
            set state unfinished
        }
        puts [format "stall: %s at %.6g ns after %d s, %.3g s of simulated time gained in the last minute" \
            $state [expr {$reached * 1e9}] $seconds $gained]
        catch {exec kill [lindex [pid $channel] 0]}
        catch {close $channel}
    }
}

# Name the nodes that moved most in the last time points before the stall
if {$nodes && $state in {stalled unfinished}} {
    puts "stall: nodes that moved most over the last $nodes time points"
    puts [exec python3 -c {
import sys
import numpy as np
path, last = sys.argv[1], int(sys.argv[2])
names, rows, row, count = [], [], [], 0
with open(path) as f:
    for line in f:
        if line.startswith('No. Variables'):
            count = int(line.split(':')[1])
        elif line.startswith('Variables:'):
            names = [f.readline().split('\t')[2] for _ in range(count)]
        elif line.startswith('Values:'):
            break
    for line in f:
        # The run was stopped while it wrote, so its last line may be cut
        words = line.split()
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            break
        if len(words) == 2:
            if len(row) == count:
                rows.append(row)
            row = [numbers[1]]
        elif len(words) == 1:
            row.append(numbers[0])
data = np.array(rows[-last:])
steps = np.diff(data[:, 0])
print('steps from %.3g s to %.3g s, median %.3g s' % (steps.min(), steps.max(), np.median(steps)))
second = np.abs(np.diff(data[:, 1:], n=2, axis=0)).sum(axis=0)
for k in np.argsort(-second)[:12]:
    print('%-12.4g %s' % (second[k], names[k + 1]))
} [file join $folder run.raw] $nodes]
}
