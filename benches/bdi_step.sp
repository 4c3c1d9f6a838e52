RENDI bdi_step testbench
* ---------------------------------------------------------------------------
* bdi_step.sp  subtraction current after a 1% blind-current step
* ---------------------------------------------------------------------------

.include models.spice

* Supplies and shared levels, with DET held at the summing-node level
VDD     vdd     0 {vdd}
VDETCOM vdetcom 0 1.45
VDET    det     0 1.15

* SUBEN high, code 32
VHI     hi      0 {vdd}
VLO     lo      0 0

* ---------------------------------------------------------------------------
* Blind-diode loop
* ---------------------------------------------------------------------------

* Bias, mirror and core with their own reference current and VREF source
.subckt blind_loop vdd blind det hi lo
IBN     vdd ibn 1u
XVREF   vref line_source
XVCL    vcl  line_source
XB      vdd 0 ibn vbn vbp vcn vcp rendi_bias
XM      vdd 0 vref blind x vbn vck hi lo lo lo lo lo hi
+ mcg mcgb tg0 tg1 tg2 tg3 tg4 tg5 tgb0 tgb1 tgb2 tgb3 tgb4 tgb5 rendi_mirror
XC      x vck mcg mcgb tg0 tg1 tg2 tg3 tg4 tg5 tgb0 tgb1 tgb2 tgb3 tgb4 tgb5 det vref vcl 0 rendi_core
.ends blind_loop

* ---------------------------------------------------------------------------
* Step of 1% of the blind diode's 9.5 nA, up and back down
* ---------------------------------------------------------------------------

* ISET carries the step's level for the operating points only
.param t_up = 20u
.param t_down = 420u
.param i_step = 95p
.csparam i_step = {i_step}

* Blind diode of 0.5, 1 and 2 pF, as in the loop-gain bench
XBL_c05   blind_c05 vdetcom detector idark=10n scale=0.95 cdet=0.5p
XBL_c1    blind_c1  vdetcom detector idark=10n scale=0.95 cdet=1p
XBL_c2    blind_c2  vdetcom detector idark=10n scale=0.95 cdet=2p
ISTEP_c05 vdetcom blind_c05 dc 0 pwl(0 0 {t_up} 0 {t_up + 10n} {i_step} {t_down} {i_step} {t_down + 10n} 0)
ISTEP_c1  vdetcom blind_c1  dc 0 pwl(0 0 {t_up} 0 {t_up + 10n} {i_step} {t_down} {i_step} {t_down + 10n} 0)
ISTEP_c2  vdetcom blind_c2  dc 0 pwl(0 0 {t_up} 0 {t_up + 10n} {i_step} {t_down} {i_step} {t_down + 10n} 0)
ISET_c05  vdetcom blind_c05 dc 0
ISET_c1   vdetcom blind_c1  dc 0
ISET_c2   vdetcom blind_c2  dc 0

* Subtraction current sensed at each core
VS_c05    det det_c05 0
VS_c1     det det_c1  0
VS_c2     det det_c2  0
XL_c05    vdd blind_c05 det_c05 hi lo blind_loop
XL_c1     vdd blind_c1  det_c1  hi lo blind_loop
XL_c2     vdd blind_c2  det_c2  hi lo blind_loop

* Gear integration, as in the startup bench, keeps the settled current free of
* step-to-step ringing.
.option method=gear

.save i(vs_c05) i(vs_c1) i(vs_c2) @istep_c1[current]

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
set wr_vecnames
set wr_singlescale

* Settled currents without and with the step
op
let isub_c05 = i(vs_c05)
let isub_c1  = i(vs_c1)
let isub_c2  = i(vs_c2)
wrdata bdi_step_low.dat isub_c05 isub_c1 isub_c2
alter iset_c05 dc = $&i_step
alter iset_c1  dc = $&i_step
alter iset_c2  dc = $&i_step
op
let isub_c05 = i(vs_c05)
let isub_c1  = i(vs_c1)
let isub_c2  = i(vs_c2)
wrdata bdi_step_high.dat isub_c05 isub_c1 isub_c2
alter iset_c05 dc = 0
alter iset_c1  dc = 0
alter iset_c2  dc = 0

* Step up, then down
tran 0.2u 820u
let step     = @istep_c1[current]
let isub_c05 = i(vs_c05)
let isub_c1  = i(vs_c1)
let isub_c2  = i(vs_c2)
wrdata bdi_step.dat step isub_c05 isub_c1 isub_c2
.endc

.end
