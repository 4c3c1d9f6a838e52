* ---------------------------------------------------------------------------
* rendi_channel.spice  RENDI column readout channel, top level
* ---------------------------------------------------------------------------

.subckt rendi_channel VDD VSS IBN VREF BLIND DET OUT CMPIN CMPOUT
+ RST INT SMP SUBEN CMPCLK T0 T1 T2 T3 T4 T5

* Control buffers
XBRST  RST    VSS VSS VDD VDD rst    sky130_fd_sc_hd__buf_2
XIRST  rst    VSS VSS VDD VDD rstb   sky130_fd_sc_hd__inv_2
XBINT  INT    VSS VSS VDD VDD int    sky130_fd_sc_hd__buf_2
XIINT  int    VSS VSS VDD VDD intb   sky130_fd_sc_hd__inv_2
XBSMP  SMP    VSS VSS VDD VDD smp    sky130_fd_sc_hd__buf_2
XISMP  smp    VSS VSS VDD VDD smpb   sky130_fd_sc_hd__inv_2
XBSUB  SUBEN  VSS VSS VDD VDD suben  sky130_fd_sc_hd__buf_2
XBCMP  CMPCLK VSS VSS VDD VDD cmpclk sky130_fd_sc_hd__buf_2
XBT0   T0     VSS VSS VDD VDD t0     sky130_fd_sc_hd__buf_2
XBT1   T1     VSS VSS VDD VDD t1     sky130_fd_sc_hd__buf_2
XBT2   T2     VSS VSS VDD VDD t2     sky130_fd_sc_hd__buf_2
XBT3   T3     VSS VSS VDD VDD t3     sky130_fd_sc_hd__buf_2
XBT4   T4     VSS VSS VDD VDD t4     sky130_fd_sc_hd__buf_2
XBT5   T5     VSS VSS VDD VDD t5     sky130_fd_sc_hd__buf_2

* Bias
XBIAS VDD VSS IBN vbn vbp vcn vcp rendi_bias

* Blind-diode mirror and matched core
XMIRROR VDD VSS VREF BLIND x vbn vck suben t0 t1 t2 t3 t4 t5 mcg mcgb
+ tg0 tg1 tg2 tg3 tg4 tg5 tgb0 tgb1 tgb2 tgb3 tgb4 tgb5 rendi_mirror
XCORE x vck mcg mcgb tg0 tg1 tg2 tg3 tg4 tg5 tgb0 tgb1 tgb2 tgb3 tgb4 tgb5
+ DET VDD VSS rendi_core

* Integrator, sample-and-hold, buffer
XCTIA VDD VSS DET VREF cto rst rstb int intb vbn vbp vcn vcp rendi_ctia
XSH   VDD VSS cto hld smp smpb rendi_sh
XBUF  VDD VSS hld OUT vbn vbp vcn vcp rendi_buf

* Trim comparator at the far end of the bus
XCMP VDD VSS CMPIN VREF cmpclk CMPOUT rendi_cmp

* Wire estimates
CW1  x      VSS 50f
CW2  vck    VSS 50f
CW3  cto    VSS 10f
CW4  hld    VSS 10f
CW5  rst    VSS 5f
CW6  rstb   VSS 5f
CW7  int    VSS 5f
CW8  intb   VSS 5f
CW9  smp    VSS 5f
CW10 smpb   VSS 5f
CW11 suben  VSS 5f
CW12 cmpclk VSS 20f
CW13 vbn    VSS 20f
CW14 vbp    VSS 20f
CW15 vcn    VSS 20f
CW16 vcp    VSS 20f

.ends rendi_channel
