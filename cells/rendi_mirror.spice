* ---------------------------------------------------------------------------
* rendi_mirror.spice  blind-diode bias loop, cascode line, steering drivers
* ---------------------------------------------------------------------------

.subckt rendi_mirror VDD VSS VREF BLIND X VBN VCK SUBEN T0 T1 T2 T3 T4 T5 MCG MCGB
+ TG0 TG1 TG2 TG3 TG4 TG5 TGB0 TGB1 TGB2 TGB3 TGB4 TGB5

* ---------------------------------------------------------------------------
* Blind-diode bias loop
* ---------------------------------------------------------------------------

* Tail
* A single w = 0.42 device at l = 20 has no operating point at ss, so the tail
* is a stack of two shorter ones.
XMT1   TM    VBN   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=12         ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 20 nA from VBN (sizing/mirror.py)
XMT2   TAIL  VBN   TM    VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=19         ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 20 nA from VBN (sizing/mirror.py)

* Amplifier
XMA1   AD    VREF  TAIL  VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=8          ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long input, low tail node for the Mp gate (sizing/mirror.py)
XMA2   G     BLIND TAIL  VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=8          ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long input, low tail node for the Mp gate (sizing/mirror.py)
XML1   AD    AD    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=1     l=4          ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt load, headroom at 1.62 V (sizing/mirror.py)
XML2   G     AD    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=1     l=4          ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt load, headroom at 1.62 V (sizing/mirror.py)
XCG    G     VSS   sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7                                                             $ 4 pF dominant pole, 64 deg at 2 pF (sizing/mirror.py)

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

* Gates from VDD, then inverters supplied from VCK, so that an on cascode gate
* sits exactly at VCK and an off one at 0 V.

* Subtraction pair
XMSP   SUBB  SUBEN VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XMSN   SUBB  SUBEN VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XMGP   MCG   SUBB  VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XMGN   MCG   SUBB  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)
XMHP   MCGB  SUBEN VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XMHN   MCGB  SUBEN VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)

* Trim bit 0
XM0A   NB0   SUBEN VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM0B   NB0   T0    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM0C   NB0   SUBEN NS0   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM0D   NS0   T0    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM0E   AB0   NB0   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM0F   AB0   NB0   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM0G   TG0   NB0   VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XM0H   TG0   NB0   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)
XM0J   TGB0  AB0   VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XM0K   TGB0  AB0   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)

* Trim bit 1
XM1A   NB1   SUBEN VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM1B   NB1   T1    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM1C   NB1   SUBEN NS1   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM1D   NS1   T1    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM1E   AB1   NB1   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM1F   AB1   NB1   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM1G   TG1   NB1   VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XM1H   TG1   NB1   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)
XM1J   TGB1  AB1   VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XM1K   TGB1  AB1   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)

* Trim bit 2
XM2A   NB2   SUBEN VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM2B   NB2   T2    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM2C   NB2   SUBEN NS2   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM2D   NS2   T2    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM2E   AB2   NB2   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM2F   AB2   NB2   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM2G   TG2   NB2   VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XM2H   TG2   NB2   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)
XM2J   TGB2  AB2   VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XM2K   TGB2  AB2   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)

* Trim bit 3
XM3A   NB3   SUBEN VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM3B   NB3   T3    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM3C   NB3   SUBEN NS3   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM3D   NS3   T3    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM3E   AB3   NB3   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM3F   AB3   NB3   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM3G   TG3   NB3   VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XM3H   TG3   NB3   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)
XM3J   TGB3  AB3   VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XM3K   TGB3  AB3   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)

* Trim bit 4
XM4A   NB4   SUBEN VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM4B   NB4   T4    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM4C   NB4   SUBEN NS4   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM4D   NS4   T4    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM4E   AB4   NB4   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM4F   AB4   NB4   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM4G   TG4   NB4   VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XM4H   TG4   NB4   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)
XM4J   TGB4  AB4   VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XM4K   TGB4  AB4   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)

* Trim bit 5
XM5A   NB5   SUBEN VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM5B   NB5   T5    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM5C   NB5   SUBEN NS5   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM5D   NS5   T5    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM5E   AB5   NB5   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM5F   AB5   NB5   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XM5G   TG5   NB5   VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XM5H   TG5   NB5   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)
XM5J   TGB5  AB5   VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XM5K   TGB5  AB5   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)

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
