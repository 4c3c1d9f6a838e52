* RENDI steering: dark frames alternating codes 31 and 32, SUBEN low one frame in four

.include models.spice
.include ../cells/rendi_channel.spice

* ---------------------------------------------------------------------------
* Sequence
* ---------------------------------------------------------------------------
* One 189 us cycle repeats the logic's frames: a 20 us RST after the raw frame
* with SUBEN rising one clock in, then dark frames of 50 us at codes 32, 31 and
* 32 (2 us RST), then a raw frame of 5 us with SUBEN low. Every step of the
* code moves all six bits. Channel a runs the sequence, channels b and c hold
* codes 31 and 32 with SUBEN high and give each code's steady residual.
.param cycle = 189u

Vdd  vdd 0 {vdd}
Vrst rst 0 pwl(0 {vdd} 20u {vdd} 20.001u 0 72u 0 72.001u {vdd} 74u {vdd} 74.001u 0 126u 0 126.001u {vdd}
+ 128u {vdd} 128.001u 0 180u 0 180.001u {vdd} 182u {vdd} 182.001u 0 188.999u 0 {cycle} {vdd}) r=0
Vint int 0 pwl(0 {vdd} 70u {vdd} 70.001u 0 72u 0 72.001u {vdd} 124u {vdd} 124.001u 0 126u 0 126.001u {vdd}
+ 178u {vdd} 178.001u 0 180u 0 180.001u {vdd} 187u {vdd} 187.001u 0 188.999u 0 {cycle} {vdd}) r=0
Vsmr smr 0 pwl(0 0 19u 0 19.001u {vdd} 20u {vdd} 20.001u 0 73u 0 73.001u {vdd} 74u {vdd} 74.001u 0 127u 0 127.001u {vdd}
+ 128u {vdd} 128.001u 0 181u 0 181.001u {vdd} 182u {vdd} 182.001u 0 {cycle} 0) r=0
Vsmp smp 0 pwl(0 0 71u 0 71.001u {vdd} 71.999u {vdd} 72u 0 125u 0 125.001u {vdd} 125.999u {vdd} 126u 0
+ 179u 0 179.001u {vdd} 179.999u {vdd} 180u 0 188u 0 188.001u {vdd} 188.998u {vdd} 188.999u 0 {cycle} 0) r=0
Vsub suben_a 0 pwl(0 0 1u 0 1.001u {vdd} 181u {vdd} 181.001u 0 {cycle} 0) r=0
Vmsb msb_a 0 pwl(0 0 1u 0 1.001u {vdd} 73u {vdd} 73.001u 0 127u 0 127.001u {vdd} 181u {vdd} 181.001u 0 {cycle} 0) r=0
Vlsb lsb_a 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 73u 0 73.001u {vdd} 127u {vdd} 127.001u 0 181u 0 181.001u {vdd} {cycle} {vdd}) r=0
Vhi  hi 0 {vdd}
Vlo  lo 0 0
Vdcom vdetcom 0 1.45

* ---------------------------------------------------------------------------
* Dark channel with its own bias, reference, detectors and bus
* ---------------------------------------------------------------------------
.subckt dark_channel vdd vdetcom rst smr int smp suben t0 t1 t2 t3 t4 t5
Iibn   0 ibn 1u
Xvref  vref line_source
Xvcl   vcl  line_source
Xdet   det vdetcom detector idark=10n
Xblind blind vdetcom detector idark=10n scale=0.95
Xbus   out cmpin column_bus
Xbusr  outr cmpinr column_bus
Xchan  vdd 0 ibn vref vcl blind det out outr cmpin cmpinr cmpout
+ rst smr int smp suben lo t0 t1 t2 t3 t4 t5 rendi_channel
Vlo    lo 0 0
.ends dark_channel

Xa vdd vdetcom rst smr int smp suben_a lsb_a lsb_a lsb_a lsb_a lsb_a msb_a dark_channel
Xb vdd vdetcom rst smr int smp hi hi hi hi hi hi lo dark_channel
Xc vdd vdetcom rst smr int smp hi lo lo lo lo lo hi dark_channel

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
set wr_vecnames
set wr_singlescale
save v(hi) v(rst) v(int) v(suben_a) v(msb_a) v(lsb_a) v(xa.xchan.cto) v(xb.xchan.cto) v(xc.xchan.cto)
tran 20n 567u 0 200n
rusage time tranpoints traniter
let ctl_rst = v(rst)
let ctl_int = v(int)
let ctl_suben = v(suben_a)
let code = (32 * v(msb_a) + 31 * v(lsb_a)) / v(hi)
let cto_a = v(xa.xchan.cto)
let cto_31 = v(xb.xchan.cto)
let cto_32 = v(xc.xchan.cto)
wrdata steering.dat ctl_rst ctl_int ctl_suben code cto_a cto_31 cto_32
.endc
