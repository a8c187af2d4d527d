* Three-stage chain with a side branch, schematic

.subckt inv A Y VPWR VGND
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends

.subckt nand A B Y VPWR VGND
XPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB Y B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNA Y A m VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNB m B VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends

.subckt branch IN OUT EN FLAG VCCD VSSD
Xstage1 IN a VCCD VSSD inv
Xstage2 a b VCCD VSSD inv
Xstage3 b OUT VCCD VSSD inv
Xside a EN FLAG VCCD VSSD nand
.ends
