RENDI restart testbench
* ---------------------------------------------------------------------------
* restart.sp  blind-diode loop from Mp off with the gate line empty
* ---------------------------------------------------------------------------

.include models.spice
.include front_end.spice

* Supplies up, RST and INT asserted, SUBEN high, code 32
VDD     vdd     0 {vdd}
VDETCOM vdetcom 0 1.45
XVREF   vref    line_source
XVCL    vcl     line_source
VHI     hi      0 {vdd}
VLO     lo      0 0

* Front end and CTIA, with the subtraction current sensed at the core
XF      vdd vref vcl vdetcom det_core vbn vbp vcn vcp hi lo lo lo lo lo hi front_end
VSENSE  det     det_core 0
XDET    det     vdetcom detector idark=10n
XCTIA   vdd 0 det vref vcl cto hi lo hi lo vbn vbp vcn vcp rendi_ctia

* The amplifier's tail copies the gate line, so with Mp's gate at VDD and the
* line empty only the start-up floor can pull the gate down.
.ic v(xf.xmirror.g)={vdd} v(xf.x)=0

.option method=gear

.save i(vsense) v(xf.xmirror.g)

.control
set wr_vecnames
set wr_singlescale

* Final operating point
op
let isub = i(vsense)
wrdata restart_op.dat isub

tran 200u 1200m 0 200u uic
let isub = i(vsense)
let gate = v(xf.xmirror.g)
wrdata restart.dat isub gate
.endc

.end
