* ---------------------------------------------------------------------------
* merge_schematic.spice  small mirror for the merge tests
* ---------------------------------------------------------------------------

.subckt mini X VCK DET VDD VSS
XA   DA   X    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=18 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three units
XAC  ON   VCK  DA   VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2 ad=0.29 as=0.29 pd=2.16 ps=3.16     $ two fingers
XB   X    X    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=18 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ one unit
XD   VSS  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=18 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ dummy
XR   ON   DET  VSS  sky130_fd_pr__res_high_po w=0.35 l=20
.ends mini
