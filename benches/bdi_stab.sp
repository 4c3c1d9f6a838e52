RENDI bdi_stab testbench
* ---------------------------------------------------------------------------
* bdi_stab.sp  blind-diode loop gain by injection at VREF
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
* Blind diode of 0.5 pF
* ---------------------------------------------------------------------------

IBN_c05  vdd ibn_c05 1u
VREF_c05 vref_c05 0 dc 1.15 ac 1
XB_c05   vdd 0 ibn_c05 vbn_c05 vbp_c05 vcn_c05 vcp_c05 rendi_bias
XBL_c05  blind_c05 vdetcom detector idark=10n scale=0.95 cdet=0.5p
XM_c05   vdd 0 vref_c05 blind_c05 x_c05 vbn_c05 vck_c05 hi lo lo lo lo lo hi
+ mcg_c05 mcgb_c05 tg0_c05 tg1_c05 tg2_c05 tg3_c05 tg4_c05 tg5_c05
+ tgb0_c05 tgb1_c05 tgb2_c05 tgb3_c05 tgb4_c05 tgb5_c05 rendi_mirror
XC_c05   x_c05 vck_c05 mcg_c05 mcgb_c05 tg0_c05 tg1_c05 tg2_c05 tg3_c05 tg4_c05 tg5_c05
+ tgb0_c05 tgb1_c05 tgb2_c05 tgb3_c05 tgb4_c05 tgb5_c05 det vdd 0 rendi_core

* ---------------------------------------------------------------------------
* Blind diode of 1 pF
* ---------------------------------------------------------------------------

IBN_c1   vdd ibn_c1 1u
VREF_c1  vref_c1 0 dc 1.15 ac 1
XB_c1    vdd 0 ibn_c1 vbn_c1 vbp_c1 vcn_c1 vcp_c1 rendi_bias
XBL_c1   blind_c1 vdetcom detector idark=10n scale=0.95 cdet=1p
XM_c1    vdd 0 vref_c1 blind_c1 x_c1 vbn_c1 vck_c1 hi lo lo lo lo lo hi
+ mcg_c1 mcgb_c1 tg0_c1 tg1_c1 tg2_c1 tg3_c1 tg4_c1 tg5_c1
+ tgb0_c1 tgb1_c1 tgb2_c1 tgb3_c1 tgb4_c1 tgb5_c1 rendi_mirror
XC_c1    x_c1 vck_c1 mcg_c1 mcgb_c1 tg0_c1 tg1_c1 tg2_c1 tg3_c1 tg4_c1 tg5_c1
+ tgb0_c1 tgb1_c1 tgb2_c1 tgb3_c1 tgb4_c1 tgb5_c1 det vdd 0 rendi_core

* ---------------------------------------------------------------------------
* Blind diode of 2 pF
* ---------------------------------------------------------------------------

IBN_c2   vdd ibn_c2 1u
VREF_c2  vref_c2 0 dc 1.15 ac 1
XB_c2    vdd 0 ibn_c2 vbn_c2 vbp_c2 vcn_c2 vcp_c2 rendi_bias
XBL_c2   blind_c2 vdetcom detector idark=10n scale=0.95 cdet=2p
XM_c2    vdd 0 vref_c2 blind_c2 x_c2 vbn_c2 vck_c2 hi lo lo lo lo lo hi
+ mcg_c2 mcgb_c2 tg0_c2 tg1_c2 tg2_c2 tg3_c2 tg4_c2 tg5_c2
+ tgb0_c2 tgb1_c2 tgb2_c2 tgb3_c2 tgb4_c2 tgb5_c2 rendi_mirror
XC_c2    x_c2 vck_c2 mcg_c2 mcgb_c2 tg0_c2 tg1_c2 tg2_c2 tg3_c2 tg4_c2 tg5_c2
+ tgb0_c2 tgb1_c2 tgb2_c2 tgb3_c2 tgb4_c2 tgb5_c2 det vdd 0 rendi_core

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.save v(vref_c05) v(blind_c05) v(vref_c1) v(blind_c1) v(vref_c2) v(blind_c2)

.control
ac dec 20 1 10meg
let inj_c05 = v(vref_c05)
let fb_c05  = v(blind_c05)
let inj_c1  = v(vref_c1)
let fb_c1   = v(blind_c1)
let inj_c2  = v(vref_c2)
let fb_c2   = v(blind_c2)
set wr_vecnames
set wr_singlescale
wrdata bdi_stab.dat inj_c05 fb_c05 inj_c1 fb_c1 inj_c2 fb_c2
.endc

.end
