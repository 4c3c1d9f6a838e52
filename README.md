# RENDI

RENDI is a column readout channel for infrared photodiode arrays in SKY130. A shielded blind diode
sets the dark current, a cascoded nfet_01v8 mirror with a 6-bit trim copies it into the unit cell,
and the cell's subtraction pair removes it before a capacitive transimpedance integrator (CTIA). A
sample-and-hold, a buffer on the column bus, a StrongARM comparator and a SystemVerilog trim search
complete the channel. It runs from 1.62 to 1.98 V over 0 to 70 C, and the dark current left after
trim is at most 2% of the detector's own.

```
blind diode -> rendi_mirror (BDI loop, Mp, VCK, steering) --X--> rendi_core (M1, MS + T0..T5, RF)
                                                                       | sinks I_blind x (168 + code) / 200,
                                                                       | off groups drain into VREF
detector ----------------------------------------------------------- DET
DET --INT--> SUM -> rendi_ctia (folded cascode, Cint 200 fF, RST, DET clamp) -> CTO
CTO -> rendi_sh (TG + half-size dummies, 2 pF) -> HLD -> rendi_buf (two-stage Miller) -> OUT -> column bus
column bus -> rendi_cmp (StrongARM against VREF) -> CMPOUT -> rendi_ctrl (sequencer, SAR)
rendi_ctrl -> RST INT SMP SUBEN CMPCLK T[5:0] -> sky130_fd_sc_hd buffers in rendi_channel
IBN -> rendi_bias -> VBN VBP VCN VCP
```

## Results

The figures below come from the CI run of this release (`.ci/run` on a clean clone with an empty
HOME, `signoff run` of both configurations), at tt, ss_cold and ff_hot unless a row says otherwise,
and name their bench. Benches that hold the matched core simulate it from its extracted layout
(Magic's extraction with each group's units and each cascode's fingers merged, every wiring
capacitor kept), and every other block from its schematic; the source column says which. signoff
prints these rows as met "on the schematic" because the other blocks are schematics, and each run's
netlist was read to confirm that it holds the extracted core. Nothing of the channel is signed off:
its verdict is SIGNOFF OPEN, and every open item is in `signoff/pending`. The drawn core's own
configuration ends SIGNOFF PASS.

| Row | Limit | Figure (worst corner) | Bench | Source |
|-----|-------|-----------------------|-------|--------|
| Residual at 10 nA after trim, every mismatch sample | 2% | 0.514% (ss_cold, sample 8); 0.021 to 0.514% over 24 samples | channel, 8 samples a corner | extracted core |
| Spread before trim (stretch, reported) | none | 4.44 to 5.59% over 24 samples | channel, 8 samples a corner | extracted core |
| Main function at tt: residual after the channel's own search | 2% | 0.028% (code 43, signed -0.028%) | channel, tt | extracted core |
| Main function at every corner | 2% | 0.028 to 0.155% (code 43 at every corner) | channel | extracted core |
| CTIA nonlinearity over a 0.7 V swing at 100 nA | 0.5% | 0.075% (ff_hot) | ctia_lin | extracted core |
| Detector bias change across the swing | 3 mV | 0.22 mV (ff_hot) | ctia_lin | extracted core |
| Hold droop over 10 us, 0 C and 70 C | 1 mV | 0.0083 mV (ss_cold, 70 C) | sh_droop | schematic |
| Pedestal variation, 0.45 to 1.15 V | 2 mV | 0.050 mV (ss_cold) | sh_ped | schematic |
| Channel power at tt | 110 uW | 80.2 uW | channel, tt | extracted core |
| CTIA phase margin (reset, integration, hold, sample) | 60 deg | 67.7 deg (hold, tt) | ctia_stab | extracted core |
| Buffer phase margin on the bus | 60 deg | 68.7 deg (ff_hot) | buf_stab | schematic |
| Blind-diode loop margin, 0.5 to 2 pF | 60 deg | 64.6 deg (2 pF, ff_hot) | bdi_stab | extracted core |
| Output noise, .noise plus kT/C estimate (stretch) | 400 uV | 618 to 832 uV, unmet | noise | extracted core |
| Start-up settling inside the 2048-clock wait (project row) | 2048 us | 1160 us (ss_cold) | startup | extracted core |
| Overshoot after a 1% step of the blind current (project row) | 5% | 0% at every corner | bdi_step | extracted core |
| Current left on DET with SUBEN low (project row) | 0.2% | 0.038% (ff_hot) | steer | extracted core |
| Held value against CTO after INT opens (project row) | 0.5 mV | 0.033 mV (ss_cold) | ctia_lin | extracted core |
| First lit frame after a raw frame against the fourth (project row) | 0.2 mV | 0.0037 mV (ff_hot) | channel | extracted core |
| Decision offset of buffer, bus and comparator (project row) | 6 mV | 4.31 mV (tt, sample 5 of 16) | cmp, 16 samples | schematic |
| Control logic testbench failures and unknown outputs (project rows) | 0 | 0 and 0 | ctrl (Icarus) | RTL |
| Core's copy at codes 0, 32 and 63 (core's own row) | 1% | 0.153% (ff_hot) | core_copy, core configuration | extracted core (flat) |
| Core's DRC (KLayout deck and Magic), LVS and extraction | pass | pass, 190.8 x 147.8 um | core configuration | layout |
| Model agreement, trim at 27 C (stretch), logic bench, flow | | not built | | |

Every planted fault is caught: the sampling switch drawn ten times wider raises the pedestal
variation to 4.8 to 11.5 mV, the switch's pfet gate on SMP raises the droop to 700 mV, and one trim
group wired to another's cascode fails the core's LVS. The whole `.ci/run` took 37 minutes on
8 cores while the machine also ran a 4-core mismatch record and a 2-core power-up record. Under that
load one channel run took 497 to 523 s of CPU for 27,900 to 29,100 time points; run side by side on
a lighter load, the merged extraction and the schematic core took 254.5 and 241.0 s. The logic's
own power at 1 MHz is not in the transistor simulation and waits for the OpenROAD flow.

Runs too long for CI are recorded in `doc/records.rst` (mismatch over 32 samples a corner, the
channel from power-up, the steering variant, lit frames for 200 us after a raw frame) and
`doc/crossings.rst` (every block's shortest benches at the crossings of the ranges).

## Use

Two commands do the whole set-up on a fresh machine:

| Command     | What it does |
|-------------|--------------|
| `make`      | builds the control logic for co-simulation, draws the core and extracts it, and runs the channel bench at the typical corner, printing its figures |
| `make test` | runs what CI runs before sign-off: the measurement code's known-answer tests, the control logic's testbench, the co-simulation build, the core's layout and its merged extraction |

`.ci/run` installs the Python packages in `requirements.txt` (NumPy, pytest, gdstk), calls
`make test`, runs `signoff run` whole on every configuration in `signoff/` (the locked limits files
are included by them, not run), prints `signoff/pending` and fails on any verdict other than
SIGNOFF PASS or SIGNOFF OPEN.

The project needs these tools on the machine: ngspice (with d_cosim and Icarus Verilog's libvvp),
Icarus Verilog, Magic, netgen and KLayout, Python 3 with NumPy, pytest and gdstk, the SKY130 PDK
under `PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification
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
| `make layout-png`| the picture of the core's layout in `doc/` (KLayout's Python module under `PYTHON_EXE`) |
| `make sizing`    | the gm/ID tables under `build/gmid` and every block's sizes and budget |

## Layout of the repository

| Folder      | Contents |
|-------------|----------|
| `cells/`    | one SPICE subcircuit a block, and the top `rendi_channel` |
| `benches/`  | ngspice decks, one a bench, and the bench models (detectors, clock, reference, bus) |
| `layout/`   | the script that draws the matched core, and its picture script |
| `rtl/`      | `rendi_ctrl`, the frame sequencer and trim search |
| `tb/`       | the logic's testbench and its co-simulation wrapper |
| `rendi/`    | gm/ID tables, sizing scripts, the measurement code that the benches call, the merge of the extracted core and the mismatch statistics |
| `signoff/`  | the sign-off configurations of the channel and of the drawn core, their locked limits and the pending list |
| `runs/`     | configurations of the runs outside CI (crossings, long runs) |
| `tests/`    | tests of the measurement code, planted faults (`faults/`), own inputs (`cases/`) |
| `doc/`      | datasheet, design review table, design notes, records of long runs and crossings, layout picture |
