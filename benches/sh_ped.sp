* RENDI sampled pedestal over the integrator's output swing

.include models.spice

* ---------------------------------------------------------------------------
* Frames
* ---------------------------------------------------------------------------
* Each 3.75 us frame holds RST and INT closed for 2 us, integrates for 0.5 us,
* opens INT and samples the static CTO for 1 us from 50 ns later. The reset
* level is sampled in the last 1 us of RST and opens a gate delay before the
* reset switch, as in the channel.
.param t_frame = 3.75u
.param t_rst   = 2u
.param t_int   = 0.5u
.param t_gap   = 50n
.param t_smp   = 1u
.param edge    = 5n

* Drop of CTO below its reset level in each frame, in an order that makes the
* held value jump both ways between samples
.param drop0 = 0.70
.param drop1 = 0.03
.param drop2 = 0.43
.param drop3 = 0.17
.param drop4 = 0.56
.param drop5 = 0.30

* The bench current of a frame gives its drop on the integration capacitance,
* less the detector's own dark current. The capacitance moves 13% over the
* corners, so it is calibrated on the first frame before the run.
.param idark = 10n
.param cint  = 200f
.param i0 = {drop0 * cint / t_int - idark}
.param i1 = {drop1 * cint / t_int - idark}
.param i2 = {drop2 * cint / t_int - idark}
.param i3 = {drop3 * cint / t_int - idark}
.param i4 = {drop4 * cint / t_int - idark}
.param i5 = {drop5 * cint / t_int - idark}
.csparam frame0_current = {drop0 * cint / t_int}

* ---------------------------------------------------------------------------
* Supplies, bias, controls
* ---------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
Iibn  0 ibn 1u
Xbias vdd 0 ibn vbn vbp vcn vcp rendi_bias
Xvref vref line_source
Xvcl  vcl  line_source
Vclk  cmpclk 0 0

Vrst  rst_in 0 pulse({vdd} 0 {t_rst} 1n 1n {t_frame - t_rst - 1n} {t_frame})
Vint  int_in 0 pulse({vdd} 0 {t_rst + t_int} 1n 1n {t_frame - t_rst - t_int - 1n} {t_frame})
Vsmp  smp_in 0 pulse(0 {vdd} {t_rst + t_int + t_gap} 1n 1n {t_smp - 1n} {t_frame})
Vsmr  smr_in 0 pulse(0 {vdd} {t_rst - 1u} 1n 1n {1u - 1n} {t_frame})
XBRST rst_in 0 0 vdd vdd rstd   sky130_fd_sc_hd__buf_2
XDRST rstd   0 0 vdd vdd rst    sky130_fd_sc_hd__dlygate4sd3_1
XBSMR smr_in 0 0 vdd vdd rsample sky130_fd_sc_hd__buf_2
XISMR rsample 0 0 vdd vdd rsampleb sky130_fd_sc_hd__inv_2
XIRST rst    0 0 vdd vdd rstb   sky130_fd_sc_hd__inv_2
XBINT int_in 0 0 vdd vdd int    sky130_fd_sc_hd__buf_2
XIINT int    0 0 vdd vdd intb   sky130_fd_sc_hd__inv_2
XBSMP smp_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
XISMP sample 0 0 vdd vdd sampleb sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------------------
* Detector and bench current
* ---------------------------------------------------------------------------
Vdcom vdetcom 0 1.45
Xdet  det vdetcom detector idark={idark}
Iph   vdetcom det pwl(
+ {0 * t_frame + t_rst} 0 {0 * t_frame + t_rst + edge} {i0} {0 * t_frame + t_rst + t_int} {i0} {0 * t_frame + t_rst + t_int + edge} 0
+ {1 * t_frame + t_rst} 0 {1 * t_frame + t_rst + edge} {i1} {1 * t_frame + t_rst + t_int} {i1} {1 * t_frame + t_rst + t_int + edge} 0
+ {2 * t_frame + t_rst} 0 {2 * t_frame + t_rst + edge} {i2} {2 * t_frame + t_rst + t_int} {i2} {2 * t_frame + t_rst + t_int + edge} 0
+ {3 * t_frame + t_rst} 0 {3 * t_frame + t_rst + edge} {i3} {3 * t_frame + t_rst + t_int} {i3} {3 * t_frame + t_rst + t_int + edge} 0
+ {4 * t_frame + t_rst} 0 {4 * t_frame + t_rst + edge} {i4} {4 * t_frame + t_rst + t_int} {i4} {4 * t_frame + t_rst + t_int + edge} 0
+ {5 * t_frame + t_rst} 0 {5 * t_frame + t_rst + edge} {i5} {5 * t_frame + t_rst + t_int} {i5} {5 * t_frame + t_rst + t_int + edge} 0)

* ---------------------------------------------------------------------------
* Integrator, sample-and-hold, buffer on the bus
* ---------------------------------------------------------------------------
Xctia vdd 0 det vref vcl cto rst rstb int intb vbn vbp vcn vcp rendi_ctia
Xsh   vdd 0 cto hold holdr sample sampleb rsample rsampleb rendi_sh
Xbuf  vdd 0 hold holdr out outr vbn vbp vcn vcp rendi_buf
Xbus  out far column_bus
Xbusr outr farr column_bus
Xcmp  vdd 0 far farr cmpclk cmpout rendi_cmp

* The reset-level sample starts at the reset level it holds in every later frame
.ic v(hold)=0.8 v(holdr)=1.15

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The first run integrates frame 0 alone and reads the ramp between 0.1 and
* 0.3 us after RST opens, while CTO is still high in its swing.
.control
set wr_vecnames
set wr_singlescale
save v(cto) v(hold) v(holdr) v(sample) v(rst)
tran 2n 2.35u 0 10n
meas tran upper find v(cto) at=2.1u
meas tran lower find v(cto) at=2.3u
let capacitance = frame0_current * 0.2u / (upper - lower)
print capacitance
alterparam cint = $&capacitance
reset
tran 2n 22.5u 0 10n
let cto = v(cto)
let hld = v(hold)
let hldr = v(holdr)
let smp = v(sample)
let ctl_rst = v(rst)
wrdata sh_ped.dat cto hld hldr smp ctl_rst
.endc

.end
