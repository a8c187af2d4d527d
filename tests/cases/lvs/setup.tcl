# Netgen setup for the LVS test cases

permute default
property default
property parallel none

# Treat the transistors as the kit's setup does
set cells1 [cells list -all -circuit1]
set cells2 [cells list -all -circuit2]
foreach device {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {
    foreach circuit {-circuit1 -circuit2} cells [list $cells1 $cells2] {
        if {[lsearch $cells $device] < 0} {
            continue
        }
        permute "$circuit $device" 1 3
        property "$circuit $device" parallel enable
        property "$circuit $device" parallel {l critical}
        property "$circuit $device" parallel {w add}
        property "$circuit $device" tolerance {w 0.01} {l 0.01}
        property "$circuit $device" delete as ad ps pd mult
    }
}
