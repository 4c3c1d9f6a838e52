* RENDI output noise estimate: .noise in the frame's own switch states plus reset and hold terms

.include models.spice
.include ../cells/rendi_channel.spice

* ---------------------------------------------------------------------------
* Integrating channel
* ---------------------------------------------------------------------------
* RST and SMP open, INT closed, code 42: the state in which INT opens. Iinj
* feeds the AC current that gives C_T and Cint, and is the input of every
* noise analysis. Rfix closes a DC loop around Cint and Rhld gives the open
* hold capacitor a level, for the operating point only (poles near 1 kHz and
* 80 Hz, both noiseless). Left floating, HLD doubles the operating point's
* time.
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
Rfix     xint.cto det_i 1g noisy=0
Rhld     xint.hld xint.cto 1g noisy=0
Xint vdd 0 ibn_i vref_i vcl_i blind_i det_i out_i cmpin_i cmpout_i
+ lo hi lo hi lo lo hi lo hi lo hi rendi_channel

* ---------------------------------------------------------------------------
* Sampling channel
* ---------------------------------------------------------------------------
* RST and INT open, SMP closed: the state in which SMP opens. Rsum gives the
* isolated SUM its level (pole near 300 Hz, noiseless).
Iibn_s   0 ibn_s 1u
Xvref_s  vref_s line_source
Xvcl_s   vcl_s  line_source
Xdet_s   det_s vdetcom detector idark=10n noisy=0
Xblind_s blind_s vdetcom detector idark=10n scale=0.95 noisy=0
Xbus_s   out_s cmpin_s column_bus
Rsum     xsmp.cto xsmp.xctia.sum 1g noisy=0
Xsmp vdd 0 ibn_s vref_s vcl_s blind_s det_s out_s cmpin_s cmpout_s
+ lo lo hi hi lo lo hi lo hi lo hi rendi_channel

* ---------------------------------------------------------------------------
* Holding channel
* ---------------------------------------------------------------------------
* INT and SMP open, so the buffer drives the held value alone, here mid-swing
* through Rheld. RST is closed to keep the integrator out of saturation.
* Iside gives the DET side's own capacitance, with INT open and the clamp on.
Iibn_h   0 ibn_h 1u
Xvref_h  vref_h line_source
Xvcl_h   vcl_h  line_source
Xdet_h   det_h vdetcom detector idark=10n noisy=0
Xblind_h blind_h vdetcom detector idark=10n scale=0.95 noisy=0
Iside    0 det_h dc 0 ac 1
Xbus_h   out_h cmpin_h column_bus
Vheld    held 0 0.8
Rheld    xhold.hld held 1g noisy=0
Xhold vdd 0 ibn_h vref_h vcl_h blind_h det_h out_h cmpin_h cmpout_h
+ hi lo lo hi lo lo hi lo hi lo hi rendi_channel

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Every sweep shares one grid. wrdata all writes the noise plots' scale twice.
.control
set wr_vecnames
set wr_singlescale
ac dec 10 1k 10g
let sum = v(xint.xctia.sum)
let cto = v(xint.cto)
let det = v(det_i)
let det_hold = v(det_h)
wrdata noise_ac.dat sum cto det det_hold
noise v(det_i) iinj_i dec 10 1k 10g 1
setplot noise1
wrdata noise_det.dat all
noise v(xsmp.hld) iinj_i dec 10 1k 10g 1
setplot noise3
wrdata noise_smp.dat all
noise v(out_h) iinj_i dec 10 1k 10g 1
setplot noise5
wrdata noise_hold.dat all
.endc
