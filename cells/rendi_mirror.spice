* ---------------------------------------------------------------------------
* rendi_mirror.spice  blind-diode bias loop, cascode line, steering drivers
* ---------------------------------------------------------------------------

.subckt rendi_mirror VDD VSS VREF BLIND X VBN VCK SUBEN T0 T1 T2 T3 T4 T5 MCG MCGB
+ TG0 TG1 TG2 TG3 TG4 TG5 TGB0 TGB1 TGB2 TGB3 TGB4 TGB5

* ---------------------------------------------------------------------------
* Blind-diode bias loop
* ---------------------------------------------------------------------------

* Tail
* XMTC copies the blind current from the gate line, so the amplifier's
* crossover moves with the pole at BLIND, which is Mp's transconductance in
* weak inversion over the blind diode's capacitance. XMTS over its diode XMTD
* keeps a few tens of pA in the tail, so the loop cannot rest with Mp off, the
* gate line empty and no tail current.
XMTC   TAIL  X     VSS   VSS   sky130_fd_pr__nfet_01v8     w=56    l=4   nf=8   ad=16.24  as=16.24  pd=60.64  ps=74.64  $ 1.1 to 1.3 times the blind current at 9.5 nA (bdi_stab copy_ratio, design note 57)
XMTS   TAIL  VBN   TS    VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=8          ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l=8, as l=16 failed the array's operating point at ss_low_rc (design note 57)
XMTD   TS    TS    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2     l=1          ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one Vgs under XMTS, 21 to 397 pA of floor over corners (bdi_stab floor_pa, design note 57)

* Amplifier
XMA1   AD    VREF  TAIL  VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=8          ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long input, low tail node for the Mp gate (sizing/mirror.py)
XMA2   G     BLIND TAIL  VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=8          ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long input, low tail node for the Mp gate (sizing/mirror.py)
XML1   AD    AD    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=1     l=4          ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt load, headroom at 1.62 V (sizing/mirror.py)
XML2   G     AD    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=1     l=4          ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt load, headroom at 1.62 V (sizing/mirror.py)
XCG    G     VSS   sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7                                                             $ 4 pF dominant pole, 76 deg at 2 pF (sizing/mirror.py)

* Injection device
XMP    X     G     BLIND BLIND sky130_fd_pr__pfet_01v8_lvt w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  $ lvt, gate 0.76 to 1.10 V over corners (sizing/mirror.py)

* ---------------------------------------------------------------------------
* Cascode line
* ---------------------------------------------------------------------------

* The diode runs at about 200 times the current density of a core cascode
* finger, so the unit drains sit near Ut ln 200 at every corner. A steering
* edge takes up to 5 mV off VCK, and the unit drains follow, so the line must
* recover well inside the 2 us RST: 1.4 uA gives it 0.3 us on 10 pF.
XMK1   KP    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=4    m=10  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 1.36 uA from VBN, ten sink units (sizing/mirror.py)
XMK2   KP    KP    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=1     l=2    m=10  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, 1:1 copy of the sink (sizing/mirror.py)
XMK3   VCK   KP    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=1     l=2    m=10  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, 1:1 copy of the sink (sizing/mirror.py)
XMK4   VCK   VCK   VSS   VSS   sky130_fd_pr__nfet_01v8     w=35    l=1    nf=70 ad=10.15  as=10.15  pd=75.6   ps=76.6   $ 70 core cascode fingers (sizing/mirror.py)
XCK    VCK   VSS   sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7                                                             $ takes the steering edges' charge (sizing/mirror.py)

* ---------------------------------------------------------------------------
* Steering drivers
* ---------------------------------------------------------------------------

* One driver a group. The pair's driver has its bit tied high, so SUBEN alone
* steers it.

XSTP   VDD VSS VCK SUBEN VDD MCG MCGB rendi_steer
XST0   VDD VSS VCK SUBEN T0  TG0 TGB0 rendi_steer
XST1   VDD VSS VCK SUBEN T1  TG1 TGB1 rendi_steer
XST2   VDD VSS VCK SUBEN T2  TG2 TGB2 rendi_steer
XST3   VDD VSS VCK SUBEN T3  TG3 TGB3 rendi_steer
XST4   VDD VSS VCK SUBEN T4  TG4 TGB4 rendi_steer
XST5   VDD VSS VCK SUBEN T5  TG5 TGB5 rendi_steer

* Wire estimates
CW1  BLIND VSS 20f
CW2  X     VSS 20f
CW3  G     VSS 5f
CW4  VCK   VSS 50f
CW5  MCG   VSS 20f
CW6  MCGB  VSS 20f
CW7  TG0   VSS 10f
CW8  TG1   VSS 10f
CW9  TG2   VSS 10f
CW10 TG3   VSS 10f
CW11 TG4   VSS 10f
CW12 TG5   VSS 10f
CW13 TGB0  VSS 10f
CW14 TGB1  VSS 10f
CW15 TGB2  VSS 10f
CW16 TGB3  VSS 10f
CW17 TGB4  VSS 10f
CW18 TGB5  VSS 10f

.ends rendi_mirror
