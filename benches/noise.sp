* RENDI output noise estimate: .noise in the frame's own switch states plus reset and hold terms

.include models.spice
.include ../cells/rendi_channel.spice

* ---------------------------------------------------------------------------
* Integrating channel
* ---------------------------------------------------------------------------
* RST and SMP open, INT closed, code 42: the state in which INT opens. Iinj
* feeds the AC current that gives C_T and Cint, and is the input of every
* noise analysis. Rfix closes a DC loop around Cint, and Rhld and Rhldr give
* the open hold capacitors a level, for the operating point only (poles near
* 1 kHz and 80 Hz, all noiseless). Left floating, HLD doubles the operating
* point's time. Every copy holds its reset-level sample at Vrlevel.
Vdd    vdd 0 {vdd}
Vdcom  vdetcom 0 1.45
Vhi    hi 0 {vdd}
Vlo    lo 0 0
Vrlevel rlevel 0 1.15

Iibn_i   0 ibn_i 1u
Xvref_i  vref_i line_source
Xvcl_i   vcl_i  line_source
Xdet_i   det_i vdetcom detector idark=10n noisy=0
Xblind_i blind_i vdetcom detector idark=10n scale=0.95 noisy=0
Iinj_i   0 det_i dc 0 ac 1
Xbus_i   out_i cmpin_i column_bus
Xbusr_i  outr_i cmpinr_i column_bus
Rfix     xint.cto det_i 1g noisy=0
Rhld     xint.hld xint.cto 1g noisy=0
Rhldr    xint.hldr rlevel 1g noisy=0
Xint vdd 0 ibn_i vref_i vcl_i blind_i det_i out_i outr_i cmpin_i cmpinr_i cmpout_i
+ lo lo hi lo hi lo lo hi lo hi lo hi rendi_channel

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
Xbusr_s  outr_s cmpinr_s column_bus
Rsum     xsmp.cto xsmp.xctia.sum 1g noisy=0
Rhldr_s  xsmp.hldr rlevel 1g noisy=0
Xsmp vdd 0 ibn_s vref_s vcl_s blind_s det_s out_s outr_s cmpin_s cmpinr_s cmpout_s
+ lo lo lo hi hi lo lo hi lo hi lo hi rendi_channel

* ---------------------------------------------------------------------------
* Resetting channel
* ---------------------------------------------------------------------------
* RST, SMR and INT closed: the state in which the reset-level sample opens,
* a gate delay before the reset switch.
Iibn_r   0 ibn_r 1u
Xvref_r  vref_r line_source
Xvcl_r   vcl_r  line_source
Xdet_r   det_r vdetcom detector idark=10n noisy=0
Xblind_r blind_r vdetcom detector idark=10n scale=0.95 noisy=0
Xbus_r   out_r cmpin_r column_bus
Xbusr_r  outr_r cmpinr_r column_bus
Rhld_r   xres.hld xres.cto 1g noisy=0
Xres vdd 0 ibn_r vref_r vcl_r blind_r det_r out_r outr_r cmpin_r cmpinr_r cmpout_r
+ hi hi hi lo hi lo lo hi lo hi lo hi rendi_channel

* ---------------------------------------------------------------------------
* Holding channel
* ---------------------------------------------------------------------------
* INT, SMP and SMR open, so the followers drive the held values alone, the
* signal mid-swing through Rheld. RST is closed to keep the integrator out of
* saturation. The read-out is the difference of the two lines. Its VCL comes
* straight from the source, so that the DET clamp, 1.2 kohm at ss_cold, reaches
* an AC ground and adds only a conductance to DET's admittance. Behind the
* line's own 1 kohm and 10 pF, DET's capacitance read 3.7 pF at tt.
* Iside gives the DET side's own capacitance, with INT open and the clamp on.
Iibn_h   0 ibn_h 1u
Xvref_h  vref_h line_source
Xvcl_h   vcl_h  line_source r=1m
Xdet_h   det_h vdetcom detector idark=10n noisy=0
Xblind_h blind_h vdetcom detector idark=10n scale=0.95 noisy=0
Iside    0 det_h dc 0 ac 1
Xbus_h   out_h cmpin_h column_bus
Xbusr_h  outr_h cmpinr_h column_bus
Vheld    held 0 0.8
Rheld    xhold.hld held 1g noisy=0
Rhldr_h  xhold.hldr rlevel 1g noisy=0
Xhold vdd 0 ibn_h vref_h vcl_h blind_h det_h out_h outr_h cmpin_h cmpinr_h cmpout_h
+ hi lo lo lo hi lo lo hi lo hi lo hi rendi_channel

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
noise v(xres.hldr) iinj_i dec 10 1k 10g 1
setplot noise5
wrdata noise_reset.dat all
noise v(out_h, outr_h) iinj_i dec 10 1k 10g 1
setplot noise7
wrdata noise_hold.dat all
.endc
