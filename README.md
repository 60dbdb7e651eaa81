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
| `make` | builds the transistor tables and charts of both kits, sizes every cell that exists, writes its netlist and its layout into build/ |
| `make check` | runs every test, the ngspice cross-check, `signoff run` on both configurations, and prints signoff/pending |

The tools below must be on the machine. `signoff` is the sign-off command of the
project: its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failed item is on signoff/pending.

| Tool | Used for |
|---|---|
| signoff | DRC, LVS, extraction, the specification rows over corners, the planted faults |
| ngspice | kit values of resistors and capacitors, the cross-check, every bench |
| Magic, netgen, KLayout | layout generation in batch, and the checks that signoff runs |
| Python 3.11 with numpy, scipy, matplotlib and pytest | pegsize itself, its charts and its tests |
| $PDK_ROOT with sky130A and ihp-sg13g2 | models and device generators |

## 2 Flow

Each stage writes files under build/ that the next one reads, so any stage can
be rerun alone.

| Stage | Command | Output |
|---|---|---|
| tables | `python3 -m pegsize tables --kit sky130` | build/tables/sky130/CORNER.npz, one for each corner |
| charts | `python3 -m pegsize charts --kit sky130` | build/charts/sky130_tt.png |
| size | `pegsize size --kit sky130` | build/params/sky130/ppf3.spice (.param lines), build/sizing/sky130.json |
| netlists | `pegsize netlists --kit sky130` | build/netlist/sky130/ppf3.spice |
| layout | `python3 -m pegsize.layout --kit sky130` | build/mag/sky130, build/gds/sky130/ppf3.gds |
| cross-check | `pegsize crosscheck --kit sky130` | ngspice against the nodal model at 1 GHz |
| sign-off | `signoff run signoff/vecmul.toml` | build/signoff/vecmul/report.json |

The design request is designs/vecmul.toml. It holds the band, the supplies, and
the source resistance and load of the filter. The specification is locked in
signoff/vecmul.limits.toml and signoff/vecmul_sg13g2.limits.toml, and
signoff/pending lists every row, cell and fault that is not met or not built.

## 3 Transistor tables

The sizer reads its transistors from gm/ID tables, one for each kit and corner
of the locked limits files. `python3 -m pegsize tables --kit K` writes them,
with one ngspice process for each corner that loads the models once and runs
every sweep from its control script on one thread. The corners of a kit run
side by side, one worker each, up to `--jobs` (every core by default).

Every length of a kit is a device of its own in one deck. The n devices have
their sources at ground, and the p devices see the same voltages negated
through controlled sources, so a nested DC sweep of VGS inside VDS serves both,
and it is repeated for each VSB. The grid is given below. Every device is one
finger of 5 um, with the diffusion of the kit's schematic symbols (SKY130) or
of the kit's own subcircuit (SG13G2), and fingers of other widths follow the
per-um values only as far as the models scale with width. The SKY130 models
are binned in L at 0.18, 0.25, 0.5, 1 and 2 um. The slope of gds against L
changes at each edge, and just above 0.18 um the current of the n device rises
by a tenth before it falls again, so the SKY130 grid is dense there and each
edge below 2 um has another line close above it.

| Axis | SKY130 | SG13G2 |
|---|---|---|
| L | 25 lengths from 0.15 to 2 um | 16 lengths from 0.13 to 2 um |
| VGS | 0 to 1.8 V in 25 mV | 0 to 1.2 V in 25 mV |
| VDS | 25 mV to 1.8 V in 25 mV | 25 mV to 1.2 V in 25 mV |
| VSB | 0, 0.2, 0.4, 0.6, 0.8 V | 0, 0.15, 0.3, 0.45, 0.6 V |

Voltages and currents of the p device are kept as magnitudes. Each table holds
the quantities below per um of width, from the operating-point values that the
models report.

| Quantity | Taken as |
|---|---|
| id | channel current (junction leakage is not included) |
| gm, gds, gmb | referred to the terminals: the model's values divided by 1 + (gm + gds + gmb) Rs + gds Rd |
| cgg | input capacitance at the gate with the other terminals held, overlaps included, corrected for Rs and Rd |
| cgs, cgd | intrinsic and overlap capacitance |
| cdd | intrinsic, overlap and drain junction capacitance |
| vth, vdsat | as reported by the model |
| gm_id, gm_gds, ft | gm/id, gm/gds and gm/(2 pi cgg) |

BSIM4 on SKY130 places the resistance of nrs and nrd between the terminals and
its inner nodes. Rs and Rd are read from the inner voltages at the point of
most current, and the table refers gm, gds, gmb and cgg to the terminals. PSP on
SG13G2 keeps its series resistance inside the model, so Rs and Rd come out as
zero there.

pegsize.lookup answers the usual questions: ID/W, ft, gm/gds and VGS at a
given gm/ID and L, the width for a given current or gm, and the small-signal
values of a device of given size and bias. Exponential quantities are blended
geometrically along VGS and VSB, and every quantity geometrically in log L,
which follows the 1/L laws between grid lengths. A point outside the table is
an error. Where gm/ID has a second hump below threshold (the SKY130 p device
near 15 to 17 per volt), VGS is taken at the crossing nearest strong inversion.

The tables are checked in tests/test_tables.py against a second simulation, an
operating point and 1 MHz Y parameters of one device in a deck of its own. The
checks and their bars are given below.

| Point | id, gm, gds, gmb | cgg, ft |
|---|---|---|
| L = 0.15 um (0.13 um on SG13G2), VGS = 0.9 V, VDS = 0.6 V, VSB at 0 and 0.4 V (0.3 V) | 1% | 2% |
| the same L at VGS = VDS = VDD, where Rs and Rd of SKY130 take 2 to 4% off gm and cgg | 0.5% | 0.5% |
| six points per kit between grid lines, drawn with fixed seeds, and on SKY130 the middles of the grid steps above 0.18 and 0.5 um | 2% (gds 5%) | 2% (ft) |

The peak of gm/ID is checked against 1/(n UT) with n between 1 and 1.7, and
gm/ID against the slope of ln ID below threshold. One case stays a listed miss
(an expected failure in the tests). At VDS = 1.8 V the drain terminal of the
SKY130 n device also carries the substrate current of impact ionisation, which
adds 0.5% to gds at full drive and which the table leaves out.

Two more limits were found by second simulations run outside the tests. Below
threshold the drain terminal also carries junction leakage and the simulator's
GMIN, which the table leaves out. The SKY130 n device at VGS = 0 and L = 0.15 um
drew a third more drain current than the table, so the table is not meant for
leakage. On SG13G2 the n device's cdd read under the terminal value by up to 6%
at L = 0.13 um and full drive, and by under 1% at 0.5 um, at five bias points.

The values below were read from the tt tables that `make` built at this
commit, at L = 0.15 um (0.13 um on SG13G2), VGS = 0.9 V, VDS = 0.6 V and VSB = 0.

| Kit, device | gm/ID | ID/W | ft | gm/gds | VTH |
|---|---|---|---|---|---|
| SKY130, nfet_01v8 | 7.86 /V | 40.4 uA/um | 39.9 GHz | 15.2 | 0.708 V |
| SKY130, pfet_01v8 | 8.97 /V | 6.5 uA/um | 8.7 GHz | 8.2 | 0.731 V |
| SG13G2, sg13_lv_nmos | 4.02 /V | 172.0 uA/um | 61.6 GHz | 13.4 | 0.434 V |
| SG13G2, sg13_lv_pmos | 3.72 /V | 74.9 uA/um | 29.6 GHz | 8.3 | 0.414 V |

`python3 -m pegsize charts --kit K` draws ft, gm/gds and ID/W against gm/ID at
tt, for five lengths at VDS = VDD/2, into
[build/charts/sky130_tt.png](build/charts/sky130_tt.png) and
[build/charts/sg13g2_tt.png](build/charts/sg13g2_tt.png). `make bench-tables`
times the one-process sweep at tt against the same grid run as one ngspice
process for each device and length, one after the other on one core, and
prints the ratio. Two runs at this commit on an otherwise idle machine are
given below. The time of one process moved by up to half between runs, so the
ratio is known only to about 2.

| Kit | One process | One process for each device and length | Ratio |
|---|---|---|---|
| SKY130 | 31.7 s, 34.5 s | 50 processes, 68.6 s, 66.6 s | 2.16, 1.93 |
| SG13G2 | 21.2 s, 14.5 s | 32 processes, 32.6 s, 33.1 s | 1.54, 2.28 |

## 4 ppf3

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

## 5 Status

The state of every row, cell and fault is kept in signoff/pending, which
`make check` prints. The table below gives the state of the filter rows.

| Item | State |
|---|---|
| gm/ID tables of both kits at every corner | built in every `make check` |
| drc, lvs, pex of ppf3 | pass |
| ppf_phase, ppf_amplitude at five corners after extraction | pass |
| fault ppf_cap_doubled against ppf_phase | caught |
| fault metal_spacing_cut against drc | open, signoff's faults check cannot see the drc item (a 'tool:' row); its stand-in metal_spacing_cut_magic is caught |
| SG13G2 configuration | runs in CI; core_current is open until the SG13G2 layout |

doc/design_review.rst holds the findings of the plan reviews and the test or
run that covers each one.
