RENDI steer testbench
* ---------------------------------------------------------------------------
* steer.sp  current left on DET with SUBEN low
* ---------------------------------------------------------------------------

.include models.spice

* Supplies and shared levels
VDD     vdd     0 {vdd}
IBN     vdd     ibn 1u
VDETCOM vdetcom 0 1.45
XVREF   vref    line_source
XVCL    vcl     line_source

* SUBEN low, T5 high
VHI     hi      0 {vdd}
VLO     lo      0 0

* Blind diode, with its current sensed at the cathode
VBLIND  vdetcom cathode 0
XBLIND  blind   cathode detector idark=10n scale=0.95

* DET held at the summing-node level
VDET    det     0 1.15
VSENSE  det     det_core 0

* Mirror and core
XB      vdd 0 ibn vbn vbp vcn vcp rendi_bias
XM      vdd 0 vref blind x vbn vck lo lo lo lo lo lo hi
+ mcg mcgb tg0 tg1 tg2 tg3 tg4 tg5 tgb0 tgb1 tgb2 tgb3 tgb4 tgb5 rendi_mirror
XC      x vck mcg mcgb tg0 tg1 tg2 tg3 tg4 tg5 tgb0 tgb1 tgb2 tgb3 tgb4 tgb5 det_core vref vcl 0 rendi_core

.control
op
let idet = i(vsense)
let iblind = i(vblind)
set wr_vecnames
set wr_singlescale
wrdata steer.dat idet iblind
.endc

.end
