RENDI startup testbench
* ---------------------------------------------------------------------------
* startup.sp  subtraction current after a supply ramp
* ---------------------------------------------------------------------------

.include models.spice

* Supplies, ramped from 0 V in 10 us
VDD     vdd     0 dc {vdd} pwl(0 0 10u {vdd})
IBN     vdd     ibn dc 1u pwl(0 0 10u 1u)
VDETCOM vdetcom 0 dc 1.45 pwl(0 0 10u 1.45)
XVREF   vref    line_source
XVCL    vcl     line_source

* RST and INT asserted, SUBEN high, code 32
VHI     hi      0 dc {vdd} pwl(0 0 10u {vdd})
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

* Gear integration: with the trapezoidal rule the sensed current rings by about
* 0.1% from step to step once settled, which is the whole settling band.
.option method=gear

.save i(vsense)

.control
set wr_vecnames
set wr_singlescale

* Final operating point
op
let isub = i(vsense)
wrdata startup_op.dat isub

* Power-up
tran 2u 3m 0 2u uic
let isub = i(vsense)
wrdata startup.dat isub
.endc

.end
