* RENDI channel in an array: shared VREF and VCL lines carrying 640 columns' current

.include models.spice
.include ../cells/rendi_channel.spice

* ---------------------------------------------------------------------------
* Frames
* ---------------------------------------------------------------------------
* The logic's frame: RST 2 us with the reset level sampled in its last 1 us,
* integration 1 us, one clock with INT and SMP
* open, SMP 1 us, then the next RST. Five frames at 100 nA, code 43.
.param t_frame = 5u
.param i_photo = 100n
.param columns = 640
.param t_stop  = 28.6u

Vdd   vdd 0 {vdd}
Vdcom vdetcom 0 1.45
Vhi   hi 0 {vdd}
Vlo   lo 0 0
Vrst  rst 0 pulse({vdd} 0 2u 1n 1n {t_frame - 2u - 1n} {t_frame})
Vsmr  smr 0 pulse(0 {vdd} 1u 1n 1n {1u - 2n} {t_frame})
Vint  int 0 pulse({vdd} 0 3u 1n 1n {t_frame - 3u - 1n} {t_frame})
Vsmp  smp 0 pulse(0 {vdd} 4u 1n 1n {t_frame - 4u - 2n} {t_frame})

* ---------------------------------------------------------------------------
* One channel on lines of its own, or on lines shared by the array
* ---------------------------------------------------------------------------
* Each line comes from an on-chip reference buffer, 10 ohm with 100 pF. In the
* array the line also carries the other 639 columns, which run the same frames,
* so a current-controlled source draws 639 times this channel's current.
.subckt column vdd vdetcom rst smr int smp hi lo out outr vref vcl others=0
Iibn   0 ibn 1u
Xref   vref line_source r=10 c=100p
Xcl    vcl  line_source r=10 c=100p
Vsref  vref vref_pin 0
Vscl   vcl  vcl_pin 0
Fref   vref 0 Vsref {others}
Fcl    vcl  0 Vscl {others}
Xdet   det   vdetcom detector idark=10n
Xblind blind vdetcom detector idark=10n scale=0.95
Iphoto vdetcom det {i_photo}
Xbus   out  cmpin  column_bus
Xbusr  outr cmpinr column_bus
Xchan vdd 0 ibn vref_pin vcl_pin blind det out outr cmpin cmpinr cmpout
+ rst smr int smp hi lo hi hi lo hi lo hi rendi_channel
.ends column

Xarray  vdd vdetcom rst smr int smp hi lo out_a outr_a vref_a vcl_a column others={columns - 1}
Xsingle vdd vdetcom rst smr int smp hi lo out_s outr_s vref_s vcl_s column others=0

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.csparam t_stop = {t_stop}

.control
set wr_vecnames
set wr_singlescale
save v(smp) v(out_a) v(outr_a) v(out_s) v(outr_s) v(vref_a) v(vcl_a) v(vref_s) v(vcl_s)
tran 10n $&t_stop 0 50n
let ctl_smp = v(smp)
let readout_array = v(out_a) - v(outr_a)
let readout_single = v(out_s) - v(outr_s)
let vref_array = v(vref_a)
let vcl_array = v(vcl_a)
let vref_single = v(vref_s)
let vcl_single = v(vcl_s)
wrdata array.dat ctl_smp readout_array readout_single vref_array vcl_array vref_single vcl_single
.endc

.end
