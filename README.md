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

## Results

RESULTS_TABLE

## Building and testing

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, Yosys with read_slang,
Icarus Verilog and `signoff`, the sign-off command of this machine. `signoff` judges every row
of the specification; only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure stands in `signoff/pending`, which `make test` prints at the end.

| Command | What it does |
| --- | --- |
| `make` | Synthesises the deglitch counter onto sg13g2_stdcell and writes `build/bor_deglitch.sp` |
| `make sim` | Runs the whole circuit at typical through a rail dip and prints when BOR asserts and releases |
| `make rtl` | Runs the counter's testbench on the RTL and on the synthesised gates in Icarus |
| `make test` | Runs the pytest suite and the whole sign-off, `signoff run signoff/baftrip.toml` |

`.ci/run` installs the Python packages of `requirements.txt` and calls `make test`. It uses no
Debian package beyond the machine image.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `netlist/` | One hand-written SPICE subcircuit for each analog block, plus `bor_core` and `bor_top` |
| `rtl/` | The deglitch counter and its self-checking testbench |
| `bench/` | ngspice testbenches, one for each figure of the specification |
| `baftrip/` | The measurements that read the benches' waveforms |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, test inputs (`cases/`) and the planted faults (`faults/`) |
| `doc/` | The design review and notes on each design failure met |

SIMULATION_COST
