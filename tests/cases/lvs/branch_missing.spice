* Three-stage chain with a side branch, flat layout, one device missing

.subckt branch IN OUT EN FLAG VCCD VSSD
X0 stage1/Y IN VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 VSSD IN stage1/Y VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X2 b stage1/Y VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 b stage1/Y VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X4 OUT b VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X6 FLAG stage1/Y VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X7 VCCD EN FLAG VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X8 FLAG stage1/Y side/a_80_20# VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X9 side/a_80_20# EN VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
