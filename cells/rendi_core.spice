* ---------------------------------------------------------------------------
* rendi_core.spice  matched mirror array and subtraction pair
* ---------------------------------------------------------------------------

.subckt rendi_core X VCK MCG MCGB TG0 TG1 TG2 TG3 TG4 TG5 TGB0 TGB1 TGB2 TGB3 TGB4 TGB5 DET VREF VCL VSS

* Each group is its units in parallel (m), with one mismatch draw scaled by
* mult. A summed-width device would take another corner threshold shift than
* its units, because the kit scales that shift by 1/w. Cascodes carry a 0.5/1
* finger for every two units, and T0's single 0.5/2 finger has the same
* current density.

* The on cascodes drain into ON and the off cascodes into DUMP, and each
* node reaches its line through a cascode of its own with its gate on VREF:
* XMON into DET and XMOF into the clamp line VCL. DET follows VCL while INT is
* open and rises with a bright frame, and VCL moves with the whole array's
* photocurrent. Without the two cascodes those steps reached the unit drains
* through the cascodes' barrier lowering and the wiring from ON and DUMP, and
* settled back only during the next frame. ON and DUMP both sit one gate
* voltage below VREF, so a group sees nearly the same drain voltage on and
* off.

* ---------------------------------------------------------------------------
* Mirror input
* ---------------------------------------------------------------------------

XM1    DM   X     VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=18 mult=200 m=200 ad=0.29 as=0.29 pd=1.58 ps=1.58        $ 200 units, gm/ID 26 (sizing/core.py)
XMC1   X    VCK   DM   VSS  sky130_fd_pr__nfet_01v8 w=70 l=1 nf=140 ad=20.3 as=20.3 pd=151.2 ps=152.2              $ 1.4 times its share, offsets the output cascodes' DIBL (sizing/core.py)

* ---------------------------------------------------------------------------
* Subtraction pair
* ---------------------------------------------------------------------------

XMS    DS   X     VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=18 mult=168 m=168 ad=0.29 as=0.29 pd=1.58 ps=1.58        $ 168 units (sizing/core.py)
XMSN   ON   MCG   DS   VSS  sky130_fd_pr__nfet_01v8 w=42 l=1 nf=84 ad=12.18 as=12.18 pd=90.72 ps=91.72             $ on cascode (sizing/core.py)
XMSF   DUMP MCGB  DS   VSS  sky130_fd_pr__nfet_01v8 w=42 l=1 nf=84 ad=12.18 as=12.18 pd=90.72 ps=91.72             $ off cascode (sizing/core.py)

* ---------------------------------------------------------------------------
* Trim groups
* ---------------------------------------------------------------------------

XMT0   D0   X     VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=18 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ 1 unit (sizing/core.py)
XMT0N  ON   TG0   D0   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58                    $ on cascode (sizing/core.py)
XMT0F  DUMP TGB0  D0   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58                    $ off cascode (sizing/core.py)

XMT1   D1   X     VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=18 mult=2 m=2 ad=0.29 as=0.29 pd=1.58 ps=1.58            $ 2 units (sizing/core.py)
XMT1N  ON   TG1   D1   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                    $ on cascode (sizing/core.py)
XMT1F  DUMP TGB1  D1   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                    $ off cascode (sizing/core.py)

XMT2   D2   X     VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=18 mult=4 m=4 ad=0.29 as=0.29 pd=1.58 ps=1.58            $ 4 units (sizing/core.py)
XMT2N  ON   TG2   D2   VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2 ad=0.29 as=0.29 pd=2.16 ps=3.16                   $ on cascode (sizing/core.py)
XMT2F  DUMP TGB2  D2   VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2 ad=0.29 as=0.29 pd=2.16 ps=3.16                   $ off cascode (sizing/core.py)

XMT3   D3   X     VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=18 mult=8 m=8 ad=0.29 as=0.29 pd=1.58 ps=1.58            $ 8 units (sizing/core.py)
XMT3N  ON   TG3   D3   VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=4 ad=0.58 as=0.58 pd=4.32 ps=5.32                   $ on cascode (sizing/core.py)
XMT3F  DUMP TGB3  D3   VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=4 ad=0.58 as=0.58 pd=4.32 ps=5.32                   $ off cascode (sizing/core.py)

XMT4   D4   X     VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=18 mult=16 m=16 ad=0.29 as=0.29 pd=1.58 ps=1.58          $ 16 units (sizing/core.py)
XMT4N  ON   TG4   D4   VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 nf=8 ad=1.16 as=1.16 pd=8.64 ps=9.64                   $ on cascode (sizing/core.py)
XMT4F  DUMP TGB4  D4   VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 nf=8 ad=1.16 as=1.16 pd=8.64 ps=9.64                   $ off cascode (sizing/core.py)

XMT5   D5   X     VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=18 mult=32 m=32 ad=0.29 as=0.29 pd=1.58 ps=1.58          $ 32 units (sizing/core.py)
XMT5N  ON   TG5   D5   VSS  sky130_fd_pr__nfet_01v8 w=8 l=1 nf=16 ad=2.32 as=2.32 pd=17.28 ps=18.28                $ on cascode (sizing/core.py)
XMT5F  DUMP TGB5  D5   VSS  sky130_fd_pr__nfet_01v8 w=8 l=1 nf=16 ad=2.32 as=2.32 pd=17.28 ps=18.28                $ off cascode (sizing/core.py)

* ---------------------------------------------------------------------------
* Edge dummies
* ---------------------------------------------------------------------------

XMD0   VSS  VSS   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=18 mult=144 m=144 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ ring of dummies around the 7 x 63 array (layout/rendi_core.py)
XMD1   VSS  VSS   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=18 mult=10 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ the array's 10 spare places, 441 less 431 units

* ---------------------------------------------------------------------------
* Output cascodes
* ---------------------------------------------------------------------------

XMON   DET  VREF  ON   VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=8 ad=1.16 as=1.16 pd=8.64 ps=9.64               $ weak inversion at 10 nA, ON 0.58 to 0.67 V (sizing/core.py)
XMOF   VCL  VREF  DUMP VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=8 ad=1.16 as=1.16 pd=8.64 ps=9.64               $ as XMON (sizing/core.py)

.ends rendi_core
