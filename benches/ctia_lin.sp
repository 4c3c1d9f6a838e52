* RENDI integrator linearity: 100 nA ramp over the 1.15 to 0.45 V swing

.include models.spice
.include ../cells/rendi_channel.spice

* ---------------------------------------------------------------------------
* Frame
* ---------------------------------------------------------------------------
* RST and INT closed until 2 us, then a 1.7 us ramp, INT opening, one clock
* with both switches open and a 1 us sample. The ramp crosses the whole swing
* at every corner (Cint from 174 to 227 fF), so the window is set by the swing.
.param t_rst = 2u
.param t_int = 3.7u
.param t_smp = 4.7u
.param t_hold = 5.7u
.param i_photo = 100n

Vrst rst 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst + 1n} 0)
Vint int 0 pwl(0 {vdd} {t_int} {vdd} {t_int + 1n} 0)
Vsmp smp 0 pwl(0 0 {t_smp} 0 {t_smp + 1n} {vdd} {t_hold} {vdd} {t_hold + 1n} 0)
Vsub suben 0 {vdd}
Vclk cmpclk 0 0

* Code 42 (T5, T3, T1) trims the bench's blind diode
Vhi  hi 0 {vdd}
Vlo  lo 0 0

* ---------------------------------------------------------------------------
* Supplies, references, detectors
* ---------------------------------------------------------------------------
Vdd    vdd 0 {vdd}
Iibn   0 ibn 1u
Xvref  vref vref_source
Vdcom  vdetcom 0 1.45

* Two channels, the held output preset low in one and high in the other
Xdet_lo   det_lo vdetcom detector idark=10n
Xblind_lo blind_lo vdetcom detector idark=10n scale=0.95
Iph_lo    vdetcom det_lo {i_photo}
Xbus_lo   out_lo cmpin_lo column_bus
Xlo vdd 0 ibn vref blind_lo det_lo out_lo cmpin_lo cmpout_lo
+ rst int smp suben cmpclk lo hi lo hi lo hi rendi_channel

Xdet_hi   det_hi vdetcom detector idark=10n
Xblind_hi blind_hi vdetcom detector idark=10n scale=0.95
Iph_hi    vdetcom det_hi {i_photo}
Xbus_hi   out_hi cmpin_hi column_bus
Xhi vdd 0 ibn vref blind_hi det_hi out_hi cmpin_hi cmpout_hi
+ rst int smp suben cmpclk lo hi lo hi lo hi rendi_channel

.ic v(xlo.hld)=0.45 v(xhi.hld)=1.15

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
set wr_vecnames
set wr_singlescale
save v(xlo.cto) v(xlo.hld) v(det_lo) v(xhi.cto) v(xhi.hld) v(det_hi) v(rst) v(int) v(smp)
tran 2n 6.5u 0 10n
let cto_lo = v(xlo.cto)
let hld_lo = v(xlo.hld)
let cto_hi = v(xhi.cto)
let hld_hi = v(xhi.hld)
let det_lo = v(det_lo)
let det_hi = v(det_hi)
let ctl_rst = v(rst)
let ctl_int = v(int)
let ctl_smp = v(smp)
wrdata ctia_lin.dat cto_lo hld_lo det_lo cto_hi hld_hi det_hi ctl_rst ctl_int ctl_smp
.endc
