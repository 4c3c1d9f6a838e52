* ---------------------------------------------------------------------------
* rendi_cmp.spice  StrongARM comparator with decision latch
* ---------------------------------------------------------------------------

.subckt rendi_cmp VDD VSS INS INR CMPCLK CMPOUT

* Input pair and tail
* The comparator reads the signal line's far end (INS) against the reset-level line's (INR).
* The tail is two long devices in series, weak on purpose. A strong tail pulls the pair into
* strong inversion and kicks the line ends hard, and any difference between them shifts the
* threshold. One l=20 device in place of the pair of l=8 devices lifted TAIL to 1.4 V by its own
* gate charge at ss_cold, and the simulation stopped.
XMT  TAIL CMPCLK MID  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12  as=0.12  pd=1.42  ps=1.42  $ with XMT2, 3 uA while deciding (sizing/cmp.py)
XMT2 MID  CMPCLK VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12  as=0.12  pd=1.42  ps=1.42  $ with XMT, 3 uA while deciding (sizing/cmp.py)
XM1  P    INS    TAIL VSS sky130_fd_pr__nfet_01v8 w=16   l=1   ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 16 um2, 1.2 mV sigma, threshold moves 1 mV with the kick (sizing/cmp.py)
XM2  Q    INR    TAIL VSS sky130_fd_pr__nfet_01v8 w=16   l=1   ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 16 um2, 1.2 mV sigma, threshold moves 1 mV with the kick (sizing/cmp.py)

* Regenerative pair
XM3  DM   DP     P    VSS sky130_fd_pr__nfet_01v8 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 1 um2, 0.2 mV sigma at the input (sizing/cmp.py)
XM4  DP   DM     Q    VSS sky130_fd_pr__nfet_01v8 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 1 um2, 0.2 mV sigma at the input (sizing/cmp.py)
XM5  DM   DP     VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  $ turns on late, 0.2 mV sigma at the input (sizing/cmp.py)
XM6  DP   DM     VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  $ turns on late, 0.2 mV sigma at the input (sizing/cmp.py)

* Precharge
XM7  DM   CMPCLK VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum, precharges long before the next strobe (sizing/cmp.py)
XM8  DP   CMPCLK VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum, precharges long before the next strobe (sizing/cmp.py)
XM9  P    CMPCLK VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum, precharges long before the next strobe (sizing/cmp.py)
XM10 Q    CMPCLK VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum, precharges long before the next strobe (sizing/cmp.py)

* Output inverters
* DM and DP each see one inverter input, which loads them alike in every state. The latch's
* gate load depends on its stored state and gave the comparator a memory of over 1 mV.
XM11 DMB    DM   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)
XM12 DMB    DM   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)
XM13 DPB    DP   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)
XM14 DPB    DP   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)
XM15 SETB   DMB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)
XM16 SETB   DMB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)
XM17 CLEARB DPB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)
XM18 CLEARB DPB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)

* Decision latch
XM19 CMPOUT  SETB    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)
XM20 CMPOUT  CMPOUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)
XM21 CMPOUT  SETB    S1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)
XM22 S1      CMPOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)
XM23 CMPOUTB CLEARB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)
XM24 CMPOUTB CMPOUT  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)
XM25 CMPOUTB CLEARB  S2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)
XM26 S2      CMPOUT  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum (sizing/cmp.py)

* Wire estimates
CW1  INS    VSS 5f
CW2  INR    VSS 5f
CW3  DM     VSS 2f
CW4  DP     VSS 2f
CW5  CMPOUT VSS 5f

.ends rendi_cmp
