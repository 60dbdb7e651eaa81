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

The sizes below were written by `pegsize size --kit sky130` from
designs/vecmul.toml on this commit.

| Device | Size | Value at tt |
|---|---|---|
| R1, each branch | res_high_po of 5.73 x 2.18 um | 196 ohm |
| R2, each branch | res_high_po of 5.73 x 5.67 um | 394 ohm |
| R3, each branch | res_high_po of 5.73 x 12.80 um | 798 ohm |
| C, every stage and branch | cap_mim_m3_1 of 12.66 x 12.66 um | 328 fF |
| source, each input line | bench resistor | 100 ohm |
| load, each output | 70 fF of gates and coupling capacitors and 30 fF of wiring | 100 fF |

The RC product that the sizer read from the kit moves from 0.738 (ff_cold) to
1.342 (ss_hot) of its typical value, so the poles are spread over 0.52 to
2.68 GHz. The guideline gives k = 2.02 and a least image rejection of 36.8 dB,
which is 1.66 deg of phase error alone.

The table below compares the prediction of the nodal model with the ppfq bench
on the extracted layout. Both come from the CI run of `make check` on this
commit (signoff/vecmul.toml, build/signoff/vecmul/spec/values.csv).

| Corner | Phase error, predicted | Phase error, extracted | Amplitude, extracted | Droop 1 to 2 GHz, predicted | Droop, extracted |
|---|---|---|---|---|---|
| tt | 1.713 deg | 1.718 deg | 0.0055 dB | 2.38 dB | 2.39 dB |
| ss_hot | 1.739 deg | 1.741 deg | 0.0051 dB | 2.54 dB | 2.55 dB |
| ss_cold | 1.660 deg | 1.640 deg | 0.0050 dB | 2.48 dB | 2.48 dB |
| ff_cold | 1.734 deg | 1.736 deg | 0.0059 dB | 2.58 dB | 2.59 dB |
| ff_hot | 1.732 deg | 1.741 deg | 0.0060 dB | 2.49 dB | 2.50 dB |

The specification allows 2.5 deg and 0.3 dB. The droop is held by the
project's stretch row ppf_droop at 2.4 dB, which it misses today (see
doc/design_review.rst, section 3). `pegsize crosscheck` compares ngspice on
the schematic netlist with the nodal model at 1 GHz, and the residuals were
0.00002 deg of phase error and 0.00001 dB of amplitude imbalance and of gain.

The layout holds one row per stage. Each row has a resistor bank of nine
slots in its middle, with a dummy resistor at both ends and between branches,
and two capacitors on each side, placed so that the I and Q capacitors of every
stage share a centroid. The tracks between the rows are padded to equal length
for the nets of one channel. The extracted capacitance to VSS is 22.1 fF on
each input, 18.0 and 21.0 fF on the inner nodes and 9.8 fF on each output, and
15.1 fF lies beside each MIM. These figures are the wiring estimate of the
design request, which `pegsize parasitics` compares with a fresh extraction in
every `make check`.

## 4 Status

The state of every row, cell and fault is kept in signoff/pending, which
`make check` prints. The table below gives the state of the filter rows.

| Item | State |
|---|---|
| drc, lvs, pex of ppf3 | pass |
| ppf_phase, ppf_amplitude at five corners after extraction | pass |
| fault ppf_cap_doubled against ppf_phase | caught |
| fault metal_spacing_cut against drc | open, signoff's faults check cannot see the drc item (a 'tool:' row); its stand-in metal_spacing_cut_magic is caught |
| SG13G2 configuration | runs in CI; core_current is open until the SG13G2 layout |

doc/design_review.rst holds the findings of the plan reviews and the test or
run that covers each one.
