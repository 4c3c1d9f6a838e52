* ---------------------------------------------------------------------------
* rendi_ctia.spice  capacitive transimpedance integrator
* ---------------------------------------------------------------------------

.subckt rendi_ctia VDD VSS DET VREF VCL CTO RST RSTB INT INTB VBN VBP VCN VCP

* ---------------------------------------------------------------------------
* Integration switch
* ---------------------------------------------------------------------------

XSIN DET  INT  SUM  VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29  as=0.29  pd=2.58  ps=2.58  $ helps at tt and ff, off at ss_cold (sizing/ctia.py)
XSIP DET  INTB SUM  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35      ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 2.5 kohm worst at ss_cold over 1.1 to 1.2 V (sizing/ctia.py)

* Dummies take back most of the channel charge that XSIP, XSIN and XCE leave
* on SUM at INT opening. XDIP is a little under half size, so that what remains
* cancels the reset switch's injection and CTO in hold sits at its level
* before reset release.
XDIN SUM  INTB SUM  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15      ad=0.145 as=0.145 pd=1.58  ps=1.58  $ half of XSIN (sizing/ctia.py)
XDIP SUM  INT  SUM  VDD sky130_fd_pr__pfet_01v8_lvt w=2.01 l=0.35      ad=0.58  as=0.58  pd=4.6   ps=4.6   $ just under half of XSIP, and half of XCE (sizing/ctia.py)

* Cell node clamp
* XSCP holds DET at the clamp line VCL while INT is open, so the photocurrent
* leaves through a line of its own. On VREF, that current of every column
* would move the integrators' shared reference while they hold. Left floating,
* DET would rise by 0.2 V in a 2 us hold at 100 nA and forward-bias the
* detector in a bright one. XSCP and XCV close on HOLDB, INTB inverted with a
* slow fall, so only once INT and XCE have opened. Closed on INT, they
* overlapped the opening switches and pulled SUM's held charge toward VCL,
* and in an array, whose VCL sits a few mV off VREF, a column then read
* 0.13 mV off a lone column (ff, 1.62 V, 70 C).
XHP  HOLDB INTB VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ minimum
XHN  HOLDB INTB VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1         ad=0.12  as=0.12  pd=1.42  ps=1.42  $ long, switches late on INTB's rise
XSCP DET  HOLDB VCL VDD sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35      ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 1.25 kohm at ss_cold, DET within 4 mV of VCL at 3 uA (sizing/ctia.py)

* ---------------------------------------------------------------------------
* Folded-cascode OTA
* ---------------------------------------------------------------------------

* Input pair and tail
XM0  TAIL VBN  VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=2    m=6  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 6 uA, six VBN units (sizing/ctia.py)
XM1  FA   VREF TAIL VSS sky130_fd_pr__nfet_01v8     w=24   l=1         ad=6.96  as=6.96  pd=48.58 ps=48.58 $ gm/ID 22 at 3 uA, 67 uS, 1.4 times the loads' gm (sizing/ctia.py)
XM2  FB   SUM  TAIL VSS sky130_fd_pr__nfet_01v8     w=24   l=1         ad=6.96  as=6.96  pd=48.58 ps=48.58 $ gm/ID 22 at 3 uA, 67 uS, 1.4 times the loads' gm (sizing/ctia.py)

* Folding sources
XM3  FA   VBP  VDD  VDD sky130_fd_pr__pfet_01v8     w=3    l=2    m=6  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ 6 uA, no less than the tail for full slew (sizing/ctia.py)
XM4  FB   VBP  VDD  VDD sky130_fd_pr__pfet_01v8     w=3    l=2    m=6  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ 6 uA, no less than the tail for full slew (sizing/ctia.py)

* Cascodes
XM5  MG   VCP  FA   VDD sky130_fd_pr__pfet_01v8     w=10.5 l=0.5       ad=3.05  as=3.05  pd=21.58 ps=21.58 $ 0.30 V left on XM3 at ss_cold (sizing/ctia.py)
XM6  CTO  VCP  FB   VDD sky130_fd_pr__pfet_01v8     w=10.5 l=0.5       ad=3.05  as=3.05  pd=21.58 ps=21.58 $ 0.30 V left on XM4 at ss_cold (sizing/ctia.py)
XM7  MG   VCN  NA   VSS sky130_fd_pr__nfet_01v8     w=5    l=1         ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 0.29 V left on the mirror at ss_cold (sizing/ctia.py)
XM8  CTO  VCN  NB   VSS sky130_fd_pr__nfet_01v8     w=5    l=1         ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 0.29 V left on the mirror at ss_cold (sizing/ctia.py)

* Output mirror
XM9  NA   MG   VSS  VSS sky130_fd_pr__nfet_01v8     w=1.5  l=4         ad=0.435 as=0.435 pd=3.58  ps=3.58  $ gm/ID 7.6 at 3 uA, half the noise of gm/ID 15 (sizing/ctia.py)
XM10 NB   MG   VSS  VSS sky130_fd_pr__nfet_01v8     w=1.5  l=4         ad=0.435 as=0.435 pd=3.58  ps=3.58  $ gm/ID 7.6 at 3 uA, half the noise of gm/ID 15 (sizing/ctia.py)

* ---------------------------------------------------------------------------
* Capacitors
* ---------------------------------------------------------------------------

XCI  SUM  CTO sky130_fd_pr__cap_mim_m3_1 w=10   l=10   $ Cint 200 fF (sizing/ctia.py)

* SUM is isolated once INT opens. With only its own parasitics the feedback
* factor in hold is near 0.7 and the loop crosses beyond the folding and mirror
* poles. XCS brings it to 0.37. A 1 pF capacitor on CTO would also work, but
* its ramp current steps SUM at the start of every ramp and bends it.
XCS  SUM  VSS sky130_fd_pr__cap_mim_m3_1 w=10   l=10   $ 0.2 pF, hold feedback factor 0.37 (sizing/ctia.py)

* ---------------------------------------------------------------------------
* Output clamp
* ---------------------------------------------------------------------------

* A bright frame would rail CTO, and SUM and DET would then float up until
* the detector conducts forward. XCL carries the excess photocurrent from SUM
* to CTO instead, which keeps the integrator in its loop. XCD copies XCL, so
* XCL carries XCB's 0.21 uA with CTO at LVL, and LVL comes from a divider of
* VCL in two res_high_po plus 30 mV of XCB's current in their 143 kohm, so it
* follows neither the resistors' corner, nor the threshold, nor the supply.
* XCL then carries 3 uA with CTO at 0.14 to 0.16 V, where the OTA can still
* sink it, and at most 0.6 nA at the 0.45 V end of the swing. At 1.62 V and
* 70 C a lower level leaves the OTA short of sink current, and SUM runs away.
* A divider of VDD, high enough there, bent the ramp at 1.98 V.
XCB  CG   VBP  VDD  VDD sky130_fd_pr__pfet_01v8     w=3    l=8         ad=0.87  as=0.87  pd=6.58  ps=6.58  $ 0.21 uA, a VBP unit four times as long
XCD  CG   CG   LVL  VSS sky130_fd_pr__nfet_01v8     w=20   l=0.5       ad=5.8   as=5.8   pd=40.58 ps=40.58 $ copy of XCL
XRT  VCL  LVL  VSS sky130_fd_pr__res_high_po w=0.35 l=790                                               $ 790 kohm, divider top, 1.2 uA from VCL
XRB  LVL  VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=175                                               $ 175 kohm, LVL 0.24 V
XCL  CP   CG   CTO  VSS sky130_fd_pr__nfet_01v8     w=20   l=0.5       ad=5.8   as=5.8   pd=40.58 ps=40.58 $ weak inversion to 3 uA, short for little gate charge on CTO

* XCE opens with INT, because in hold the isolated SUM must lose no charge.
* XCV then holds CP at VCL. Left floating, CP followed CTO down whenever CTO
* dipped below the clamp's knee in hold, and that step reached SUM through
* XCE's overlap: the sample after a bright frame, which starts from a hold
* node near 0.1 V, came out 0.11 mV low at ss_cold.
XCE  SUM  INTB CP   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ minimum lvt, 90 mV at 3 uA at ss_cold
XCV  CP   HOLDB VCL VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ as XCE

* ---------------------------------------------------------------------------
* Reset switch
* ---------------------------------------------------------------------------

XSRN CTO  RST  SUM  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ minimum, cancels part of XSRP's feedthrough (sizing/ctia.py)
XSRP CTO  RSTB SUM  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ minimum lvt, 23 kohm at ss_cold (sizing/ctia.py)

* Wire estimates
CW1  SUM  VSS 5f
CW2  CTO  VSS 10f
CW3  FA   VSS 5f
CW4  FB   VSS 5f
CW5  MG   VSS 3f

.ends rendi_ctia
