RENDI restart testbench
* ---------------------------------------------------------------------------
* restart.sp  blind-diode loop from Mp off with the gate line empty
* ---------------------------------------------------------------------------

.include models.spice

* Supplies up, RST and INT asserted, SUBEN high, code 32
VDD     vdd     0 {vdd}
IBN     vdd     ibn 1u
VDETCOM vdetcom 0 1.45
XVREF   vref    line_source
XVCL    vcl     line_source
VHI     hi      0 {vdd}
VLO     lo      0 0

* Detectors
XBLIND  blind   vdetcom detector idark=10n scale=0.95
XDET    det     vdetcom detector idark=10n

* Channel front end, with the subtraction current sensed at the core
XB      vdd 0 ibn vbn vbp vcn vcp rendi_bias
XM      vdd 0 vref blind x vbn vck hi lo lo lo lo lo hi
+ mcg mcgb tg0 tg1 tg2 tg3 tg4 tg5 tgb0 tgb1 tgb2 tgb3 tgb4 tgb5 rendi_mirror
VSENSE  det     det_core 0
XC      x vck mcg mcgb tg0 tg1 tg2 tg3 tg4 tg5 tgb0 tgb1 tgb2 tgb3 tgb4 tgb5 det_core vref vcl 0 rendi_core
XCTIA   vdd 0 det vref vcl cto hi lo hi lo vbn vbp vcn vcp rendi_ctia

* The amplifier's tail copies the gate line, so with Mp's gate at VDD and the
* line empty only the start-up floor can pull the gate down.
.ic v(xm.g)={vdd} v(x)=0

.option method=gear

.save i(vsense) v(xm.g)

.control
set wr_vecnames
set wr_singlescale

* Final operating point
op
let isub = i(vsense)
wrdata restart_op.dat isub

tran 200u 1200m 0 200u uic
let isub = i(vsense)
let gate = v(xm.g)
wrdata restart.dat isub gate
.endc

.end
