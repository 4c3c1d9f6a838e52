* RENDI integrator linearity: 100 nA ramp over the 1.15 to 0.45 V swing

.include models.spice
.include ../cells/rendi_channel.spice

* ---------------------------------------------------------------------------
* Frames
* ---------------------------------------------------------------------------
* RST, SMR and INT closed until 2 us, then a ramp, INT opening, one clock with both
* switches open and a 1 us sample. Cint runs from 174 to 227 fF over the
* corners, so the ramp takes 1.26 to 1.64 us to cross the swing. Five
* integration times run side by side. Linearity is taken on the shortest ramp
* that crosses the whole swing, so the window is set by the swing, and the
* held value on every frame that ends inside it.
.param t_rst = 2u
.param i_photo = 100n

Vrst rst 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst + 1n} 0)
Vsmr smr 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst + 1n} 0)

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
Vdd    vdd 0 {vdd}
Vdcom  vdetcom 0 1.45
Vhi    hi 0 {vdd}
Vlo    lo 0 0

* ---------------------------------------------------------------------------
* One integration time, held output preset low and high
* ---------------------------------------------------------------------------
* Code 42 (T5, T3, T1) trims the bench's blind diode. Every channel has its
* own bias current and reference.
.subckt linearity_frame vdd vdetcom rst smr hi lo t_int=1u
Vint int 0 pwl(0 {vdd} {t_rst + t_int} {vdd} {t_rst + t_int + 1n} 0)
Vsmp smp 0 pwl(0 0 {t_rst + t_int + 1u} 0 {t_rst + t_int + 1u + 1n} {vdd} {t_rst + t_int + 2u} {vdd} {t_rst + t_int + 2u + 1n} 0)

Iibn_lo   0 ibn_lo 1u
Xvref_lo  vref_lo line_source
Xvcl_lo   vcl_lo  line_source
Xdet_lo   det_lo vdetcom detector idark=10n
Xblind_lo blind_lo vdetcom detector idark=10n scale=0.95
Iphoto_lo vdetcom det_lo {i_photo}
Xbus_lo   out_lo cmpin_lo column_bus
Xbusr_lo  outr_lo cmpinr_lo column_bus
Xlo vdd 0 ibn_lo vref_lo vcl_lo blind_lo det_lo out_lo outr_lo cmpin_lo cmpinr_lo cmpout_lo
+ rst smr int smp hi lo lo hi lo hi lo hi rendi_channel

Iibn_hi   0 ibn_hi 1u
Xvref_hi  vref_hi line_source
Xvcl_hi   vcl_hi  line_source
Xdet_hi   det_hi vdetcom detector idark=10n
Xblind_hi blind_hi vdetcom detector idark=10n scale=0.95
Iphoto_hi vdetcom det_hi {i_photo}
Xbus_hi   out_hi cmpin_hi column_bus
Xbusr_hi  outr_hi cmpinr_hi column_bus
Xhi vdd 0 ibn_hi vref_hi vcl_hi blind_hi det_hi out_hi outr_hi cmpin_hi cmpinr_hi cmpout_hi
+ rst smr int smp hi lo lo hi lo hi lo hi rendi_channel
.ends linearity_frame

X1 vdd vdetcom rst smr hi lo linearity_frame t_int=1.15u
X2 vdd vdetcom rst smr hi lo linearity_frame t_int=1.35u
X3 vdd vdetcom rst smr hi lo linearity_frame t_int=1.55u
X4 vdd vdetcom rst smr hi lo linearity_frame t_int=1.75u
X5 vdd vdetcom rst smr hi lo linearity_frame t_int=1.95u

.ic v(x1.xlo.hld)=0.45 v(x2.xlo.hld)=0.45 v(x3.xlo.hld)=0.45 v(x4.xlo.hld)=0.45 v(x5.xlo.hld)=0.45
.ic v(x1.xhi.hld)=1.15 v(x2.xhi.hld)=1.15 v(x3.xhi.hld)=1.15 v(x4.xhi.hld)=1.15 v(x5.xhi.hld)=1.15

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
set wr_vecnames
set wr_singlescale
save v(rst) v(x1.int) v(x1.smp) v(x1.xlo.cto) v(x1.xlo.hld) v(x1.det_lo) v(x1.xhi.cto) v(x1.xhi.hld) v(x1.det_hi) v(x2.int) v(x2.smp) v(x2.xlo.cto) v(x2.xlo.hld) v(x2.det_lo) v(x2.xhi.cto) v(x2.xhi.hld) v(x2.det_hi) v(x3.int) v(x3.smp) v(x3.xlo.cto) v(x3.xlo.hld) v(x3.det_lo) v(x3.xhi.cto) v(x3.xhi.hld) v(x3.det_hi) v(x4.int) v(x4.smp) v(x4.xlo.cto) v(x4.xlo.hld) v(x4.det_lo) v(x4.xhi.cto) v(x4.xhi.hld) v(x4.det_hi) v(x5.int) v(x5.smp) v(x5.xlo.cto) v(x5.xlo.hld) v(x5.det_lo) v(x5.xhi.cto) v(x5.xhi.hld) v(x5.det_hi) v(smr) v(x1.xlo.hldr) v(x1.xhi.hldr) v(x2.xlo.hldr) v(x2.xhi.hldr) v(x3.xlo.hldr) v(x3.xhi.hldr) v(x4.xlo.hldr) v(x4.xhi.hldr) v(x5.xlo.hldr) v(x5.xhi.hldr)
tran 2n 6.9u 0 10n
let ctl_rst = v(rst)
let ctl_smr = v(smr)
let ctl_int_1 = v(x1.int)
let ctl_smp_1 = v(x1.smp)
let cto_1_lo = v(x1.xlo.cto)
let hld_1_lo = v(x1.xlo.hld)
let hldr_1_lo = v(x1.xlo.hldr)
let det_1_lo = v(x1.det_lo)
let cto_1_hi = v(x1.xhi.cto)
let hld_1_hi = v(x1.xhi.hld)
let hldr_1_hi = v(x1.xhi.hldr)
let det_1_hi = v(x1.det_hi)
let ctl_int_2 = v(x2.int)
let ctl_smp_2 = v(x2.smp)
let cto_2_lo = v(x2.xlo.cto)
let hld_2_lo = v(x2.xlo.hld)
let hldr_2_lo = v(x2.xlo.hldr)
let det_2_lo = v(x2.det_lo)
let cto_2_hi = v(x2.xhi.cto)
let hld_2_hi = v(x2.xhi.hld)
let hldr_2_hi = v(x2.xhi.hldr)
let det_2_hi = v(x2.det_hi)
let ctl_int_3 = v(x3.int)
let ctl_smp_3 = v(x3.smp)
let cto_3_lo = v(x3.xlo.cto)
let hld_3_lo = v(x3.xlo.hld)
let hldr_3_lo = v(x3.xlo.hldr)
let det_3_lo = v(x3.det_lo)
let cto_3_hi = v(x3.xhi.cto)
let hld_3_hi = v(x3.xhi.hld)
let hldr_3_hi = v(x3.xhi.hldr)
let det_3_hi = v(x3.det_hi)
let ctl_int_4 = v(x4.int)
let ctl_smp_4 = v(x4.smp)
let cto_4_lo = v(x4.xlo.cto)
let hld_4_lo = v(x4.xlo.hld)
let hldr_4_lo = v(x4.xlo.hldr)
let det_4_lo = v(x4.det_lo)
let cto_4_hi = v(x4.xhi.cto)
let hld_4_hi = v(x4.xhi.hld)
let hldr_4_hi = v(x4.xhi.hldr)
let det_4_hi = v(x4.det_hi)
let ctl_int_5 = v(x5.int)
let ctl_smp_5 = v(x5.smp)
let cto_5_lo = v(x5.xlo.cto)
let hld_5_lo = v(x5.xlo.hld)
let hldr_5_lo = v(x5.xlo.hldr)
let det_5_lo = v(x5.det_lo)
let cto_5_hi = v(x5.xhi.cto)
let hld_5_hi = v(x5.xhi.hld)
let hldr_5_hi = v(x5.xhi.hldr)
let det_5_hi = v(x5.det_hi)
wrdata ctia_lin.dat ctl_rst ctl_smr ctl_int_1 ctl_smp_1 cto_1_lo hld_1_lo hldr_1_lo det_1_lo cto_1_hi hld_1_hi hldr_1_hi det_1_hi ctl_int_2 ctl_smp_2 cto_2_lo hld_2_lo hldr_2_lo det_2_lo cto_2_hi hld_2_hi hldr_2_hi det_2_hi ctl_int_3 ctl_smp_3 cto_3_lo hld_3_lo hldr_3_lo det_3_lo cto_3_hi hld_3_hi hldr_3_hi det_3_hi ctl_int_4 ctl_smp_4 cto_4_lo hld_4_lo hldr_4_lo det_4_lo cto_4_hi hld_4_hi hldr_4_hi det_4_hi ctl_int_5 ctl_smp_5 cto_5_lo hld_5_lo hldr_5_lo det_5_lo cto_5_hi hld_5_hi hldr_5_hi det_5_hi
.endc
