# RENDI

RENDI is a column readout channel for infrared photodiode arrays in SKY130. A shielded blind diode
sets the dark current, a cascoded nfet_01v8 mirror with a 6-bit trim copies it into the unit cell,
and the cell's subtraction pair removes it before a capacitive transimpedance integrator (CTIA). A
sample-and-hold, a buffer on the column bus, a StrongARM comparator and a SystemVerilog trim search
complete the channel. It runs from 1.62 to 1.98 V over 0 to 70 C, and the dark current left after
trim is at most 2% of the detector's own.

```
blind diode -> rendi_mirror (BDI loop, Mp, VCK, steering) --X--> rendi_core (M1, MS + T0..T5, RF)
                                                                       | sinks I_blind x (168 + code) / 200
detector ----------------------------------------------------------- DET
DET --INT--> SUM -> rendi_ctia (folded cascode, Cint 200 fF, RST) -> CTO
CTO -> rendi_sh (TG + half-size dummies, 2 pF) -> HLD -> rendi_buf (two-stage Miller) -> OUT -> column bus
column bus -> rendi_cmp (StrongARM against VREF) -> CMPOUT -> rendi_ctrl (sequencer, SAR)
rendi_ctrl -> RST INT SMP SUBEN CMPCLK T[5:0] -> sky130_fd_sc_hd buffers in rendi_channel
IBN -> rendi_bias -> VBN VBP VCN VCP
```

## Results

The figures below come from `signoff sim signoff/rendi.toml <bench> --samples 0` on the schematic
of every cell (no layout is drawn yet), at tt, ss_cold and ff_hot unless a row says otherwise. Each
names its bench. Nothing here is signed off: the sign-off verdict is SIGNOFF OPEN, and every open
item is in `signoff/pending`.

| Row | Limit | Figure (worst corner) | Bench | Source |
|-----|-------|-----------------------|-------|--------|
| Main function at tt: residual after the channel's own search | 2% | 0.33% (code 42) | channel, tt | schematic |
| Main function at every corner | 2% | 0.20 to 0.33% | channel | schematic |
| Residual at 10 nA after trim, every mismatch sample | 2% | 0.74% (ss_cold, sample 3); 0.011 to 0.74% over 24 samples | channel, 8 samples a corner, `signoff run` in CI | schematic (the core's layout is not drawn, so the row is open) |
| Spread before trim (stretch) | reported | 4.49 to 5.57% over 24 samples | channel, `signoff run` in CI | schematic |
| CTIA nonlinearity over a 0.7 V swing at 100 nA | 0.5% | 0.046% (ff_hot) | ctia_lin | schematic |
| Detector bias change across the swing | 3 mV | 0.20 mV (ff_hot) | ctia_lin | schematic |
| Hold droop over 10 us, 0 C and 70 C | 1 mV | 0.046 mV (ss_cold, 70 C) | sh_droop | schematic |
| Pedestal variation, 0.45 to 1.15 V | 2 mV | 0.058 mV (ff_hot) | sh_ped | schematic |
| Channel power at tt | 110 uW | 70.0 uW | channel, tt | schematic |
| CTIA phase margin (reset, integration, hold, sample) | 60 deg | 67.7 deg (hold, ff_hot) | ctia_stab | schematic |
| Buffer phase margin on the bus | 60 deg | 84.2 deg (ff_hot) | buf_stab | schematic |
| Blind-diode loop margin, 0.5 to 2 pF | 60 deg | 64.6 deg (2 pF, ff_hot) | bdi_stab | schematic |
| Output noise, .noise plus kT/C estimate (stretch) | 400 uV | 877 uV (ff_hot), unmet | noise | schematic |
| Start-up settling inside the 2048-clock wait (project row) | 2048 us | 1085 us (ss_cold) | startup | schematic |
| Current left on DET with SUBEN low (project row) | 0.2% | 0.157% (ff_hot) | steer | schematic |
| Held value against CTO after INT opens (project row) | 0.5 mV | 0.56 mV (ss_cold), unmet | ctia_lin | schematic |
| Control logic testbench failures and unknown outputs (project rows) | 0 | 0 and 0 | ctrl (Icarus) | RTL |
| Model agreement, trim at 27 C (stretch), logic bench, flow | | not built | | |

The planted faults are caught in `signoff run`: the sampling switch drawn ten times wider raises the
pedestal variation to 5.2 to 12.1 mV, and the switch's pfet gate on SMP raises the droop to 700 mV.
A whole `signoff run` took 7.5 minutes on 8 cores. The logic's own power at 1 MHz is not in the
transistor simulation and waits for the OpenROAD flow.

## Use

Two commands do the whole set-up on a fresh machine:

| Command     | What it does |
|-------------|--------------|
| `make`      | builds the control logic for co-simulation and runs the channel bench at the typical corner, printing its figures |
| `make test` | runs what CI runs before sign-off: the measurement code's known-answer tests, the control logic's testbench, and the co-simulation build |

`.ci/run` installs the Python packages in `requirements.txt`, calls `make test`, runs
`signoff run signoff/rendi.toml` whole and prints `signoff/pending`.

The project needs these tools on the machine: ngspice (with d_cosim and Icarus Verilog's libvvp),
Icarus Verilog, Python 3 with NumPy and pytest, the SKY130 PDK under `PDK_ROOT`, and `signoff`,
the sign-off command that judges every row of the specification. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason.

## Layout of the repository

| Folder      | Contents |
|-------------|----------|
| `cells/`    | one SPICE subcircuit a block, and the top `rendi_channel` |
| `benches/`  | ngspice decks, one a bench, and the bench models (detectors, clock, reference, bus) |
| `rtl/`      | `rendi_ctrl`, the frame sequencer and trim search |
| `tb/`       | the logic's testbench and its co-simulation wrapper |
| `rendi/`    | gm/ID tables, sizing scripts and the measurement code that the benches call |
| `signoff/`  | the sign-off configuration, the locked limits and the pending list |
| `tests/`    | tests of the measurement code, planted faults (`faults/`), own inputs (`cases/`) |
| `doc/`      | datasheet, design review table and design notes |

`make sizing` remakes the gm/ID tables under `build/gmid` and prints every block's sizes and budget.
