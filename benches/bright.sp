* RENDI bright frame: 3 uA for one frame between frames of 100 nA

.include models.spice
.include ../cells/rendi_channel.spice
.include model_frames.spice

* ---------------------------------------------------------------------------
* Frames
* ---------------------------------------------------------------------------
* Each 5 us frame holds RST and INT for 2 us with SMR in RST's last 1 us,
* integrates for 1 us, opens INT, waits one clock and samples for 1 us, as the
* logic runs it. RST rises as SMP falls. Frames 0 to 2 run at 100 nA, frame 3 at 3 uA (thirty times the
* nominal swing) and frame 4 at 100 nA again. The current changes 0.3 us into
* RST, clear of its edges. The run starts from an operating point, and the
* core's drains settle into the frame pattern only after two frames, so frame
* 2 is the first that serves as the one before. Each frame's read-out, the
* signal sample less the reset-level sample, is read 0.9 us after SMP falls.
.param t_frame = 5u
.param t_rst   = 2u
.param t_int   = 1u
.param edge    = 1n
.param i_dim   = 100n
.param i_bright = 3u
.param t_light = 0.3u
.param law = 0

Vsub   suben 0 {vdd}
Vrst   rst 0 pwl(
+ 0 {vdd} {t_rst} {vdd} {t_rst + edge} 0
+ {1 * t_frame} 0 {1 * t_frame + edge} {vdd} {1 * t_frame + t_rst} {vdd} {1 * t_frame + t_rst + edge} 0
+ {2 * t_frame} 0 {2 * t_frame + edge} {vdd} {2 * t_frame + t_rst} {vdd} {2 * t_frame + t_rst + edge} 0
+ {3 * t_frame} 0 {3 * t_frame + edge} {vdd} {3 * t_frame + t_rst} {vdd} {3 * t_frame + t_rst + edge} 0
+ {4 * t_frame} 0 {4 * t_frame + edge} {vdd} {4 * t_frame + t_rst} {vdd} {4 * t_frame + t_rst + edge} 0
+ {5 * t_frame} 0 {5 * t_frame + edge} {vdd})
Vint   int 0 pwl(
+ 0 {vdd} {t_rst + t_int} {vdd} {t_rst + t_int + edge} 0
+ {1 * t_frame} 0 {1 * t_frame + edge} {vdd} {1 * t_frame + t_rst + t_int} {vdd} {1 * t_frame + t_rst + t_int + edge} 0
+ {2 * t_frame} 0 {2 * t_frame + edge} {vdd} {2 * t_frame + t_rst + t_int} {vdd} {2 * t_frame + t_rst + t_int + edge} 0
+ {3 * t_frame} 0 {3 * t_frame + edge} {vdd} {3 * t_frame + t_rst + t_int} {vdd} {3 * t_frame + t_rst + t_int + edge} 0
+ {4 * t_frame} 0 {4 * t_frame + edge} {vdd} {4 * t_frame + t_rst + t_int} {vdd} {4 * t_frame + t_rst + t_int + edge} 0
+ {5 * t_frame} 0 {5 * t_frame + edge} {vdd})
Vsmr   smr 0 pulse(0 {vdd} {t_rst - 1u} {edge} {edge} {1u - edge} {t_frame})
Vsmp   smp 0 pulse(0 {vdd} {t_rst + t_int + 1u} {edge} {edge} {1u - edge} {t_frame})
Iphoto vdetcom det pwl(0 {i_dim}
+ {3 * t_frame + t_light} {i_dim} {3 * t_frame + t_light + 10n} {i_bright}
+ {4 * t_frame + t_light} {i_bright} {4 * t_frame + t_light + 10n} {i_dim})

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
set wr_vecnames
set wr_singlescale
save v(rst) v(int) v(smp) v(xchan.cto) v(xchan.hld) v(xchan.hldr) v(out) v(outr) v(det) v(vref) @iphoto[current]
tran 20n 28.7u 0 50n
rusage time tranpoints
let ctl_rst = v(rst)
let ctl_int = v(int)
let ctl_smp = v(smp)
let light = @iphoto[current]
let cto = v(xchan.cto)
let hld = v(xchan.hld) - v(xchan.hldr)
let bus = v(out) - v(outr)
let det = v(det)
let ref = v(vref)
wrdata bright.dat ctl_rst ctl_int ctl_smp light cto hld bus det ref
.endc

.end
