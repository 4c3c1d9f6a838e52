* RENDI signal and reset-level followers: loop gain on the column bus

.include models.spice

* Held signal level, 0.8 V mid-swing by default, and the reset level
.param level = 0.8
.param reset_level = 1.15

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
Iibn  0 ibn 1u
Xbias vdd 0 ibn vbn vbp vcn vcp rendi_bias
Vclk  cmpclk 0 0

* ---------------------------------------------------------------------------
* Followers on their lines with the comparator at the far ends
* ---------------------------------------------------------------------------
* Each follower tracks its held node, so its loop gain is
* v(out) / (v(hold) - v(out)). One copy injects into the signal follower, the
* other into the reset-level follower.
Vin_s   source_s 0 dc {level} ac 1
Rin_s   source_s hold_s 10k
Vrin_s  sourcer_s 0 dc {reset_level}
Rrin_s  sourcer_s holdr_s 10k
Xbuf_s  vdd 0 hold_s holdr_s out_s outr_s vbn vbp vcn vcp rendi_buf
Xbus_s  out_s far_s column_bus
Xbusr_s outr_s farr_s column_bus
Xcmp_s  vdd 0 far_s farr_s cmpclk cmpout_s rendi_cmp

Vin_r   source_r 0 dc {level}
Rin_r   source_r hold_r 10k
Vrin_r  sourcer_r 0 dc {reset_level} ac 1
Rrin_r  sourcer_r holdr_r 10k
Xbuf_r  vdd 0 hold_r holdr_r out_r outr_r vbn vbp vcn vcp rendi_buf
Xbus_r  out_r far_r column_bus
Xbusr_r outr_r farr_r column_bus
Xcmp_r  vdd 0 far_r farr_r cmpclk cmpout_r rendi_cmp

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
save v(hold_s) v(out_s) v(holdr_r) v(outr_r)
ac dec 20 1 2g
let inj_bus = v(hold_s)
let fb_bus  = v(out_s)
let inj_reset = v(holdr_r)
let fb_reset  = v(outr_r)
set wr_vecnames
set wr_singlescale
wrdata buf_stab.dat inj_bus fb_bus inj_reset fb_reset
.endc

.end
