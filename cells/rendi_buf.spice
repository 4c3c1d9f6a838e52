* ---------------------------------------------------------------------------
* rendi_buf.spice  signal and reset-level followers onto the column bus
* ---------------------------------------------------------------------------

.subckt rendi_buf VDD VSS HLD HLDR OUT OUTR VBN VBP VCN VCP

* ---------------------------------------------------------------------------
* Signal follower
* ---------------------------------------------------------------------------

* Nmos input pair
XMTN NTAIL  VBN VSS   VSS   sky130_fd_pr__nfet_01v8     w=2   l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  m=2 mult=2 $ 2 uA, bias unit (sizing/buf.py)
XMN1 NFOLD1 OUT NTAIL VSS   sky130_fd_pr__nfet_01v8     w=16  l=4   ad=4.64  as=4.64  pd=32.58 ps=32.58            $ weak inversion at 1 uA, 64 um2 against offset (sizing/buf.py)
XMN2 NFOLD2 HLD NTAIL VSS   sky130_fd_pr__nfet_01v8     w=16  l=4   ad=4.64  as=4.64  pd=32.58 ps=32.58            $ weak inversion at 1 uA, 64 um2 against offset (sizing/buf.py)

* Pmos input pair
* The pair sits in its own well on PTAIL, which keeps it working up to 0.9 V
* at ss_cold. Its whole gate capacitance then couples HLD to PTAIL, so the
* loop must have settled before SMP opens.
XMTP PTAIL  VBP VDD   VDD   sky130_fd_pr__pfet_01v8     w=3   l=2   ad=0.87  as=0.87  pd=6.58  ps=6.58  m=2 mult=2 $ 2 uA, bias unit (sizing/buf.py)
XMP1 PFOLD1 OUT PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=32  l=2   ad=9.28  as=9.28  pd=64.58 ps=64.58            $ weak inversion at 1 uA, 64 um2 against the lvt mismatch (sizing/buf.py)
XMP2 PFOLD2 HLD PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=32  l=2   ad=9.28  as=9.28  pd=64.58 ps=64.58            $ weak inversion at 1 uA, 64 um2 against the lvt mismatch (sizing/buf.py)

* Folding sources
* Each source carries more than both tails together, so neither pair nor the
* mirror starves while the bus slews. At that current a VBP unit's gm would
* set most of the offset, so the sources run from a local long-channel diode
* in strong inversion instead.
XMB  VBF    VBN VSS    VSS  sky130_fd_pr__nfet_01v8     w=2   l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58             $ 1 uA, bias unit (sizing/buf.py)
XMD  VBF    VBF VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=8   l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58            $ diode of the source unit (sizing/buf.py)
XMP3 NFOLD1 VBF VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=8   l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58 m=5 mult=5 $ 5 uA, more than both tails, gm/ID 6.6 (sizing/buf.py)
XMP4 NFOLD2 VBF VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=8   l=16  ad=2.32  as=2.32  pd=16.58 ps=16.58 m=5 mult=5 $ 5 uA, more than both tails, gm/ID 6.6 (sizing/buf.py)

* Cascodes
XMP5 MIRROR VCP NFOLD1 VDD  sky130_fd_pr__pfet_01v8     w=36  l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58           $ a third of the unit density, 0.24 V left on XMP3 at ss_cold (sizing/buf.py)
XMP6 STAGE1 VCP NFOLD2 VDD  sky130_fd_pr__pfet_01v8     w=36  l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58           $ a third of the unit density, 0.24 V left on XMP4 at ss_cold (sizing/buf.py)
XMN5 MIRROR VCN PFOLD1 VSS  sky130_fd_pr__nfet_01v8     w=8   l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58            $ 4 uA at the VCN unit density (sizing/buf.py)
XMN6 STAGE1 VCN PFOLD2 VSS  sky130_fd_pr__nfet_01v8     w=8   l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58            $ 4 uA at the VCN unit density (sizing/buf.py)

* Folding mirror
XMN3 PFOLD1 MIRROR VSS VSS  sky130_fd_pr__nfet_01v8     w=2   l=8   ad=0.58  as=0.58  pd=4.58  ps=4.58             $ 5 uA in strong inversion, gm/ID 4.5 against offset (sizing/buf.py)
XMN4 PFOLD2 MIRROR VSS VSS  sky130_fd_pr__nfet_01v8     w=2   l=8   ad=0.58  as=0.58  pd=4.58  ps=4.58             $ 5 uA in strong inversion, gm/ID 4.5 against offset (sizing/buf.py)

* Output stage
XMO  OUT STAGE1 VSS VSS     sky130_fd_pr__nfet_01v8     w=4.8 l=0.5 ad=1.39  as=1.39  pd=10.18 ps=10.18            $ gm/ID 15 at 14 uA, pole near 6.7 MHz on the bus (sizing/buf.py)
XMPO OUT VBP    VDD VDD     sky130_fd_pr__pfet_01v8     w=3   l=2   ad=0.87  as=0.87  pd=6.58  ps=6.58  m=14 mult=14 $ 14 uA, bias unit (sizing/buf.py)

* Compensation
XRZ  STAGE1 ZERO VSS sky130_fd_pr__res_high_po w=0.35 l=23                                                       $ 20.6 kohm, zero on the output pole (sizing/buf.py)
XCC  ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2                                                            $ 1.5 pF, 2.7 V/us and settled inside the sample (sizing/buf.py)

* ---------------------------------------------------------------------------
* Reset-level follower
* ---------------------------------------------------------------------------

* The reset level stays within tens of mV of VREF, so one nmos pair and one
* stage serve. OUTR's line is the dominant pole, near 0.8 MHz on the bus.
XMTR RTAIL  VBN  VSS   VSS  sky130_fd_pr__nfet_01v8     w=2   l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58  m=2 mult=2 $ 2 uA, bias unit (sizing/buf.py)
XMR1 RDIODE HLDR RTAIL VSS  sky130_fd_pr__nfet_01v8     w=8   l=4   ad=2.32  as=2.32  pd=16.58 ps=16.58            $ weak inversion at 1 uA, 25 uS, 0.6 mV sigma (sizing/buf.py)
XMR2 OUTR   OUTR RTAIL VSS  sky130_fd_pr__nfet_01v8     w=8   l=4   ad=2.32  as=2.32  pd=16.58 ps=16.58            $ weak inversion at 1 uA, 25 uS, 0.6 mV sigma (sizing/buf.py)
XMR3 RDIODE RDIODE VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58             $ mirror pole near 7 MHz, 0.5 V left on it at ss_cold (sizing/buf.py)
XMR4 OUTR   RDIODE VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58             $ mirror pole near 7 MHz, 0.5 V left on it at ss_cold (sizing/buf.py)

* Wire estimates
CW1  HLD    VSS 5f
CW2  OUT    VSS 10f
CW3  STAGE1 VSS 5f
CW4  MIRROR VSS 3f
CW5  HLDR   VSS 5f
CW6  OUTR   VSS 10f

.ends rendi_buf
