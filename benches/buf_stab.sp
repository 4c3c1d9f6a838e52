* RENDI hold buffer loop gain on the column bus

.include models.spice

* Held level, 0.8 V mid-swing by default
.param level = 0.8

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
Iibn  0 ibn 1u
Xbias vdd 0 ibn vbn vbp vcn vcp rendi_bias
Xvref vref line_source
Vclk  cmpclk 0 0

* ---------------------------------------------------------------------------
* Buffer on the bus with the comparator at the far end
* ---------------------------------------------------------------------------
* The buffer follows HLD, so the loop gain is v(out) / (v(hold) - v(out)).
Vin   source 0 dc {level} ac 1
Rin   source hold 10k
Xbuf  vdd 0 hold out vbn vbp vcn vcp rendi_buf
Xbus  out far column_bus
Xcmp  vdd 0 far vref cmpclk cmpout rendi_cmp

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
save v(hold) v(out)
ac dec 20 1 2g
let inj_bus = v(hold)
let fb_bus  = v(out)
set wr_vecnames
set wr_singlescale
wrdata buf_stab.dat inj_bus fb_bus
.endc

.end
