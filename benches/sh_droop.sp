* RENDI hold droop: read-outs of 0.45 and 1.15 V held for 10 us against the opposite input

.include models.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* Both samples are closed from the start, so the operating point has sampled
* the reset level of 1.15 V. The reset-level sample opens at 50 ns, each CTO
* moves to its signal level at 0.1 us, SMP opens at 1.1 us and CTO moves to
* the other extreme at 1.3 us, so the open switches see the whole swing. The
* read-out is the signal sample less the reset-level sample.
.param t_reset = 50n
.param t_level = 0.1u
.param t_open  = 1.1u
.param t_swap  = 1.3u
.param edge    = 20n

* ---------------------------------------------------------------------------
* Supplies, bias, controls
* ---------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
Iibn  0 ibn 1u
Xbias vdd 0 ibn vbn vbp vcn vcp rendi_bias
Vclk  cmpclk 0 0

Vsmp  sample_in 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 1n} 0)
XBSMP sample_in 0 0 vdd vdd sample  sky130_fd_sc_hd__buf_2
XISMP sample    0 0 vdd vdd sampleb sky130_fd_sc_hd__inv_2
Vsmr  rsample_in 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset + 1n} 0)
XBSMR rsample_in 0 0 vdd vdd rsample  sky130_fd_sc_hd__buf_2
XISMR rsample    0 0 vdd vdd rsampleb sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------------------
* Copy held at 0.45 V
* ---------------------------------------------------------------------------
Vlo    source_lo 0 pwl(0 1.15 {t_level} 1.15 {t_level + edge} 0.45 {t_swap} 0.45 {t_swap + edge} 1.15)
Rlo    source_lo cto_lo 10k
Xsh_lo vdd 0 cto_lo hold_lo holdr_lo sample sampleb rsample rsampleb rendi_sh
Xbf_lo vdd 0 hold_lo holdr_lo out_lo outr_lo vbn vbp vcn vcp rendi_buf
Xbs_lo out_lo far_lo column_bus
Xbr_lo outr_lo farr_lo column_bus
Xcp_lo vdd 0 far_lo farr_lo cmpclk cmpout_lo rendi_cmp

* ---------------------------------------------------------------------------
* Copy held at 1.15 V
* ---------------------------------------------------------------------------
Vhi    source_hi 0 pwl(0 1.15 {t_swap} 1.15 {t_swap + edge} 0.45)
Rhi    source_hi cto_hi 10k
Xsh_hi vdd 0 cto_hi hold_hi holdr_hi sample sampleb rsample rsampleb rendi_sh
Xbf_hi vdd 0 hold_hi holdr_hi out_hi outr_hi vbn vbp vcn vcp rendi_buf
Xbs_hi out_hi far_hi column_bus
Xbr_hi outr_hi farr_hi column_bus
Xcp_hi vdd 0 far_hi farr_hi cmpclk cmpout_hi rendi_cmp

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
set wr_vecnames
set wr_singlescale
save v(sample) v(hold_lo) v(hold_hi) v(holdr_lo) v(holdr_hi)
tran 2n 11.5u 0 20n
let smp = v(sample)
let hld_lo = v(hold_lo) - v(holdr_lo)
let hld_hi = v(hold_hi) - v(holdr_hi)
wrdata sh_droop.dat smp hld_lo hld_hi
.endc

.end
