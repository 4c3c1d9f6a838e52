* ---------------------------------------------------------------------------
* rendi_sh.spice  signal and reset-level samples on 2 pF each
* ---------------------------------------------------------------------------

.subckt rendi_sh VDD VSS CTO HLD HLDR SMP SMPB SMR SMRB

* The reset-level sample is a copy of the signal sample, switch, dummies and
* capacitor alike, so that the parts of their pedestals that do not depend on
* the level cancel in the difference.

* Signal sample
XMN  CTO  SMP  HLD  VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 18 kohm worst with XMP at ss_cold (sizing/sh.py)
XMP  CTO  SMPB HLD  VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ lvt, a plain pfet leaves a dead zone near 0.9 V (sizing/sh.py)
XDN  HLD  SMPB HLD  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of XMN (sizing/sh.py)
XDP  HLD  SMP  HLD  VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half of XMP (sizing/sh.py)
XCH  HLD  VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                                            $ 2.0 pF, 46 uV kT/C (sizing/sh.py)

* Reset-level sample
XMNR CTO  SMR  HLDR VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as XMN
XMPR CTO  SMRB HLDR VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as XMP
XDNR HLDR SMRB HLDR VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XDN
XDPR HLDR SMR  HLDR VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as XDP
XCHR HLDR VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                                            $ as XCH

* Wire estimates
CW1  CTO  VSS 5f
CW2  HLD  VSS 10f
CW3  HLDR VSS 10f

.ends rendi_sh
