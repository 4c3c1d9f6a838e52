RENDI bdi_stab testbench
* ---------------------------------------------------------------------------
* bdi_stab.sp  blind-diode loop gain by injection at VREF
* ---------------------------------------------------------------------------

.include models.spice
.include front_end.spice

* Supplies and shared levels, with DET held at the summing-node level
VDD     vdd     0 {vdd}
VDETCOM vdetcom 0 1.45
VDET    det     0 1.15

* SUBEN high, code 32
VHI     hi      0 {vdd}
VLO     lo      0 0

* Blind diode of 0.5, 1 and 2 pF, each loop with its own injection source
VREF_c05 vref_c05 0 dc 1.15 ac 1
VREF_c1  vref_c1  0 dc 1.15 ac 1
VREF_c2  vref_c2  0 dc 1.15 ac 1
XVCL_c05 vcl_c05 line_source
XVCL_c1  vcl_c1  line_source
XVCL_c2  vcl_c2  line_source
XF_c05 vdd vref_c05 vcl_c05 vdetcom det vbn_c05 vbp_c05 vcn_c05 vcp_c05 hi lo lo lo lo lo hi front_end cdet=0.5p
XF_c1  vdd vref_c1  vcl_c1  vdetcom det vbn_c1  vbp_c1  vcn_c1  vcp_c1  hi lo lo lo lo lo hi front_end cdet=1p
XF_c2  vdd vref_c2  vcl_c2  vdetcom det vbn_c2  vbp_c2  vcn_c2  vcp_c2  hi lo lo lo lo lo hi front_end cdet=2p

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.save v(vref_c05) v(xf_c05.blind) v(vref_c1) v(xf_c1.blind) v(vref_c2) v(xf_c2.blind)

.control
ac dec 20 1 10meg
let inj_c05 = v(vref_c05)
let fb_c05  = v(xf_c05.blind)
let inj_c1  = v(vref_c1)
let fb_c1   = v(xf_c1.blind)
let inj_c2  = v(vref_c2)
let fb_c2   = v(xf_c2.blind)
set wr_vecnames
set wr_singlescale
wrdata bdi_stab.dat inj_c05 fb_c05 inj_c1 fb_c1 inj_c2 fb_c2
.endc

.end
