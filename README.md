# Baftrip

Baftrip is a brown-out monitor for the 1.2 V core rail of an image-sensor chip on IHP SG13G2. It
asserts BOR when the rail falls below 1.080 V and holds it down to 0.90 V. The trip point comes
from a capacitor ratio, not from a divider and a trimmed comparator: once per 1 MHz clock a
bottom-plate-sampled capacitive divider weighs the rail against the 0.500 V reference, a
resistor-loaded preamplifier with input offset storage amplifies the difference, a StrongARM
latch decides, and a deglitch counter turns the decisions into BOR. The monitor runs from the
rail it watches and draws no static divider current.

```
                    VREF (0.500 V through 10 kohm)
                      |
 VDD ----------> bor_divider --XP,XN--> bor_preamp --OUTN,OUTP--> bor_latch --DEC--> bor_deglitch --> BOR
                  ^      ^               ^      ^                   ^         |       ^    ^    ^
                  |      |               |      |                   |         +-> DEC |    |    |
                 PH1    PH2            PH1E   NBIAS               STROBE              PH1 BIAS_OK RST_N
                  |      |               |      |                   |                  |    |
 CLK (1 MHz) --> bor_clockgen -----------+------|-------------------+------------------+    |
                                                |                                           |
                                             bor_bias --------------------------------------+
```

The trip point is where the step on the top plates changes sign,
VDD = VREF x Cb/Ca = 0.500 V x 54/25 = 1.080 V, whatever the unit capacitance, its corner or its
temperature. The preamplifier stores its own offset on the top plates in PH1, so its offset
reaches the rail divided by (A+1) and by the rail gain of the divider (about 0.52).

## Using the monitor

CLK must run at 1 MHz whenever the rail is above 0.90 V. The counter only moves on PH1 edges,
so with CLK stopped BOR holds its last state however low the rail falls, and no clock-loss
detector is built. CLK and RST_N swing between VSS and the monitored rail. VREF is 0.500 V
through a source impedance of up to 10 kohm. RST_N low asserts BOR and clears the count, and the
first release follows eight high decisions after it.

## Results

RESULTS_TEXT

## Layout

The divider, preamplifier and latch are drawn by `layout/bor_layout.py` from the kit's PCells.
Each has its own sign-off configuration (`signoff/divider.toml`, `preamp.toml`, `latch.toml`)
with the three corners, zero DRC errors, an LVS match, a capacitance-only extraction and one row
on the extracted block alone. The monitor's benches simulate the same extractions.

| Block | Area | Own row | Figure at tt, ss_cold, ff_hot |
| --- | --- | --- | --- |
| bor_divider | 7524 um2 | divider_zero, 1.078 to 1.082 V | 1.08009, 1.08010, 1.07916 V |
| bor_preamp | 997 um2 | preamp_gain, at least 6 | 7.47, 7.62, 6.76 |
| bor_latch | 423 um2 | latch_decision, at most 40 ns | 2.45, 6.62, 2.02 ns |

The divider's 158 units form alternating XP and XN rows inside a ring of dummies. Every XN unit
is the point reflection of an XP unit through the array's centre, and every bank is spread over
the whole array. The top plates run on TopMetal1 over their own rows and couple to no clock
line, VDD or VREF in the extraction. Cb/Ca reads 2.1600 on XP and 2.1604 on XN after extraction
(2.16 drawn), and the extracted zero crossing lies within 0.13 mV of the schematic's. The
preamplifier's four input halves stand in one ABBA column with the tail units beside it, and the
latch is a mirror image about its centre line. The design notes under `doc/notes/` (divider,
preamplifier and latch layout) give the details. The pictures below are made from the built GDS
by `scripts/layout_png.py`.

| Divider | Preamplifier | Latch |
| --- | --- | --- |
| ![divider](doc/layout-divider.png) | ![preamplifier](doc/layout-preamp.png) | ![latch](doc/layout-latch.png) |

The planted layout fault (one CaP unit's bottom plate drawn onto the CbP net) fails LVS in
`signoff/divider.toml`.

## Corner crossings

Each block's shortest bench was run once at the eight corner crossings that the specification's
ranges allow beyond the three sign-off corners (`make crossings`). Every block works and every
figure holds there. `doc/crossings.md` has the table and its run.

## Building and testing

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, Yosys with read_slang,
Icarus Verilog and `signoff`, the sign-off command of this machine. `signoff` judges every row
of the specification; only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure stands in `signoff/pending`, which `make test` prints at the end.

| Command | What it does |
| --- | --- |
| `make` | Synthesises the deglitch counter onto sg13g2_stdcell, writes `build/bor_deglitch.sp` and the counter's released state, and draws the divider, preamplifier and latch into `build/layout/` |
| `make sim` | Runs the whole circuit at typical through a rail dip and prints when BOR asserts and releases |
| `make rtl` | Runs the counter's testbench on the RTL and on the synthesised gates in Icarus |
| `make test` | Runs the pytest suite and the whole sign-off: `signoff run` on the divider, preamplifier and latch configurations and on `signoff/baftrip.toml`, each under `/usr/bin/time -v` |
| `make trip-compare` | Outside CI: the trip point by bisection and by a 1 mV/us ramp on three samples at each corner |
| `make step-phase` | Outside CI: the rail step started anywhere in one clock at ss_cold, for the worst phase |
| `make crossings` | Outside CI: each block's shortest bench at the eight corner crossings, recorded in `doc/crossings.md` |

`.ci/run` installs GNU time if it is missing and the Python packages of `requirements.txt`, and
calls `make test`. The EDA tools (ngspice, Yosys, Icarus Verilog, KLayout, Magic, Netgen) and the
PDK come with the machine image.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `netlist/` | One hand-written SPICE subcircuit for each analog block, plus `bor_core` and `bor_top` |
| `layout/` | The klayout.db script that draws the divider, preamplifier and latch from the kit's PCells |
| `rtl/` | The deglitch counter and its self-checking testbench |
| `bench/` | ngspice testbenches, one for each figure of the specification |
| `baftrip/` | The measurements that read the benches' waveforms, and the counter's released state |
| `signoff/` | The sign-off configurations (the monitor and its three drawn blocks), the locked limits and the pending list |
| `sweeps/` | The configuration of the sweeps that run outside CI |
| `tests/` | pytest tests, test inputs (`cases/`) and the planted faults (`faults/`) |
| `doc/` | The design review, the corner crossings, the layout pictures and notes on each design failure met |

## Simulation cost

SIMCOST_TEXT
