* ---------------------------------------------------------------------------
* rendi_channel.spice  RENDI column readout channel, top level
* ---------------------------------------------------------------------------

.subckt rendi_channel VDD VSS IBN VREF VCL BLIND DET OUT OUTR CMPIN CMPINR CMPOUT
+ RST SMR INT SMP SUBEN CMPCLK T0 T1 T2 T3 T4 T5

* Control buffers
XBRST  RST     VSS VSS VDD VDD resetd    sky130_fd_sc_hd__buf_2
XDRST  resetd  VSS VSS VDD VDD reset     sky130_fd_sc_hd__dlygate4sd3_1
XIRST  reset   VSS VSS VDD VDD resetb    sky130_fd_sc_hd__inv_2
XBSMR  SMR     VSS VSS VDD VDD rsample   sky130_fd_sc_hd__buf_2
XISMR  rsample VSS VSS VDD VDD rsampleb  sky130_fd_sc_hd__inv_2
XBINT  INT     VSS VSS VDD VDD integ     sky130_fd_sc_hd__buf_2
XIINT  integ   VSS VSS VDD VDD integb    sky130_fd_sc_hd__inv_2
XBSMP  SMP     VSS VSS VDD VDD sample    sky130_fd_sc_hd__buf_2
XISMP  sample  VSS VSS VDD VDD sampleb   sky130_fd_sc_hd__inv_2
XBSUB  SUBEN   VSS VSS VDD VDD subtract  sky130_fd_sc_hd__buf_2
XBCMP  CMPCLK  VSS VSS VDD VDD strobe    sky130_fd_sc_hd__buf_2
XBT0   T0      VSS VSS VDD VDD trim0     sky130_fd_sc_hd__buf_2
XBT1   T1      VSS VSS VDD VDD trim1     sky130_fd_sc_hd__buf_2
XBT2   T2      VSS VSS VDD VDD trim2     sky130_fd_sc_hd__buf_2
XBT3   T3      VSS VSS VDD VDD trim3     sky130_fd_sc_hd__buf_2
XBT4   T4      VSS VSS VDD VDD trim4     sky130_fd_sc_hd__buf_2
XBT5   T5      VSS VSS VDD VDD trim5     sky130_fd_sc_hd__buf_2

* Bias
XBIAS VDD VSS IBN vbn vbp vcn vcp rendi_bias

* Blind-diode mirror and matched core
XMIRROR VDD VSS VREF BLIND x vbn vck subtract trim0 trim1 trim2 trim3 trim4 trim5 mcg mcgb
+ tg0 tg1 tg2 tg3 tg4 tg5 tgb0 tgb1 tgb2 tgb3 tgb4 tgb5 rendi_mirror
XCORE x vck mcg mcgb tg0 tg1 tg2 tg3 tg4 tg5 tgb0 tgb1 tgb2 tgb3 tgb4 tgb5
+ DET VREF VCL VSS rendi_core

* Integrator, samples, followers
* SMR and RST fall on the same clock edge, and the reset switch's extra gate
* delay opens the reset-level sample first, on a static CTO. A ramp already
* running would make the sample depend on that delay (0.5 mV a ns at 100 nA).
XCTIA VDD VSS DET VREF VCL cto reset resetb integ integb vbn vbp vcn vcp rendi_ctia
XSH   VDD VSS cto hld hldr sample sampleb rsample rsampleb rendi_sh
XBUF  VDD VSS hld hldr OUT OUTR vbn vbp vcn vcp rendi_buf

* Trim comparator at the far end of the bus, on the difference of its lines
XCMP VDD VSS CMPIN CMPINR strobe CMPOUT rendi_cmp

* Wire estimates
CW1   x         VSS 50f
CW2   vck       VSS 50f
CW3   reset     VSS 5f
CW4   resetb    VSS 5f
CW5   integ     VSS 5f
CW6   integb    VSS 5f
CW7   sample    VSS 5f
CW8   sampleb   VSS 5f
CW9   subtract  VSS 5f
CW10  strobe    VSS 20f
CW11  vbn       VSS 20f
CW12  vbp       VSS 20f
CW13  vcn       VSS 20f
CW14  vcp       VSS 20f
CW15  rsample   VSS 5f
CW16  rsampleb  VSS 5f
CW17  resetd    VSS 5f

.ends rendi_channel
