* ---------------------------------------------------------------------------
* rendi_steer.spice  cascode gate driver of one core group
* ---------------------------------------------------------------------------

.subckt rendi_steer VDD VSS VCK SUBEN T TG TGB

* Gates from VDD, then inverters supplied from VCK, so that an on cascode gate
* sits exactly at VCK and an off one at 0 V.

* Enable and bit
XMA    NB    SUBEN VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XMB    NB    T     VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XMC    NB    SUBEN NS    VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XMD    NS    T     VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XME    AB    NB    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)
XMF    AB    NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic (sizing/mirror.py)

* Cascode gates
XMG    TG    NB    VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XMH    TG    NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)
XMJ    TGB   AB    VCK   VCK   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, on with Vsg = VCK (sizing/mirror.py)
XMK    TGB   AB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l = 0.5 for low leakage off VCK (sizing/mirror.py)

.ends rendi_steer
