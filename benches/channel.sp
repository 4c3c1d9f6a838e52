* RENDI channel: trim search, trimmed and raw dark frames, lit frames

.include models.spice
.include ../cells/rendi_channel.spice
.include channel_body.spice

* ---------------------------------------------------------------------------
* Sequence
* ---------------------------------------------------------------------------
* With an 8-clock start-up wait the search runs from 12 to 416 us, its last
* (verify) frame integrating at the final code from 360 to 410 us. RAW is
* held high until 420 us, so exactly one raw frame follows, integrating from
* 418 to 423 us. The detector is lit from 424 us, in the 20 us RST that
* follows the raw frame, and four lit frames integrate from 445.6 us on.
.param t_cal = 3u
.param t_raw_end = 420u
.param t_lit = 424u
.param i_photo = 100n
.param t_stop = 464u

Vdd    vdd 0 {vdd}
Iibn   0 ibn 1u
Vdcom  vdetcom 0 1.45
* The reset-level sample starts at the reset level that it holds in every
* later frame. Floating at its operating point instead, it first slewed its
* follower by 0.6 V, and the solver stepped back across a clock edge, which
* the co-simulation can't follow.
.ic v(xchan.hldr)=1.15

.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rendi_ctrl.vvp"]
