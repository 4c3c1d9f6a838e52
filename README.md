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

RESULTS_TABLE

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
