* Inverter chain with metal straps

.subckt strap A B
R0 A B sky130_fd_pr__res_generic_m2 w=0.14 l=0.01
.ends

.subckt chain IN OUT VCCD VSSD
R1 IN in_r sky130_fd_pr__res_generic_po w=0.35 l=2
X0 a in_r VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 a in_r VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
R0 a stage1/a_120_40#
+ sky130_fd_pr__res_generic_m1 w=0.14 l=0.01
X2 out_b stage1/a_120_40# VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 out_b stage1/a_120_40# VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X4 out_b OUT strap
.ends
