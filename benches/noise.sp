* RENDI output noise estimate: .noise of a lit frame plus reset and hold terms

.include models.spice
.include ../cells/rendi_channel.spice

* ---------------------------------------------------------------------------
* Integrating channel
* ---------------------------------------------------------------------------
* RST open, INT and SMP closed, code 42. Rfix closes a DC loop from the bus
* back to the cell node for the operating point only (its pole is near 1 kHz
* with Cint, and it is noiseless). Iinj feeds the AC current that gives C_T
* and Cint, and is the input of the noise analysis.
Vdd    vdd 0 {vdd}
Vdcom  vdetcom 0 1.45
Vhi    hi 0 {vdd}
Vlo    lo 0 0

Iibn_i   0 ibn_i 1u
Xvref_i  vref_i line_source
Xvcl_i   vcl_i  line_source
Xdet_i   det_i vdetcom detector idark=10n noisy=0
Xblind_i blind_i vdetcom detector idark=10n scale=0.95 noisy=0
Iinj_i   0 det_i dc 0 ac 1
Xbus_i   out_i cmpin_i column_bus
Xbusr_i  outr_i cmpinr_i column_bus
Rfix     out_i det_i 1g noisy=0
Xint vdd 0 ibn_i vref_i vcl_i blind_i det_i out_i outr_i cmpin_i cmpinr_i cmpout_i
+ lo lo hi hi hi lo lo hi lo hi lo hi rendi_channel

* ---------------------------------------------------------------------------
* Holding channel
* ---------------------------------------------------------------------------
* INT and SMP open, so the buffer drives the held value alone. RST is closed
* to keep the integrator out of saturation.
Iibn_h   0 ibn_h 1u
Xvref_h  vref_h line_source
Xvcl_h   vcl_h  line_source
Xdet_h   det_h vdetcom detector idark=10n noisy=0
Xblind_h blind_h vdetcom detector idark=10n scale=0.95 noisy=0
Xbus_h   out_h cmpin_h column_bus
Xbusr_h  outr_h cmpinr_h column_bus
Xhold vdd 0 ibn_h vref_h vcl_h blind_h det_h out_h outr_h cmpin_h cmpinr_h cmpout_h
+ hi lo lo lo hi lo lo hi lo hi lo hi rendi_channel
.ic v(xhold.hld)=0.8

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
set wr_vecnames
set wr_singlescale
ac dec 10 10k 1meg
let sum = v(xint.xctia.sum)
let cto = v(xint.cto)
wrdata noise_ac.dat sum cto
noise v(xint.cto) iinj_i dec 20 1k 100meg 1
setplot noise1
unset wr_singlescale
wrdata noise_int.dat all
set wr_singlescale
noise v(out_h) iinj_i dec 20 1k 100meg
setplot noise3
wrdata noise_hold.dat onoise_spectrum
.endc
