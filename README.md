# RENDI

RENDI is a column readout channel for infrared photodiode arrays in SKY130. A shielded blind diode
sets the dark current, a cascoded nfet_01v8 mirror with a 6-bit trim copies it into the unit cell,
and the cell's subtraction pair removes it before a capacitive transimpedance integrator (CTIA). A
reset-level sample and a signal sample, two followers onto a two-line column bus, a StrongARM
comparator on the two lines and a SystemVerilog trim search complete the channel, whose read-out is
the signal less the reset level. It runs from 1.62 to 1.98 V over 0 to 70 C, and the dark current
left after trim is at most 2% of the detector's own. A real-number SystemVerilog model of the
channel, with its parameters taken from block simulations at each corner, carries the records too
long for transistors, and the control logic goes through the stock OpenROAD flow.

```
blind diode -> rendi_mirror (BDI loop, Mp, VCK, rendi_steer drivers) --X--> rendi_core (M1, MS + T0..T5, XMON, XMOF)
                                                                       | sinks I_blind x (168 + code) / 200 through XMON,
                                                                       | off groups drain into VCL through XMOF
detector ----------------------------------------------------------- DET
DET --INT--> SUM -> rendi_ctia (folded cascode, Cint 200 fF, RST, output clamp from VCL's divider, DET clamp to VCL) -> CTO
CTO -> rendi_sh (two TGs + half-size dummies, 2 pF each) -> HLDR (SMR), HLD (SMP)
HLD, HLDR -> rendi_buf (two-stage Miller, reset-level follower) -> OUT, OUTR -> column bus
column bus -> rendi_cmp (StrongARM, OUT against OUTR) -> CMPOUT -> rendi_ctrl (sequencer, SAR)
rendi_ctrl -> RST SMR INT SMP SUBEN CMPCLK T[5:0] -> sky130_fd_sc_hd buffers in rendi_channel
IBN -> rendi_bias -> VBN VBP VCN VCP
```

## Results

The figures below come from `signoff run signoff/rendi.toml` at tt, ss_cold and ff_hot, with each
row's mismatch samples, on commit 24eea65, and the core's rows from `signoff run
signoff/rendi_core.toml` on the same cells. Benches that hold the matched core simulate it from
its extracted layout (Magic's extraction with each group's units and each cascode's fingers merged,
every wiring capacitor kept), and every other block from its schematic; the source column says
which. signoff prints these rows as met "on the schematic" because the other blocks are schematics.
The one figure still open is the noise stretch row, which gates nothing and stands in
`signoff/pending` with its three recorded attempts and its reason term by term. The pending list
also holds what is not built yet: the largest line impedance for the reference buffers, which
needs a bench on the logic's own edges, the start-up at the dark current of 0 C, every block drawn
within the 50 um column pitch, the modes and the column converter.

| Row | Limit | Figure (worst corner) | Bench | Source |
|-----|-------|-----------------------|-------|--------|
| Residual at 10 nA after trim, every mismatch sample | 2% | 0.697% (ss_cold, sample 1); 0.019 to 0.697% over 24 samples | channel, 8 samples a corner | extracted core |
| Spread before trim (stretch, reported) | none | 4.85 to 6.20% over 24 samples | channel, 8 samples a corner | extracted core |
| Main function at tt: residual after the channel's own search | 2% | 0.052% (code 43) | channel, tt | extracted core |
| Main function at every corner | 2% | 0.052 to 0.118% (code 43 at every corner) | channel | extracted core |
| CTIA nonlinearity over a 0.7 V swing at 100 nA | 0.5% | 0.094% (ff_hot); 0.026% at tt | ctia_lin | extracted core |
| Detector bias change across the swing | 3 mV | 0.37 mV (ff_hot) | ctia_lin | extracted core |
| Hold droop of the read-out over 10 us, 0 C and 70 C | 1 mV | 0.0047 mV (ss_cold, 70 C) | sh_droop | schematic |
| Pedestal variation of the read-out, 0.45 to 1.15 V | 2 mV | 0.043 mV (ff_hot) | sh_ped | schematic |
| Channel power at tt | 110 uW | 84.2 uW from VDD, and 1.4 uW from VCL | channel, tt | extracted core |
| CTIA phase margin (reset, integration, hold, sample, swing's end, clamping 3 uA) | 60 deg | 63.1 deg (hold, ff_hot); 86.0 deg clamping (ss_cold) | ctia_stab | extracted core |
| Follower phase margins on the bus (signal, reset level) | 60 deg | 68.7 deg (signal, ff_hot); 88.9 deg (reset level) | buf_stab | schematic |
| Blind-diode loop margin, 0.5 to 2 pF, at 9.5 nA and with the blind diode on its temperature law (1.19 nA at 0 C to 260 nA at 70 C) | 60 deg | 73.5 deg (2 pF, 9.5 nA, ff_hot); 76.3 deg at 1.19 nA (2 pF, ss_cold) | bdi_stab | extracted core |
| Model against transistors, read-out over a shuffled 0 to 100 nA sweep | 2 mV | 0.27 mV (ff_hot); 0.12 mV at tt | model | model and extracted core |
| Residual at 0 and 70 C with the trim set at 27 C, detectors on their temperature law (stretch) | 3% | 1.44% (ss_cold); 0.77 to 1.44% | model | model |
| Logic bench around the model: failed checks | 0 | 0 | logic (Icarus) | RTL and model |
| Reset test in Icarus: unknown outputs | 0 | 0 | logic (Icarus) | RTL |
| OpenROAD flow of the logic: routing, antenna and DRC violations | 0 | 0 | flow | routed logic |
| Worst slack at the slow corner, 5% derate | 0 ns | 0.518 ns | flow | routed logic |
| Worst slack at the fast corner, 5% derate | 0 ns | 0.146 ns | flow | routed logic |
| Output noise, .noise plus kT/C estimate (stretch) | 400 uV | 735 to 1054 uV, unmet | noise | extracted core |
| Start-up settling inside the 2048-clock wait at 9.5 nA of blind current (project row), not reached within the wait at 0 C's dark current | 2048 us | 1226 us (ss_cold) | startup | extracted core |
| Restart with Mp off and the gate line empty, on the amplifier's start-up floor alone (project row) | 1000 ms | 93 ms (ss_cold) | restart | extracted core |
| Overshoot after a 1% step of the blind current (project row) | 5% | 0% at every corner | bdi_step | extracted core |
| Current left on DET with SUBEN low (project row) | 0.2% | 0.044% (ff_hot) | steer | extracted core |
| Read-out against the static CTO's fall (project row) | 0.5 mV | 0.046 mV (ss_cold) | ctia_lin | extracted core |
| First lit frame after a raw frame against the fourth (project row) | 0.2 mV | 0.025 mV (tt) | channel | extracted core |
| Frame after a 3 uA frame against the frame before (project row) | 0.2 mV | 0.055 mV (ff_hot); DET up to 134 mV above VREF in the bright frame | bright | extracted core |
| Read-out with VREF and VCL shared by 640 columns against one column, SMP open before INT closes (project row), not on the logic's own edges (below) | 0.05 mV | 0.0037 mV (ss_cold) | array | extracted core |
| Frame after all 640 columns saw 3 uA against the frame before (project row) | 0.2 mV | 0.052 mV (ss_cold) | array | extracted core |
| Read-out per mV of VCL's level in the previous hold (project row) | 0.5 uV/mV | 0.072 uV/mV (ff_hot) | array | extracted core |
| Decision offset of both followers, the bus and the comparator (project row) | 6 mV | 4.41 mV (tt, sample 6 of 16) | cmp, 16 samples | schematic |
| Control logic testbench with a stand-in comparator (project rows) | 0 | 0 failures, 0 unknown outputs | ctrl (Icarus) | RTL |
| Core's copy at codes 0, 32 and 63 (core's own row) | 1% | 0.166% (ss_cold) | core_copy, core configuration | extracted core (flat) |
| Core's DRC (KLayout deck and Magic), LVS and extraction | pass | pass, 189.5 x 143.5 um | core configuration | layout |

The array bench shares VREF and VCL, each 10 ohm and 100 pF from its buffer, among 640 columns that
run the same frames. It ends SMP's pulse 1 ns before INT rises, and its first row and the
read-out's dependence on VCL's level in the frame's own hold stand only with SMP open before INT
closes. The logic opens SMP and closes INT on one clock edge, and on those edges the read-out
depends on VCL's level at that edge far more, so that the first row fails at ff_hot on the same
lines (datasheet, section 2, from a run outside the project's benches). The datasheet therefore
sets no limit on the source resistance of the array's reference buffers.

The logic takes 8.0 uW at 1 MHz (tt Liberty, 0.2 toggles a clock on every net but the clock) on
3850 um2 of standard cells, beside the channel's 85.6 uW. `signoff run`'s fault check applies each
planted fault to a copy and requires its row to fail: the signal sample's switch drawn ten times
wider (pedestal row), its pfet gate on SMP (droop row), its pfet drawn with the regular threshold
(model row), the DET clamp back on VREF (array row), the output clamp's bias diode on VSS (bright
row), the search comparing with the wrong sign (logic bench) and one trim group wired to another's
cascode (the core's LVS). On commit 24eea65 the array row reads 1.44 to 1.49 mV with the DET clamp
on VREF, and the bright row 1.33 mV at ss_cold with the clamp's diode on VSS (0.15 and 0.10 mV at
tt and ff_hot, where the row is met). `.ci/run` prints its own CPU time at its end.

Runs too long for CI are recorded in `doc/records.rst` (mismatch over 32 samples a corner, the
channel from power-up, the steering variant, lit frames for 200 us after a raw frame, the model's
transfer over the 64 codes, its residual from 0 to 70 C, and its residual over dark currents from 1
to 300 nA) and `doc/crossings.rst` (every block's shortest benches at the crossings of the ranges).
Power-up, the steering variant, the transfer, the temperature record and the dark-current range
were run again on commit 24eea65, with the blind-diode amplifier's tail copied from the gate line,
and so was every bench that holds the mirror and the whole channel at the crossings (crossing
record, section 10). Lag and mismatch (records, sections 3 and 4) and sections 1 to 7 of the
crossing record were run on the release's cells and were not run again. The output noise record
is `doc/noise.rst` and the datasheet is `doc/datasheet.rst`.

## Use

Two commands do the whole set-up on a fresh machine:

| Command     | What it does |
|-------------|--------------|
| `make`      | installs the Python packages of `requirements.txt` into the `python3` that runs it, builds the control logic for co-simulation, draws the core and extracts it, and runs the channel bench at the typical corner, printing its figures |
| `make test` | runs what CI runs before sign-off: the measurement code's known-answer tests, the control logic's testbench and its bench around the model with the reset test, the co-simulation and model builds, the core's layout and its merged extraction |

`.ci/run` installs the Python packages in `requirements.txt` (NumPy, pytest, gdstk, Matplotlib), calls
`make test`, runs `signoff run` whole on every configuration in `signoff/` (the locked limits files
are included by them, not run), prints `signoff/pending` and its own CPU time, and fails on any
verdict other than SIGNOFF PASS or SIGNOFF OPEN.

The project needs these tools on the machine: ngspice (with d_cosim and Icarus Verilog's libvvp),
Icarus Verilog, Magic, netgen and KLayout, Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts
under `FLOW_HOME`, Python 3 with NumPy, pytest, gdstk and Matplotlib, the SKY130 PDK under
`PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification
and checks the drawn core (DRC, LVS, extraction). Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with
its reason.

Runs too long for CI are make targets, and their figures are recorded in `doc/records.rst` and
`doc/crossings.rst`.

| Command          | What it does |
|------------------|--------------|
| `make mismatch`  | the channel with its search over 32 fixed-seed mismatch samples at tt and ss_cold, with the statistics of the residual |
| `make powerup`   | the channel from a supply ramp through the full 2048-clock wait, at ss_cold and ff_hot |
| `make steering`  | three dark channels, codes alternating 31 and 32 and SUBEN low one frame in four, against each code's steady residual |
| `make lag`       | the channel with lit frames for 200 us after the raw frame |
| `make crossings` | every block's shortest benches at the four crossings of the ranges |
| `make transfer`  | the model's residual and search-frame output over the 64 codes, parameters from block runs at every corner |
| `make temperature` | the model's residual from 0 to 70 C with the trim searched at 27 C, at every corner |
| `make dark-range` | the residual from 1 to 300 nA of dark current at the code searched at 10 nA, model and core's DC currents, at every corner |
| `make plot-runs`, `make plots` | the model bench and sh_ped at every corner, then the datasheet's plots in `doc/` from these runs and the two model records |
| `make layout-png`| the picture of the core's layout in `doc/` (KLayout's Python module under `PYTHON_EXE`) |
| `make sizing`    | the gm/ID tables under `build/gmid` and every block's sizes and budget |

## Layout of the repository

| Folder      | Contents |
|-------------|----------|
| `cells/`    | one SPICE subcircuit a block, and the top `rendi_channel` |
| `benches/`  | ngspice decks, one a bench, and the bench models (detectors, reference lines, bus) |
| `layout/`   | the script that draws the matched core, and its picture script |
| `rtl/`      | `rendi_ctrl`, the frame sequencer and trim search |
| `model/`    | the real-number model of the channel and its testbench under `rendi_ctrl` |
| `tb/`       | the logic's testbenches (stand-in comparator, and around the model) and its co-simulation wrapper |
| `flow/`     | the OpenROAD flow script, design configuration and constraints of `rendi_ctrl` |
| `rendi/`    | gm/ID tables, sizing scripts, the measurement code that the benches call, the merge of the extracted core, the mismatch statistics, the model bench and its records, and the datasheet's plot script |
| `signoff/`  | the sign-off configurations of the channel and of the drawn core, their locked limits and the pending list |
| `runs/`     | configurations of the runs outside CI (crossings, long runs, model records) |
| `tests/`    | tests of the measurement code, planted faults (`faults/`), own inputs (`cases/`) |
| `doc/`      | datasheet, design review table, design notes, records of long runs, crossings and output noise, plots and layout picture |
