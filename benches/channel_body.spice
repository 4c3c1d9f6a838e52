* ---------------------------------------------------------------------------
* channel_body.spice  channel, detectors, bus and co-simulated logic
* ---------------------------------------------------------------------------

* The deck that includes this gives i_photo, t_lit, t_cal, t_raw_end and
* t_stop, the supply vdd, the bias current into ibn, the detector common
* vdetcom and the d_cosim model named control.

Xvref  vref line_source
Xvcl   vcl  line_source

* Detectors
Xdet   det vdetcom detector idark=10n
Xblind blind vdetcom detector idark=10n scale=0.95
Iphoto vdetcom det pwl(0 0 {t_lit} 0 {t_lit + 10n} {i_photo})

* Column bus, the signal line and the reset-level line
Xbus   out cmpin column_bus
Xbusr  outr cmpinr column_bus

* Channel
Xchan vdd 0 ibn vref vcl blind det out outr cmpin cmpinr cmpout
+ rst smr int smp suben cmpclk t0 t1 t2 t3 t4 t5 rendi_channel

* ---------------------------------------------------------------------------
* Control logic in d_cosim
* ---------------------------------------------------------------------------
* The clock reaches only the logic, so it is a digital source, rising at 0.5 us
* and every 1 us after. As an analog source with a kit receiver, its edges set
* 85% of the bench's time points, while no analog node sees them.
Vclkc  clk_cntl 0 0.5
Aclk   clk_cntl d_clk logic_clock
.model logic_clock d_osc cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0
Vrstn  rstn_a 0 pwl(0 0 2u 0 2.001u {vdd})
Vcal   cal_a  0 pwl(0 0 {t_cal} 0 {t_cal + 1n} {vdd})
Vraw   raw_a  0 pwl(0 0 {t_cal + 47u} 0 {t_cal + 47.001u} {vdd} {t_raw_end} {vdd} {t_raw_end + 1n} 0)
Vlow   low_a  0 0

Aadc [rstn_a cmpout cal_a raw_a low_a low_a low_a low_a low_a low_a low_a]
+ [d_rstn d_cmp d_cal d_raw d_load d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] to_logic
Alogic [d_clk d_rstn d_cmp d_cal d_raw d_load d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [d_rst d_smr d_int d_smp d_suben d_cmpclk d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_busy] control
Adac [d_rst d_smr d_int d_smp d_suben d_cmpclk d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_busy]
+ [rst smr int smp suben cmpclk t5 t4 t3 t2 t1 t0 busy] from_logic

* One threshold, so the logic never sees an unknown level and a double edge
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.csparam t_stop = {t_stop}

.control
set wr_vecnames
set wr_singlescale
save v(xchan.cto) v(xchan.hld) v(det) v(out) v(vdd) v(rst) v(int) v(smp) v(suben) v(cmpclk) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vdd)
tran 20n $&t_stop 0 200n
rusage time tranpoints traniter
let cto = v(xchan.cto)
let hld = v(xchan.hld)
let det = v(det)
let out = v(out)
let supply = v(vdd)
let ctl_rst = v(rst)
let ctl_int = v(int)
let ctl_smp = v(smp)
let ctl_suben = v(suben)
let ctl_cmpclk = v(cmpclk)
let code = (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3) + 16 * v(t4) + 32 * v(t5)) / vecmax(v(vdd))
let ivdd = -i(vdd)
wrdata channel.dat cto hld det out supply ctl_rst ctl_int ctl_smp ctl_suben ctl_cmpclk code ivdd
.endc
