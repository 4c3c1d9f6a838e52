* RENDI channel from power-up: the full start-up wait, then the channel sequence

.include models.spice
.include ../cells/rendi_channel.spice
.include channel_body.spice

* ---------------------------------------------------------------------------
* Sequence
* ---------------------------------------------------------------------------
* Supplies ramp from 0 V in 10 us, so the operating point at time zero has
* every node near 0 V. The logic leaves reset at 2 us and holds RST, INT,
* SUBEN and code 32 for 2048 clocks, so every event of the channel bench comes
* about 2042 us later: the search, one raw frame and four lit frames. The
* logic's first clocks fall in the supply ramp, so events can move by a clock.
* The detector is lit in the 20 us RST after the raw frame, clear of it.
.param t_cal = 3u
.param t_raw_end = 2462u
.param t_lit = 2472u
.param i_photo = 100n
.param t_stop = 2512u

Vdd    vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Iibn   0 ibn dc 1u pwl(0 0 10u 1u)
Vdcom  vdetcom 0 dc 1.45 pwl(0 0 10u 1.45)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rendi_ctrl_powerup.vvp"]
