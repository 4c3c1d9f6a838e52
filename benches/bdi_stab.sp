RENDI bdi_stab testbench
* ---------------------------------------------------------------------------
* bdi_stab.sp  blind-diode loop gain by injection at VREF
* ---------------------------------------------------------------------------

.include models.spice
.include front_end.spice

* Supplies and shared levels, with DET held at the summing-node level
VDD     vdd     0 {vdd}
VDET    det     0 1.15

* SUBEN high, code 32
VHI     hi      0 {vdd}
VLO     lo      0 0

* ---------------------------------------------------------------------------
* Loops
* ---------------------------------------------------------------------------

* Blind diode of 0.5, 1 and 2 pF, each loop with its own injection source and
* its own detector common, whose current is the blind current. The first three
* hold the dark current at 10 nA. The law loops put the blind diode on its
* temperature law at the corner's own temperature, 1.2 nA at 0 C and 260 nA
* at 70 C, because the pole at BLIND moves with the blind current.
.subckt blind_loop vdd det hi lo vref vcom cdet=1p law=0
VREF    vref 0 dc 1.15 ac 1
XVCL    vcl line_source
XF      vdd vref vcl vcom det vbn vbp vcn vcp hi lo lo lo lo lo hi front_end cdet={cdet} law={law}
.ends blind_loop

XL_c05     vdd det hi lo vref_c05     com_c05     blind_loop cdet=0.5p
XL_c1      vdd det hi lo vref_c1      com_c1      blind_loop cdet=1p
XL_c2      vdd det hi lo vref_c2      com_c2      blind_loop cdet=2p
XL_law_c05 vdd det hi lo vref_law_c05 com_law_c05 blind_loop cdet=0.5p law=1
XL_law_c1  vdd det hi lo vref_law_c1  com_law_c1  blind_loop cdet=1p   law=1
XL_law_c2  vdd det hi lo vref_law_c2  com_law_c2  blind_loop cdet=2p   law=1

* Detector commons
VCOM_c05     com_c05     0 1.45
VCOM_c1      com_c1      0 1.45
VCOM_c2      com_c2      0 1.45
VCOM_law_c05 com_law_c05 0 1.45
VCOM_law_c1  com_law_c1  0 1.45
VCOM_law_c2  com_law_c2  0 1.45

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.save v(vref_c05) v(xl_c05.xf.blind) v(vref_c1) v(xl_c1.xf.blind) v(vref_c2) v(xl_c2.xf.blind)
+ v(vref_law_c05) v(xl_law_c05.xf.blind) v(vref_law_c1) v(xl_law_c1.xf.blind)
+ v(vref_law_c2) v(xl_law_c2.xf.blind)
+ i(vcom_c2) i(vcom_law_c2)

.control
set wr_vecnames
set wr_singlescale

* Blind, tail copy and floor currents at the operating point
op
let iblind = -i(vcom_c2)
let iblind_law = -i(vcom_law_c2)
let icopy = @m.xl_c2.xf.xmirror.xmtc.msky130_fd_pr__nfet_01v8[id]
let icopy_law = @m.xl_law_c2.xf.xmirror.xmtc.msky130_fd_pr__nfet_01v8[id]
let ifloor = @m.xl_c2.xf.xmirror.xmts.msky130_fd_pr__nfet_01v8[id]
let ifloor_law = @m.xl_law_c2.xf.xmirror.xmts.msky130_fd_pr__nfet_01v8[id]
wrdata bdi_stab_op.dat iblind iblind_law icopy icopy_law ifloor ifloor_law

ac dec 20 1 10meg
let inj_c05 = v(vref_c05)
let fb_c05  = v(xl_c05.xf.blind)
let inj_c1  = v(vref_c1)
let fb_c1   = v(xl_c1.xf.blind)
let inj_c2  = v(vref_c2)
let fb_c2   = v(xl_c2.xf.blind)
let inj_law_c05 = v(vref_law_c05)
let fb_law_c05  = v(xl_law_c05.xf.blind)
let inj_law_c1  = v(vref_law_c1)
let fb_law_c1   = v(xl_law_c1.xf.blind)
let inj_law_c2  = v(vref_law_c2)
let fb_law_c2   = v(xl_law_c2.xf.blind)
wrdata bdi_stab.dat inj_c05 fb_c05 inj_c1 fb_c1 inj_c2 fb_c2 inj_law_c05 fb_law_c05 inj_law_c1 fb_law_c1 inj_law_c2 fb_law_c2
.endc

.end
