* ---------------------------------------------------------------------------
* rendi_bias.spice  bias voltages from the 1 uA reference
* ---------------------------------------------------------------------------

.subckt rendi_bias VDD VSS IBN VBN VBP VCN VCP

* Reference diode and filter
XMN0 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit nfet source, 0.5 uA/um at gm/ID 17 (sizing/bias.py)
XRF  IBN VBN VSS sky130_fd_pr__res_high_po w=0.35 l=50                                   $ about 50 kohm, 40 ns with XCF against noise on the pin
XCF  VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                        $ 0.8 pF, fits over the bias devices

* VBP branch
XMN1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copies 1 uA
XMP0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ unit pfet source, 0.33 uA/um at gm/ID 12 (sizing/bias.py)

* VCN branch
XMP1 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ copies 1 uA
XMN2 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.93 V at tt, 0.3 V left on a unit source under an l=0.5 cascode (sizing/bias.py)

* VCP branch
XMN3 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copies 1 uA
XMP2 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ VDD - 1.30 V at tt, 0.3 V left on a unit source under an l=0.5 cascode (sizing/bias.py)

* Wire estimates
CW1 VBN VSS 30f
CW2 VBP VSS 30f
CW3 VCN VSS 30f
CW4 VCP VSS 30f

.ends rendi_bias
