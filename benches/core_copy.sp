RENDI core copy testbench
* ---------------------------------------------------------------------------
* core_copy.sp  subtraction current against the ideal copy at three codes
* ---------------------------------------------------------------------------

.include models.spice
.include front_end.spice

* Bias and mirror drive the drawn core from their schematics
.include ../cells/rendi_bias.spice
.include ../cells/rendi_mirror.spice
.include ../cells/rendi_steer.spice

* Supplies and levels
VDD     vdd     0 {vdd}
VHI     hi      0 {vdd}
VLO     lo      0 0

* One front end a code, each with its own blind-diode supply and DET source,
* so that both currents are read at the sources
VDC0    vdc0    0 1.45
VDET0   det0    0 1.15
XREF0   vref0   line_source
XCL0    vcl0    line_source
XF0     vdd vref0 vcl0 vdc0 det0 vbn0 vbp0 vcn0 vcp0 hi lo lo lo lo lo lo front_end

VDC32   vdc32   0 1.45
VDET32  det32   0 1.15
XREF32  vref32  line_source
XCL32   vcl32   line_source
XF32    vdd vref32 vcl32 vdc32 det32 vbn32 vbp32 vcn32 vcp32 hi lo lo lo lo lo hi front_end

VDC63   vdc63   0 1.45
VDET63  det63   0 1.15
XREF63  vref63  line_source
XCL63   vcl63   line_source
XF63    vdd vref63 vcl63 vdc63 det63 vbn63 vbp63 vcn63 vcp63 hi hi hi hi hi hi hi front_end

.control
op
let idet0 = -i(vdet0)
let iblind0 = -i(vdc0)
let idet32 = -i(vdet32)
let iblind32 = -i(vdc32)
let idet63 = -i(vdet63)
let iblind63 = -i(vdc63)
set wr_vecnames
set wr_singlescale
wrdata core_copy.dat idet0 iblind0 idet32 iblind32 idet63 iblind63
.endc

.end
