* ---------------------------------------------------------------------------
* rendi_buf.spice  hold buffer onto the column bus
* ---------------------------------------------------------------------------

.subckt rendi_buf VDD VSS HLD OUT VBN VBP VCN VCP

* Nmos input pair
XMTN NTAIL  VBN VSS   VSS   sky130_fd_pr__nfet_01v8     w=2   l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58  m=4  $ 4 uA, bias unit (sizing/buf.py)
XMN1 NFOLD1 OUT NTAIL VSS   sky130_fd_pr__nfet_01v8     w=8   l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58      $ gm/ID 20 at 2 uA (sizing/buf.py)
XMN2 NFOLD2 HLD NTAIL VSS   sky130_fd_pr__nfet_01v8     w=8   l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58      $ gm/ID 20 at 2 uA (sizing/buf.py)

* Pmos input pair
* The pair sits in its own well on PTAIL, which keeps it working up to 0.85 V at ss_cold.
XMTP PTAIL  VBP VDD   VDD   sky130_fd_pr__pfet_01v8     w=3   l=2   ad=0.87 as=0.87 pd=6.58  ps=6.58  m=4  $ 4 uA, bias unit (sizing/buf.py)
XMP1 PFOLD1 OUT PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=14  l=1   ad=4.06 as=4.06 pd=28.58 ps=28.58      $ gm/ID 15 at 2 uA (sizing/buf.py)
XMP2 PFOLD2 HLD PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=14  l=1   ad=4.06 as=4.06 pd=28.58 ps=28.58      $ gm/ID 15 at 2 uA (sizing/buf.py)

* Folded cascode
XMP3 NFOLD1 VBP VDD    VDD  sky130_fd_pr__pfet_01v8     w=3   l=2   ad=0.87 as=0.87 pd=6.58  ps=6.58  m=3  $ 3 uA, bias unit (sizing/buf.py)
XMP4 NFOLD2 VBP VDD    VDD  sky130_fd_pr__pfet_01v8     w=3   l=2   ad=0.87 as=0.87 pd=6.58  ps=6.58  m=3  $ 3 uA, bias unit (sizing/buf.py)
XMP5 MIRROR VCP NFOLD1 VDD  sky130_fd_pr__pfet_01v8     w=3   l=0.5 ad=0.87 as=0.87 pd=6.58  ps=6.58       $ 1 uA at the VCP unit density (sizing/buf.py)
XMP6 STAGE1 VCP NFOLD2 VDD  sky130_fd_pr__pfet_01v8     w=3   l=0.5 ad=0.87 as=0.87 pd=6.58  ps=6.58       $ 1 uA at the VCP unit density (sizing/buf.py)
XMN5 MIRROR VCN PFOLD1 VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58       $ 1 uA at the VCN unit density (sizing/buf.py)
XMN6 STAGE1 VCN PFOLD2 VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58       $ 1 uA at the VCN unit density (sizing/buf.py)
XMN3 PFOLD1 MIRROR VSS VSS  sky130_fd_pr__nfet_01v8     w=4   l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58       $ gm/ID 16 at 3 uA (sizing/buf.py)
XMN4 PFOLD2 MIRROR VSS VSS  sky130_fd_pr__nfet_01v8     w=4   l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58       $ gm/ID 16 at 3 uA (sizing/buf.py)

* Output stage
XMO  OUT STAGE1 VSS VSS     sky130_fd_pr__nfet_01v8     w=4.8 l=0.5 ad=1.39 as=1.39 pd=10.18 ps=10.18     $ gm/ID 15 at 14 uA, pole near 6.7 MHz on the bus (sizing/buf.py)
XMPO OUT VBP    VDD VDD     sky130_fd_pr__pfet_01v8     w=3   l=2   ad=0.87 as=0.87 pd=6.58  ps=6.58  m=14 $ 14 uA, bias unit (sizing/buf.py)

* Compensation
XRZ  STAGE1 ZERO VSS sky130_fd_pr__res_high_po w=0.35 l=14                                                $ 13 kohm, zero on the output pole (sizing/buf.py)
XCC  ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6                                                     $ 3 pF, 1.7 to 3.7 MHz crossing (sizing/buf.py)

* Wire estimates
CW1  HLD    VSS 5f
CW2  OUT    VSS 10f
CW3  STAGE1 VSS 5f
CW4  MIRROR VSS 3f

.ends rendi_buf
