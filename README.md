# pegsize

pegsize sizes a broadband RF vector multiplier and the pad that feeds it, on
SKY130 and SG13G2, from gm/ID tables and closed-form equations. A sized block
counts as proved only when it is drawn, extracted and still meets its table.
The first cell built end to end is ppf3, the three-stage Type II RC polyphase
filter that gives the I and Q drive of the two Gilbert cells.

## 1 Commands

The two commands below do all the set-up, including the Python packages.

| Command | What it does |
|---|---|
| `make` | sizes every cell that exists, writes its netlist and its layout into build/ |
| `make check` | runs every test, the ngspice cross-check, `signoff run` on both configurations, and prints signoff/pending |

The tools below must be on the machine. `signoff` is the sign-off command of the
project: its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failed item is on signoff/pending.

| Tool | Used for |
|---|---|
| signoff | DRC, LVS, extraction, the specification rows over corners, the planted faults |
| ngspice | kit values of resistors and capacitors, the cross-check, every bench |
| Magic, netgen, KLayout | layout generation in batch, and the checks that signoff runs |
| Python 3.11 with numpy, scipy and pytest | pegsize itself and its tests |
| $PDK_ROOT with sky130A and ihp-sg13g2 | models and device generators |

## 2 Flow

Each stage writes files under build/ that the next one reads, so any stage can
be rerun alone.

| Stage | Command | Output |
|---|---|---|
| size | `pegsize size --kit sky130` | build/params/sky130/ppf3.spice (.param lines), build/sizing/sky130.json |
| netlists | `pegsize netlists --kit sky130` | build/netlist/sky130/ppf3.spice |
| layout | `python3 -m pegsize.layout --kit sky130` | build/mag/sky130, build/gds/sky130/ppf3.gds |
| cross-check | `pegsize crosscheck --kit sky130` | ngspice against the nodal model at 1 GHz |
| sign-off | `signoff run signoff/vecmul.toml` | build/signoff/vecmul/report.json |

The design request is designs/vecmul.toml. It holds the band, the supplies, and
the source resistance and load of the filter. The specification is locked in
signoff/vecmul.limits.toml and signoff/vecmul_sg13g2.limits.toml, and
signoff/pending lists every row, cell and fault that is not met or not built.

## 3 ppf3

The filter is sized in four steps. The thesis guideline (High Linearity
Broadband RF Vector Multiplier for Analog/RF Pre-distortion, Section 3.1.2)
spreads three poles over the band widened by the kit's RC spread, which ngspice
reads from res_high_po and cap_mim_m3_1 at the five corners. The impedance level
is then scaled, with the poles kept, for the least droop of |I + Q| from 1 to
2 GHz, because the guideline's level lets the 100 ohm source and the gate load
take more of the bandwidth budget. The three resistors are then moved for the
least worst phase error over 0.7 to 2 GHz at every corner, and the result is
realised as res_high_po of 5.73 um width and square MIM capacitors. The first
stage is tied, so each input line drives two adjacent nodes.
