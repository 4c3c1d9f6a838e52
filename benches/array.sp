* RENDI channel in an array: shared VREF and VCL lines carrying 640 columns' current

.include models.spice
.include ../cells/rendi_channel.spice

* ---------------------------------------------------------------------------
* Frames
* ---------------------------------------------------------------------------
* The logic's frame: RST 2 us with the reset level sampled in its last 1 us,
* integration 1 us, one clock with INT and SMP open, SMP 1 us, then the next
* RST. Five frames at 100 nA, code 43. The bright band lights frame 3 at 3 uA
* from 0.3 us into its RST to 0.3 us into the next, clear of the edges.
.param t_frame  = 5u
.param i_photo  = 100n
.param i_bright = 3u
.param t_light  = 0.3u
.param columns  = 640
.param offset   = 20m
.param line_r   = 10
.param line_c   = 100p
.param t_stop   = 28.6u

Vdd   vdd 0 {vdd}
Vdcom vdetcom 0 1.45
Vhi   hi 0 {vdd}
Vlo   lo 0 0
Vrst  rst 0 pulse({vdd} 0 2u 1n 1n {t_frame - 2u - 1n} {t_frame})
Vsmr  smr smr_start pulse(0 {vdd} 1u 1n 1n {1u - 2n} {t_frame})
Vint  int 0 pulse({vdd} 0 3u 1n 1n {t_frame - 3u - 1n} {t_frame})
Vsmp  smp smp_start pulse(0 {vdd} 4u 1n 1n {t_frame - 4u - 2n} {t_frame})

* Both samples track CTO for the first 0.2 us. Open at the operating point,
* the hold nodes of four columns float on leakage alone at gmin 1e-15 S, and
* the operating point then fails to converge and falls back to a slow
* pseudo-transient.
Vsmr0 smr_start 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Vsmp0 smp_start 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)

* ---------------------------------------------------------------------------
* One column and its two lines
* ---------------------------------------------------------------------------
* Each line comes from an on-chip reference buffer, 10 ohm with 100 pF. In the
* array the line also carries the other 639 columns, which run the same
* frames, so a current-controlled source draws 639 times this column's
* current. VCL's source can step by `lift` while INT is open in frame 1 and by
* `drop` in frame 3, which moves the clamp line during those holds only.
.subckt column vdd vdetcom rst smr int smp hi lo out outr vref vcl others=0 bright={i_photo} lift=0 drop=0
Iibn   0 ibn 1u
Xref   vref line_source r={line_r} c={line_c}
Vstep  vcl_raw 0 pwl(0 1.15
+ {1 * t_frame + 3u} 1.15 {1 * t_frame + 3u + 10n} {1.15 + lift}
+ {2 * t_frame - 10n} {1.15 + lift} {2 * t_frame} 1.15
+ {3 * t_frame + 3u} 1.15 {3 * t_frame + 3u + 10n} {1.15 + drop}
+ {4 * t_frame - 10n} {1.15 + drop} {4 * t_frame} 1.15)
Rcl    vcl_raw vcl {line_r}
Ccl    vcl 0 {line_c}
Vsref  vref vref_pin 0
Vscl   vcl  vcl_pin 0
Fref   vref 0 Vsref {others}
Fcl    vcl  0 Vscl {others}
Xdet   det   vdetcom detector idark=10n
Xblind blind vdetcom detector idark=10n scale=0.95
Iphoto vdetcom det pwl(0 {i_photo}
+ {3 * t_frame + t_light} {i_photo} {3 * t_frame + t_light + 10n} {bright}
+ {4 * t_frame + t_light} {bright} {4 * t_frame + t_light + 10n} {i_photo})
Xbus   out  cmpin  column_bus
Xbusr  outr cmpinr column_bus
Xchan vdd 0 ibn vref_pin vcl_pin blind det out outr cmpin cmpinr cmpout
+ rst smr int smp hi lo hi hi lo hi lo hi rendi_channel
.ends column

* Every column at 100 nA, against one column alone on the same lines
Xarray  vdd vdetcom rst smr int smp hi lo out_a outr_a vref_a vcl_a column others={columns - 1}
Xsingle vdd vdetcom rst smr int smp hi lo out_s outr_s vref_s vcl_s column others=0

* Every column at 3 uA in frame 3
Xband   vdd vdetcom rst smr int smp hi lo out_b outr_b vref_b vcl_b column others={columns - 1} bright={i_bright}

* One column alone, VCL up in the hold of frame 1 and down in that of frame 3
Xstep   vdd vdetcom rst smr int smp hi lo out_m outr_m vref_m vcl_m column lift={offset} drop={-offset}

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.csparam t_stop = {t_stop}

* The read-outs of columns with different lines and scenes are compared to
* within microvolts. At the default reltol of 1e-3 the integration error of a
* 0.45 V ramp reached 0.04 to 0.2 mV and changed with the time steps that
* another column's edges forced, so this bench runs ten times tighter.
.options reltol=1e-4

.control
set wr_vecnames
set wr_singlescale
save v(rst) v(int) v(smp) v(out_a) v(outr_a) v(out_s) v(outr_s) v(out_b) v(outr_b) v(out_m) v(outr_m)
+ v(vref_a) v(vcl_a) v(vref_s) v(vcl_s) v(vcl_b) v(vcl_m) @i.xband.iphoto[current]
+ v(xarray.blind) v(xsingle.blind) v(xband.blind) v(xstep.blind)
tran 10n $&t_stop 0 50n
rusage time tranpoints
let ctl_rst = v(rst)
let ctl_int = v(int)
let ctl_smp = v(smp)
let readout_array = v(out_a) - v(outr_a)
let readout_single = v(out_s) - v(outr_s)
let readout_band = v(out_b) - v(outr_b)
let readout_step = v(out_m) - v(outr_m)
let vref_array = v(vref_a)
let vcl_array = v(vcl_a)
let vref_single = v(vref_s)
let vcl_single = v(vcl_s)
let vcl_band = v(vcl_b)
let vcl_step = v(vcl_m)
let light_band = @i.xband.iphoto[current]
let blind_array = v(xarray.blind)
let blind_single = v(xsingle.blind)
let blind_band = v(xband.blind)
let blind_step = v(xstep.blind)
wrdata array.dat ctl_rst ctl_int ctl_smp readout_array readout_single readout_band readout_step
+ vref_array vcl_array vref_single vcl_single vcl_band vcl_step light_band
+ blind_array blind_single blind_band blind_step
.endc

.end
