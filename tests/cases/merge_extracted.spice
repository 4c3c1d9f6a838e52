* mini, extracted by hand for the merge tests
.subckt mini X VCK DET VDD VSS
X0 da X VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=18
X1 VSS X da VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=1 l=18
X2 da X VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=4
+ w=1 l=18
X3 on VCK da VSS sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.145 ps=1.58 w=0.5 l=1
X4 da VCK on VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.0725 ps=0.79 w=0.5 l=1
X5 X X VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=18
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=18
X7 on a_1 VSS sky130_fd_pr__res_high_po_0p35 l=12
X8 a_1 DET VSS sky130_fd_pr__res_high_po_0p35 l=8
Cw0 X VSS 1.5e-15
Cw1 da on 2e-16
Cw2 DET VSS 3f
.ends mini
