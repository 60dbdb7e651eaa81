# pegsize

pegsize sizes a broadband RF vector multiplier and the pad that feeds it, on
SKY130 and SG13G2, from gm/ID tables and closed-form equations. A sized block
counts as proved only when it is drawn, extracted and still meets its table.
The first cell built end to end is ppf3, the three-stage Type II RC polyphase
filter that gives the I and Q drive of the two Gilbert cells. The Gilbert cell
is drawn in common-centroid rows and passes DRC, LVS and extraction on SKY130.
The balun, the Gilbert cells, the bias network and the control multiplexers are
sized on both kits, proved at their operating point against ngspice and
measured as vm_top by the op, ac and gainctl benches at every corner; the
balun, the bias network, the multiplexers and vm_core are not laid out yet. Every
cell is an xschem schematic that reads its sizes from the sizer's parameter
includes, and one drawing serves both kits.

## 1 Commands

The two commands below do all the set-up, including the Python packages.
pegsize runs as `python3 -m pegsize` from the project's root, where every
command of this file is given, and needs no install of its own.

| Command | What it does |
|---|---|
| `make` | installs the packages, builds the transistor tables and charts of both kits, sizes every cell on both kits, writes their netlists and schematic figures with xschem, and draws the ppf3 and gilbert layouts with their placement check, supply drop and pictures, all into build/ |
| `make check` | runs every test, the ngspice cross-check, the operating-point proof of both kits, the wiring of ppf3 and gilbert against the sizer's allowance, the extracted gilbert at its operating point, the bandwidth budget, `signoff run` on both configurations, and prints signoff/pending |

The tools below must be on the machine. `signoff` is the sign-off command of the
project: its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failed item is on signoff/pending.

| Tool | Used for |
|---|---|
| signoff | DRC, LVS, extraction, the specification rows over corners, the planted faults |
| ngspice | kit values of resistors and capacitors, the tables, the sizer's static sweeps, the cross-check, the operating-point proof, every bench |
| xschem | the schematics, netlisted and exported as SVG in batch |
| Magic, netgen, KLayout | layout generation in batch, the layout pictures, and the checks that signoff runs |
| Python 3.11 with numpy, scipy, matplotlib and pytest | pegsize itself, its charts and its tests |
| $PDK_ROOT with sky130A and ihp-sg13g2 | models and device generators |

## 2 Flow

Each stage writes files under build/ that the next one reads, so any stage can
be rerun alone.

| Stage | Command | Output |
|---|---|---|
| tables | `python3 -m pegsize tables --kit sky130` | build/tables/sky130/CORNER.npz, one for each corner |
| charts | `python3 -m pegsize charts --kit sky130` | build/charts/sky130_tt.png |
| size | `python3 -m pegsize size --kit sky130` | build/params/sky130/CELL.spice (.param lines) for every cell, build/sizing/sky130.json (every prediction, the matching budget among them, and the wall time of each stage, which the command prints last) |
| compare | `python3 -m pegsize.sizing.compare OLD NEW --kit sky130` | the parameter includes and the sizing record of two build folders, value by value (section 4.1) |
| matching | `python3 -m pegsize.sizing.matching --kit sky130` | the matching budget of build/netlist/sky130/vm_top.spice alone, in build/sizing/sky130_matching.json |
| netlists | `python3 -m pegsize netlists --kit sky130` | build/netlist/sky130/CELL.spice for ppf3, balun, gilbert, bias, bb_mux, vm_core and vm_top, written by xschem from xschem/CELL.sch |
| figures | `python3 -m pegsize figures --kit sky130` | build/figures/sky130/CELL.svg, each schematic with the kit's sizes |
| layout | `python3 -m pegsize.layout --kit sky130` | build/mag/sky130, build/gds/sky130/CELL.gds for ppf3 and gilbert, build/layout/sky130/gilbert.placement.json |
| placement check | `python3 -m pegsize.layout.placement build/layout/sky130/gilbert.placement.json` | the centroids, dummies, fingers and widths of every matched group (section 8) |
| supply drop | `python3 -m pegsize.layout.drop --kit sky130` | the worst drop from the VDD and VSS pins to a finger of the drawn gilbert |
| pictures | `python3 -m pegsize.layout.render --kit sky130` | build/figures/sky130/CELL_layout.png of every drawn cell |
| cross-check | `python3 -m pegsize crosscheck --kit sky130` | the ppfq bench in ngspice against the nodal model of ppf3 |
| proof | `python3 -m pegsize proof --kit sky130` | ngspice operating point of each netlist against build/sizing/sky130.json |
| extracted op | `python3 -m pegsize extracted-op --kit sky130` | the gilbert extraction against its schematic at the proof's operating point, tt and ff_hot (section 8.2) |
| budget | `python3 -m pegsize budget --kit sky130` | fall of each stage of vm_top from 1 to 2 GHz at every corner |
| sign-off | `signoff run signoff/vecmul.toml` | build/signoff/vecmul/report.json |

The design request is designs/vecmul.toml. It holds the band, the supplies, the
filter's phase share, droop target and drawn wiring, the currents, loads and gm/ID
targets of the balun and the Gilbert cells, the rules that the bias network
and the coupling are sized by, the IMD3 target of the squaring choice, the
fingers of the replica stack, the I/Q ratio's sigma that the matching budget
allows, and the bound and draw count of the idle pair's cut-off. The SG13G2 netlists are written from the same
drawings with sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim. The specification is locked in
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

## 4 Signal path and sizing

The single-ended input drives a common-gate common-source balun, whose two
outputs are AC-coupled into ppf3. Each pair of filter outputs drives the RF
pairs of one folded Gilbert cell directly and its squaring pairs through
coupling capacitors, and both cells sum into one pair of load resistors. A
replica bias network fed from IBIAS sets every level, and four
transmission-gate multiplexers pass the control voltages. The cells are listed
below.

| Cell | Devices | Ports |
|---|---|---|
| balun | M1 (common gate, in a well tied to its source), M2 (diode at RFIN), M3 (common source, mirror of M2), replica M1R over M2R, loads RCG and RCS, gate capacitor of M1 | RFIN OUTP OUTN IBAL VDD VSS |
| gilbert | RF pairs MRA1, MRA2 and MRB1, MRB2, squaring pairs MSA1, MSA2 and MSB1, MSB2 as their tails, PMOS control pair MC1, MC2 in its own well, PMOS tail MT | RFP RFN SQP SQN VCP VCN VBP OUTP OUTN VDD VSS |
| bias | NMOS reference MN0 and mirror MN1, PMOS reference MP0 and mirrors MPS and MPB, replica stack of one RF finger MBR on one squaring finger MBS with RS between their gates | IBIAS VRF VSQ VBP IBAL VDD VSS |
| bb_mux | inverter of TEST, two transmission gates a channel | VCIP VCIN VCQP VCQN TVCIP TVCIN TVCQP TVCQN TEST CIP CIN CQP CQN VDD VSS |
| vm_core | input coupling and the filter's bias resistors to VRF, ppf3, coupling and bias resistors to VSQ of the squaring gates, two gilbert cells, load resistors, bias | INP INN VCIP VCIN VCQP VCQN OUTP OUTN IBIAS IBAL VDD VSS |
| vm_top | balun, bb_mux, vm_core (rf_pad joins RFIN when it is drawn) | RFIN OUTP OUTN VCIP VCIN VCQP VCQN TVCIP TVCIN TVCQP TVCQN TEST IBIAS VDD VSS |

Every transistor is drawn in fingers of 5 um, the width of the tables, so that
the tables predict it exactly. Mirror ratios are ratios of finger counts, and
every replica is one or a few fingers of the device that it copies. The
relations below are recomputed in pegsize.equations and tested against hand
values, a numeric square-law pair or an FFT.

| Relation | Source | Use |
|---|---|---|
| balun input resistance 1/gm1 in parallel with 1/gm2, equation 4.3 | thesis, Section 4.1 | gm of each balun branch for 50 ohm, and the predicted input resistance |
| third-order cancellation, equation 4.11 | thesis, Section 4.2.2 | printed by the sizer: the squaring gm2 that would null an RF device's cubic term, against the chosen one |
| cancellation from amplitude and phase error | Linearization Techniques lecture notes, Accuracy Requirements of Cancelling Systems | printed by the sizer for the filter's worst predicted error |
| two-tone IMD3 of an odd polynomial | two equal tones through a cubic | IMD3 of the static sweeps |
| Gilbert product, equations 3.13 to 3.16 | thesis, Section 3.2.1 | checked in the tests only, against a numeric square-law pair |
| squaring-pair tail and the linearised pair, equations 4.4 and 4.5 | thesis, Sections 4.2.1 and 4.2.2 | checked in the tests only |

Four printed forms differ from the recomputed ones, and the code follows the
recomputation. Equation 4.5 halves the bias term and drops W/L from the squared
term, and equation 4.4 mixes k and k'. Equation 4.8 raises the common source
with the injected current where it falls, so the cancelling condition of 4.11
becomes gm2,sq = gm2 - gm3 gm1 / (2 gm2), which gives equal square-law
coefficients for square-law devices, as 4.4 does. Equation 3.16 writes V2 for
the overdrive V2 - vth.

Equation 4.11 leaves out the idle RF pair. While that pair conducted at +FS it
steered the squaring pair's signal current by the sign of the input, and the
whole-cell sweep read -39.6 dBc with four squaring fingers at L = 0.15 um
against -47.3 dBc with two at 0.18 um (the sizer of 4a15b95). With the idle
pair cut off (below) the squaring devices are still chosen on the whole cell.
At gm/ID 8 and the least length the RF devices left 4.11 far from met (a
squaring gm2 of 1.25 mA/V2 against 14.6 mA/V2), and the imd3 bench read
-37.9 dBc at ff_cold, where the cold fast devices sit nearest weak inversion.
At gm/ID 6 and 0.2 um the RF device's own cubic term falls from -68.7 to
-14.8 mA/V3. The squaring devices are the least filter load whose static sweep
meets -46 dBc, the Gilbert cell's share of the architecture's linearity
budget, at every corner. Two fingers at 0.18 um read -57.8 dBc at tt and
-54.8 dBc at ff_cold, the worst corner, where three fingers at 0.15 um, which
the earlier rule took near the null of 4.11 at tt, read -72.9 and -45.4 dBc.
Equation 4.11 asks for a squaring gm2 of 6.96 mA/V2 where these devices give
1.56 mA/V2, so the cell now rests on the linearity of the RF devices more than
on the cancellation. The stronger inversion costs 2.7 to 4.8 dB of gain over
the corners (3.2 dB at tt, 4.8 dB at ff_cold).

At full scale the control pair folds its whole PMOS tail into one tail node.
The I and Q gains are then set by the current left in each RF pair, and when
the folded current equals a squaring tail, the idle pair keeps the small
difference of two large currents (59 uA at tt in the design of 4a15b95) and
the I/Q gain ratio follows every error of either. The PMOS tail therefore folds
more than a squaring tail. The excess can only leave through the output
conductance of the idle tail's squaring devices, so the idle tail node rises
by about the excess over twice their gds, and the idle pair turns off once
that rise takes its VGS well below threshold. Too much folded current is no
better, because the excess also leaks through the off control device into the
active tail, where the errors of both tails' squaring devices reach the
active pair.

The design of 8ef7575 held the idle pair off at the nominal point only.
Under signoff's draws at ff_cold, sample 12 read an amplitude imbalance of
0.578 dB (a ratio of 0.566 dB at 1 GHz) and sample 3 read 0.363 dB, against a
predicted ratio sigma of 0.087 dB there. Each sample's deck was run again in
ngspice with signoff's .spiceinit, every transistor's delvto set to its drawn
value after each reset, and one group of draws returned to zero at a time,
which reproduces the samples exactly. The one-finger squaring replica MBS sets
VSQ for all 24 squaring fingers, and it drew +14.6 mV (2.4 sigma) in sample 12
and +10.0 mV (1.7 sigma) in sample 3. That raises every squaring current and
takes the folded excess of both cells at once. At ff_cold the squaring devices
of 0.15 um had 2.8 times their gds at tt (835 against 296 uS), so the idle
tail rose only 157 mV against 494 mV at tt, and each idle device carried
4.8 uA even at the nominal point. MBS alone puts 53.5 uA into each idle pair of
sample 12 and moves the ratio by nothing, because it moves both cells alike.
Each cell's own squaring draws then set the sign. In sample 12 the Q cell's
drew strong (MSB2 -8.4 mV, MSA1 -4.8 mV), and in sample 3 the idle-side pair
of the I cell did (MSB1 -5.6 mV, MSB2 -4.8 mV). The RF devices, the control
pairs, the bias mirrors, the balun, the mux and the passives each move the
ratio by under 0.04 dB. The table below gives the idle pair currents (both
devices, the I cell at (+FS, 0) and the Q cell at (0, +FS)) and the ratio at
1 GHz at ff_cold. At ff_hot the same samples and groups lead at about half
the size. The samples came from `signoff sim signoff/vecmul.toml quad gainctl
--schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 30` on
8ef7575, and the decks that return the draws were run outside the project and
are not kept.

| Draws returned to zero | Sample 12: I idle, Q idle, ratio | Sample 3: I idle, Q idle, ratio |
|---|---|---|
| none (the sample) | 31.1 uA, 70.5 uA, +0.566 dB | 67.8 uA, 36.1 uA, -0.361 dB |
| MBS | 3.3 uA, 16.2 uA, +0.141 dB | 28.0 uA, 10.2 uA, -0.195 dB |
| the I cell's idle squaring pair | 42.4 uA, 70.4 uA, +0.444 dB | 44.1 uA, 36.1 uA, -0.112 dB |
| the Q cell's idle squaring pair | 31.1 uA, 45.1 uA, +0.300 dB | 67.8 uA, 42.0 uA, -0.299 dB |
| every draw | 9.6 uA, 9.6 uA, -0.001 dB | 9.6 uA, 9.6 uA, -0.001 dB |

The sizer now holds the cut-off against the draws. At every corner the
tables' model of a cell at full scale is solved again with the squaring
replica, the idle tail's squaring and RF devices, the PMOS tail and the
control pair each moved by three of its own threshold sigma towards turning
the idle pair on, and the idle pair must stay under 2 uA there. Two microamps
in weak inversion give the idle pair about 1% of the active pair's gm, or
0.1 dB of the I/Q ratio. Every device at three sigma at once is far rarer than
a three-sigma draw of their sum, and the stacked margin is kept because the
cut-off fails steeply: at ff_cold the drawn idle pair carries 1.45 uA at three
sigma and 35.3 uA at four by the tables, where ngspice reads 33.5 uA at four
in the test that compares the two (tests/test_cutoff.py) and 1.01 uA at three
in a run outside the tests. The PMOS tail takes the count of least ratio sigma
at the worst corner among those that hold the bound. Among even counts, the
squaring devices are the least filter load whose static IMD3 meets -46 dBc at
every corner and whose design then holds the cut-off, the headroom and 90% of
the ratio budget by the tables, which count the squaring devices and PMOS
tails only. Longer squaring devices let the idle node rise further for the same
excess. Two fingers at 0.15 um could not hold the bound with up to 276 tail
fingers (13.5 uA at best), while two at 0.18 um hold it with 235.

SG13G2 holds 2.5 sigma. In trial sizings at three, run outside the project, no
squaring option held both the ratio under 90% of its budget by the tables and
the headroom. Ten fingers at 0.26 um read 0.099 dB (0.096 dB with the control
pair at gm/ID 18), because the larger folded current that the cut-off needs
leaks into the active tail through the off control device at a full scale of
only 0.27 V, and the longer options at 0.30 and 0.33 um, at 0.078 and
0.068 dB, left the replica RF device 5 and 10 mV short of saturation at
ss_hot. Its squaring fingers carry a fifth of the SKY130 current, so its
replica stack is drawn in four fingers, which halves the replica's sigma at
little cost, and its control pair runs at gm/ID 16 instead of 14, which gives
the PMOS tail its headroom at ss_hot.

The sizer then writes the netlist of vm_top and predicts the sigma of the
ratio, of the phase and of the feedthrough at 1 GHz at every corner from
ngspice: every transistor's gate is moved by 1 mV and every resistor and
capacitor by 1% of its value, one at a time, and each device's sigma comes
from the kit's own mismatch formula for its type and geometry, read from the
kit's model files. Each corner's devices are split over four ngspice
processes, and each step is set in place by `alter` on the circuit that
ngspice built once (section 4.1). The sizer fails when the
ratio's predicted sigma is over 0.10 dB at its worst corner. The figures below
were printed by `python3 -m pegsize size` in the `make check` run of this
commit. The drawn idle pair is the cut-off check's, and the leak is the
current of the off control device at +FS.

| Corner | PMOS tail | squaring tail | idle pair at +FS | idle pair, drawn | leak into the active tail | ratio sigma, tables | ratio sigma, ngspice | phase sigma | feedthrough rms |
|---|---|---|---|---|---|---|---|---|---|
| SKY130 tt | 1.364 mA | 1.043 mA | 0.00 uA | 0.02 uA | 79.5 uA | 0.080 dB | 0.081 dB | 0.102 deg | -33.5 dBc |
| SKY130 ss_hot | 1.427 mA | 1.071 mA | 0.00 uA | 0.05 uA | 148.6 uA | 0.069 dB | 0.071 dB | 0.107 deg | -34.4 dBc |
| SKY130 ss_cold | 1.276 mA | 0.993 mA | 0.00 uA | 0.17 uA | 5.0 uA | 0.050 dB | 0.055 dB | 0.104 deg | -32.8 dBc |
| SKY130 ff_cold | 1.314 mA | 1.020 mA | 0.00 uA | 1.45 uA | 28.5 uA | 0.079 dB | 0.081 dB | 0.103 deg | -32.4 dBc |
| SKY130 ff_hot | 1.471 mA | 1.114 mA | 0.01 uA | 0.62 uA | 188.1 uA | 0.083 dB | 0.083 dB | 0.102 deg | -34.6 dBc |
| SG13G2 tt | 1.287 mA | 1.033 mA | 0.00 uA | 1.38 uA | 16.6 uA | 0.080 dB | 0.090 dB | 0.121 deg | -35.2 dBc |
| SG13G2 ss_hot | 1.263 mA | 1.010 mA | 0.03 uA | 1.26 uA | 45.7 uA | 0.078 dB | 0.085 dB | 0.124 deg | -36.4 dBc |
| SG13G2 ff_cold | 1.343 mA | 1.078 mA | 0.00 uA | 1.70 uA | 7.7 uA | 0.088 dB | 0.096 dB | 0.117 deg | -34.5 dBc |

The same ngspice run on the netlists of 4a15b95, with mult added, predicts
0.170, 0.130, 0.221, 0.186 and 0.131 dB at tt, ss_hot, ss_cold, ff_cold and
ff_hot, and on those of 8ef7575, whose idle pair was held off at the nominal
point only, 0.056, 0.098, 0.068, 0.087 and 0.011 dB. The PMOS tail of SKY130
has 235 fingers, where 177 would fold one squaring tail, and the tables give
0.083 dB at the worst corner against 0.089 dB with four fingers more, while
four fewer leave 6.8 uA in the drawn idle pair. The leak makes tt and ff_hot
worse than before, and the cut-off makes ff_cold better. The squaring tails
were cut from 1.1 to 1.02 mA in 0206958 to give back the current that the
raised idle tail node draws through the squaring devices' output conductance,
and full scale is taken at the corner that needs the most.

Every SKY130 transistor drawn with m fingers also carries mult = m, because the
kit's model scales its threshold draw by mult and not by m, so that without it
all the fingers of a device share one draw. On SG13G2 the model scales its
threshold and current-factor draws by m itself, but its width and length draws
are not scaled, so the fingers of one device still share those.

The sizer works at tt and then solves the whole block at every corner and at
two control settings, zero and full scale, from the tables alone. The steps
are given below.

| Step | Rule |
|---|---|
| balun | M1 and M2 give 50 ohm with every gds counted, at branch_ma, for a feed current taken as ideal. M3 is sized at its own VDS to carry the same current, and RCS gives the common-source output the common-gate output's gain. M2 and M3 take even counts. |
| balun feed | drawn in whole PMOS fingers, never above the ideal feed, so that the replica's density and the gate of M1 stay low; the branch current is then trimmed by the fingers of M1, M2 and M3 |
| RF pairs | half a tail at full scale at gm/ID 6 and L 0.2 um (SKY130), or gm/ID 12 at L minimum (SG13G2), in the even count nearest that gm/ID that does not run the device denser |
| control pair | half the PMOS tail at zero control at gm/ID 10 (SKY130) or 16 (SG13G2), in the nearest even count |
| squaring pairs | even counts about the RF count at six lengths, each sized at tt and solved at every corner; a static ngspice sweep of the whole cell at +FS, idle pair included, at 0.2 Vpp gives each its IMD3 at every corner. Of the options that meet -46 dBc at their worst corner, the least gate load whose design at every corner holds the cut-off, the headroom, 90% of the ratio budget by the tables and -46 dBc |
| replica stack | each device drawn in one finger (SKY130) or four (SG13G2) at the finger width and length of the devices that copy it; RS sets the replica tail node so that the squaring devices keep VDSAT + 0.1 V at the worst corner |
| stack feed | finger count trimmed at tt so that the squaring tails carry the request's tail current, which leaves each replica finger within 7% of a squaring finger's current (244 against 261 uA on SKY130), the squaring devices sitting at the higher VDS of the tail node |
| PMOS tail | first trimmed to fold one squaring tail; once the rest has settled, the finger count of least I/Q ratio sigma at the worst corner by the tables' model of a cell at full scale, among those that keep the idle pair under 2 uA at +FS at every corner with its devices drawn against it (above) |
| full scale | the differential control at which the off control device keeps 1% of the PMOS tail, at the corner that needs the most |
| VCM_BB | centred between the lowest control pin at 0.2 V and the PMOS tail's 0.25 V at the worst corner |
| coupling | every corner a tenth of the band's bottom, squaring capacitors ten times their gates |
| ppf3 | sized for the balun's own source (its load resistors at each corner's value, its drains and the input coupling) and for the predicted load of its outputs (RF gates, squaring path, capacitor bottom plate) plus the wiring allowance (section 7) |

The sizer fails with a message when a request cannot be met: a balun current
below what 50 ohm needs, a node without headroom at any corner, a supply
current over the specification's 8 mA with IBIAS 20% high, a finished design
whose balun branch is more than 5% or whose input resistance is more than 10%
from the request at tt, a predicted I/Q ratio sigma over 0.10 dB at its
worst corner, no PMOS tail that holds the idle pair's cut-off against the
draws, no squaring option that meets -46 dBc with a design that holds, or an
odd or single finger count of a device of a matched group (RF quad, squaring
quad, control pair, balun M2 and M3), which its common-centroid rows cannot
split. The figures below were printed by `python3 -m pegsize size` in the
`make check` run of this commit.

| Figure | SKY130 | SG13G2 |
|---|---|---|
| supply current at tt, worst control setting | 6.06 mA | 5.98 mA |
| supply current with IBIAS at 60 uA, worst corner | 7.64 mA (ff_hot) | 7.16 mA (ff_cold) |
| supply current with IBIAS at 60 uA, ff_cold | 7.28 mA | 7.16 mA |
| VRF, VSQ at tt | 1.333 V, 0.971 V | 0.808 V, 0.455 V |
| VCM_BB, full-scale control | 0.48 V, 0.48 V | 0.37 V, 0.27 V |
| gate of M1 at tt | 1.376 V | 0.898 V |
| RF devices, squaring devices, control pair, PMOS tail | 2 fingers at 0.2 um, 2 fingers at 0.18 um, 20 fingers, 235 fingers | 10 fingers at 0.13 um, 10 fingers at 0.26 um, 36 fingers, 136 fingers |
| balun M1, M2, M3 | 32, 34, 18 fingers | 30, 32, 18 fingers |
| replica stack, fingers of each device | 1 | 4 |
| load of each filter output | 58.7 fF | 377.5 fF |
| Gilbert cell IMD3 at +FS, 0.2 Vpp, idle pair included, static sweep | -57.8 dBc at tt, -54.8 dBc at ff_cold | -61.4 dBc at tt, -56.5 dBc at ff_cold |
| idle pair at +FS with the draws against it, worst corner | 1.45 uA (ff_cold), 3 sigma | 1.70 uA (ff_cold), 2.5 sigma |
| least headroom margin, node and corner | 20 mV, PMOS pair sources, ss_cold | 5 mV, squaring gates, ss_hot |
| control multiplexer, fingers a device and worst on-resistance over the corners | 55 fingers, 789 ohm (ss_cold, 1.02 V) | 3 fingers, 583 ohm (ss_hot, 0.68 V) |

The multiplexer is sized at every corner for at most 800 ohm over its passed
range, 20% under the specification's 1000 ohm. The worst point is the dead zone
near 1.0 V on SKY130, where both devices are near threshold, and it is widest at
ss_cold (66 ohm at tt against 789 ohm there with 55 fingers). Sized at tt alone,
as it was before the mux bench, 8 fingers read 5.2 kohm at ss_cold in
`signoff sim signoff/vecmul.toml mux --schematic --corner ss_cold`. The
on-resistance is read with the body bias of each device held at the edge of
the table's grid (0.8 V on SKY130, 0.6 V on SG13G2) wherever it lies beyond,
which it does at some point of every sweep, so the figure is an estimate that
the mux bench checks.

The headroom table of SKY130 at tt and at its worst corner is given below. Each
margin is the least over both control settings, and the level is taken where
that margin falls.

| Node | Level at tt | Margin at tt | Level at ss_cold | Margin at ss_cold | Condition |
|---|---|---|---|---|---|
| OUTP, OUTN | 1.670 V | 1003 mV | 1.612 V | 1019 mV | RF devices VDS >= VDSAT + 0.1 V |
| RF pair gates (VRF) | 1.333 V | 232 mV | 1.376 V | 205 mV | stack feed VSD >= VDSAT + 0.1 V |
| tail nodes | 0.351 V | 73 mV | 0.346 V | 105 mV | squaring devices VDS >= VDSAT + 0.1 V |
| squaring gates (VSQ) | 0.971 V | 465 mV | 0.994 V | 516 mV | replica RF device VDS >= VDSAT |
| PMOS pair sources | 1.394 V | 156 mV | 1.530 V | 20 mV | PMOS tail VSD >= 0.25 V, and >= VDSAT + 0.1 V with both RF pairs on |
| control common mode (VCM_BB) | 0.480 V | 40 mV | 0.480 V | 40 mV | control pair VSD >= VDSAT + 0.1 V, pins >= 0.2 V |
| RFIN | 0.694 V | 694 mV | 0.763 V | 763 mV | inside both rails |
| balun gate (M1) | 1.376 V | 174 mV | 1.521 V | 29 mV | at least 0.25 V below VDD, feed VSD >= VDSAT + 0.1 V |
| balun outputs | 1.741 V | 894 mV | 1.746 V | 836 mV | M1 and M3 VDS >= VDSAT + 0.1 V |

The replica carries no signal, so it is held only to saturation. The RFIN row
shows the level that M2 sets, and its margin to the nearer rail cannot fall
below zero. At full scale the idle tail node rises until the control device
that feeds it leaves saturation, which is what cuts the idle RF pair off, so
the control pair and the PMOS tail are held to saturation only at the settings
where both RF pairs conduct.

At 1.2 V the SG13G2 RF devices run at gm/ID 12, because VRF, one RF VGS above
a tail node that keeps the squaring devices saturated, must leave the stack
feed its own VDSAT below VDD. A trial at gm/ID 10 left the stack feed 45 mV
short at ss_hot. Squaring devices at the least length sit near weak inversion,
where they square poorly (-35.0 dBc with eight fingers at 0.13 um). Ten
fingers at 0.26 um, the least load that meets -46 dBc at every corner, read
-56.5 dBc at ff_cold and load each filter output with 378 fF. Its imd3 and
bandwidth rows are stretch rows.

### 4.1 Sizer time

The sizer's time goes into the tables' model of the Gilbert cell, whose
nested solvers ask the tables for about ten million points a kit, and into
ngspice: the matching run, the static sweeps of the squaring options and,
on SG13G2, a Monte Carlo of 400 devices for each transistor geometry whose
threshold sigma is wanted. `python3 -m pegsize size` keeps the wall time of
each stage in the sizing record (stages) and prints it last. A stage begun
inside another counts as its own, so the tail search of the chosen design is
not counted again in its design, while the tail searches of the trials are
part of the squaring trials. The table below gives the stages in runs of
`python3 -m pegsize size` outside CI on this machine, the two kits side by
side as in `make check`, each with every core (`--jobs 8` on eight cores, and
`--jobs 2` under `taskset -c 0,1` on two).

| Stage | SKY130, 8 cores | SG13G2, 8 cores | SKY130, 2 cores | SG13G2, 2 cores |
|---|---|---|---|---|
| tables read | 1.4 s | 0.3 s | 4.3 s | 0.5 s |
| passive fits | 0.5 s | 0.2 s | 1.3 s | 0.4 s |
| balun | 0.1 s | 0.1 s | 0.2 s | 0.1 s |
| squaring trials | 15.9 s | 23.3 s | 32.9 s | 62.3 s |
| squaring IMD3 runs | 2.8 s | 2.2 s | 9.6 s | 4.8 s |
| tail search | 3.1 s | 5.4 s | 7.7 s | 10.9 s |
| chosen design at every corner | 8.2 s | 7.7 s | 14.5 s | 6.1 s |
| chosen design's IMD3 | 0.8 s | 0.3 s | 2.4 s | 0.8 s |
| checks at every corner | 1.0 s | 1.8 s | 1.5 s | 3.1 s |
| ppf3 | 9.5 s | 13.9 s | 10.0 s | 17.3 s |
| bb_mux | 0.2 s | 0.0 s | 0.2 s | 0.0 s |
| matching run | 11.5 s | 26.7 s | 63.3 s | 101.9 s |
| proof of vm_top | 0.0 s | 0.0 s | 0.0 s | 0.0 s |
| whole sizer | 55.0 s | 81.9 s | 148.0 s | 208.1 s |

The times before and after the measures below are given in the next table,
from the same kind of runs at 6112e5a (with the `--jobs` that its make size
gave, 4 on eight cores and 1 on two) and at this commit.

| Kit | 8 cores, 6112e5a | 8 cores, this commit | 2 cores, 6112e5a | 2 cores, this commit |
|---|---|---|---|---|
| SKY130 | 287 s | 55 s | 475 s | 148 s |
| SG13G2 | 384 s | 82 s | 642 s | 208 s |

None of the measures changes a sizing rule or a figure that a rule reads.

| Measure | Where |
|---|---|
| a point of a table is read from flat views of its arrays, with the same blend in the same order of operations, so that it gives the same float as before (the reference interpolation is kept as `at_reference`, and a test compares the two to the bit) | pegsize.lookup |
| each table keeps the points that it was asked for, up to 500 000, because the solvers ask for each point about four times (a current, then the small-signal values of the solution found); its arrays are read-only | pegsize.lookup |
| the squaring options are sized at tt in forked workers, one option a worker, each the same computation as before | pegsize.sizing |
| the PMOS tail's coarse and fine grids of counts are evaluated at once in forked workers | pegsize.sizing |
| the five threshold sigmas of the cut-off check are asked for at once, and the matching run's sigmas one geometry each, `jobs` at a time | pegsize.sizing, matching |
| the matching run sets each step in place by `alter` on the circuit that ngspice built once, where the old path set a parameter and rebuilt the circuit by `reset` for every run, which set the models up again; each corner's devices are split over four processes, a count that does not depend on `--jobs`, so that the figures do not either | pegsize.sizing.matching |
| a stepped device runs at five control settings, since the sixth, (1, 1), gives only the nominal gain that the feedthrough is counted against | pegsize.sizing.matching |
| the tables of a kit are read in threads | pegsize.sizing |
| the filter's conductance and capacitance matrices are summed from a list of stamps in the order of the element stamps, and the taper reads its gain from the same tt response as its worst figures | pegsize.ppf |
| make size gives each sizer every core (`--jobs`), so that the kit that finishes later takes them all | Makefile |

`python3 -m pegsize.sizing.compare OLD NEW --kit K` compares two build folders:
every value of every parameter include must be equal, and every figure of the
sizing record within 0.1% of its old value, run times aside. Integers, names
and a figure that one run lacks must be equal. Ranked lists whose items are
named (the largest contributors of the matching budget) are compared name by
name, because twins of equal share may trade places. The runs of 6112e5a and
of this commit in the table above give equal parameter includes on both kits,
on eight cores and on two, and the runs of this commit on eight and on two
cores give equal sizing records.
Every difference of their sizing records lies in the matching budget. On
SKY130 six figures differ, by 1.7e-14 at most, and on SG13G2 38 figures
differ, by 5.0e-6 at most (a contributor's share at tt); the predicted ratio
sigma at SG13G2's tt moves from 0.0897003401 to 0.0897003407 dB. The PSP
operating point that ngspice finds after `alter` differs from the one that it
finds after `reset` by about a millionth of the response, where the BSIM4
operating point of SKY130 is the same to the printed digit. The parameter
includes that the netlists, the proof and signoff read hold the same values,
and the CI runs of `make check` at 6112e5a and at this commit, each on eight
cores, wrote equal build/signoff/vecmul/spec/values.csv and
build/signoff/vecmul_sg13g2/spec/values.csv.

`make bench-size` times the old path and the new path of the first three
squaring options and of the matching run at tt, one after the other in one
run, each new path on the `--jobs` that make size gives, and prints the ratio.
Each path reads the tables afresh and asks the kit for its threshold sigmas
afresh. One run on this machine, with nothing else running, gave the figures
below. The trials of both paths came out equal, and the matching responses of
the two paths differ by 0 (SKY130) and 4.2e-8 (SG13G2) of the full-scale
response.

| Kit | Squaring trials, old path | New path, 8 jobs | Ratio | Matching run at tt, old path | New path, 8 jobs | Ratio |
|---|---|---|---|---|---|---|
| SKY130 | 16.0 s | 1.8 s | 8.77 | 35.1 s | 1.5 s | 23.60 |
| SG13G2 | 18.9 s | 3.5 s | 5.36 | 77.3 s | 6.9 s | 11.13 |

## 5 Schematics

Every cell is an xschem schematic in xschem/, with a symbol of the same name
whose pins give the subcircuit's port order. One drawing serves both kits. The
devices are the project's own symbols, whose netlist format calls
xschem/pegsize.tcl with the kit that is chosen when the netlist is written, so
the same instance becomes an nfet_01v8 or an sg13_lv_nmos. Every size on a
drawing is the name of a parameter of the kit's includes
(build/params/K/*.spice), or an expression of such names, and the netlister
reads the includes itself and writes plain numbers, which LVS and the benches
need. The device symbols are listed below.

| Symbol | Attributes | SKY130 | SG13G2 |
|---|---|---|---|
| nfet, pfet | w (finger width), l, m (fingers, each a device of its own) | nfet_01v8, pfet_01v8, each finger with the diffusion of the kit's own symbols | sg13_lv_nmos, sg13_lv_pmos, one gate a finger (ng = 1) |
| resistor | w, l, strips | res_high_po of 1.41, 2.85 or 5.73 um, one instance a strip | rppd of 0.5 um or wider, one instance a strip |
| capacitor | w, l | cap_mim_m3_1, top plate first | cap_cmim, top plate first |

`make netlists` runs xschem in batch (xschem/netlist.tcl) for each kit and
writes build/netlist/K/CELL.spice, each holding the cell and every subcircuit
under it. The proof, the cross-check, the budget, the benches and LVS read these
files, the ppf3 layout is drawn from its netlist, and the sizer's static sweep
netlists the gilbert drawing for each trial size. Nothing is written when a
drawing fails, and the message names the file, line or parameter. A drawing
fails on a missing include, a line of an include that is no `.param NAME =
NUMBER`, a name given twice, a size that names no parameter or is a number
typed into the drawing, a finger or strip count that is not whole, a resistor
width that the kit does not draw, or an unknown kit.

A cell opens from the project's root with
`PEGSIZE_KIT=sg13g2 xschem --rcfile xschem/xschemrc xschem/vm_top.sch`
once `make` has sized the kit (sky130 without the variable), and the device
texts show that kit's sizes. `make figures` exports every schematic as SVG with
the sizes of each kit, for example the SKY130 drawings below.

| Cell | Figure |
|---|---|
| vm_top | [build/figures/sky130/vm_top.svg](build/figures/sky130/vm_top.svg) |
| vm_core | [build/figures/sky130/vm_core.svg](build/figures/sky130/vm_core.svg) |
| ppf3 | [build/figures/sky130/ppf3.svg](build/figures/sky130/ppf3.svg) |
| gilbert | [build/figures/sky130/gilbert.svg](build/figures/sky130/gilbert.svg) |
| balun | [build/figures/sky130/balun.svg](build/figures/sky130/balun.svg) |
| bias | [build/figures/sky130/bias.svg](build/figures/sky130/bias.svg) |
| bb_mux | [build/figures/sky130/bb_mux.svg](build/figures/sky130/bb_mux.svg) |

## 6 Operating-point proof

`make proof` runs an ngspice operating point of each generated netlist and
compares every transistor's drain current, gm and VGS - VTH with the sizer's
prediction in build/sizing/K.json, and then the figures below. Every cell is
run at tt, and vm_top also at every other corner and at every corner with
IBIAS at 60 uA, so that the corner predictions of the headroom table and of
the supply current are checked too. The cells are biased as the sizer
predicts, with ideal bench sources for the levels that another cell supplies,
and the control at zero, where every device conducts. The multiplexer's
switches carry no DC current and are not compared. The tolerances are given
below.

| Quantity | Tolerance | Bench |
|---|---|---|
| drain current | 5% | every transistor of balun, gilbert, vm_core and vm_top |
| gm | 10% | the same |
| VGS - VTH | 50 mV | the same |
| gain | 1 dB | balun outputs at 1 GHz; vm_core at 1 GHz and full scale, through the filter |
| input resistance | 10% | RFIN at 1 GHz, balun and vm_top |
| cell transconductance | 10% | gilbert at full scale, 10 MHz |
| supply current | 5% | vm_top, from the VDD source that also feeds IBIAS |
| node levels | 20 mV | vm_top: VRF, VSQ, a tail node, the PMOS pair sources, the outputs, RFIN and the gate of M1 |

In the `make check` run of this commit all 1250 comparisons of SKY130 (five
corners, two IBIAS values) and all 806 of SG13G2 (three corners) passed. At tt
the worst drain current of SKY130 was 0.2% off, the worst gm 2.8% (the table
refers gm to the terminals, where BSIM4 reports the inner one) and the worst
VGS - VTH 4.2 mV; on SG13G2 the three were 0.4%, 0.4% and 0.3 mV. Over the
other corners the worst device of SKY130 was 3.5% off in gm, at ff_cold with
IBIAS raised, and that of SG13G2 0.3% off in drain current, at ss_hot with
IBIAS raised. The figures at tt are given below.

| Figure | SKY130 predicted | SKY130 ngspice | SG13G2 predicted | SG13G2 ngspice |
|---|---|---|---|---|
| balun input resistance | 50.3 ohm | 50.7 ohm | 49.9 ohm | 50.1 ohm |
| balun common-gate gain | -0.28 dB | -0.40 dB | -0.35 dB | -0.46 dB |
| balun common-source gain | -0.64 dB | -0.62 dB | -0.65 dB | -0.63 dB |
| gilbert transconductance at +FS | 3.06 mS | 3.06 mS | 6.15 mS | 6.16 mS |
| vm_core gain at 1 GHz, both cells at +FS | -13.43 dB | -13.34 dB | -14.24 dB | -14.19 dB |
| vm_top input resistance | 50.3 ohm | 50.5 ohm | 49.9 ohm | 49.6 ohm |
| vm_top supply current, control at zero | 5.689 mA | 5.689 mA | 5.577 mA | 5.581 mA |
| VRF | 1.333 V | 1.333 V | 0.808 V | 0.808 V |
| tail node, control at zero | 0.441 V | 0.441 V | 0.332 V | 0.332 V |
| PMOS pair sources, control at zero | 1.349 V | 1.349 V | 0.861 V | 0.861 V |
| outputs, control at zero | 1.670 V | 1.670 V | 1.060 V | 1.060 V |

Three figures at other corners carry findings of the plan review. With IBIAS
at 60 uA at ff_cold the SKY130 block draws 6.822 mA in ngspice (6.819 mA
predicted). At ss_cold the gate of M1 sits at 1.520 V and the PMOS pair sources
at 1.530 V, 0.28 V and 0.27 V below VDD. At ss_hot the input resistance rises
to 63.6 ohm.

The proof also fails when a bias level is typed in 0.3 V low: a test replaces
the bias network's VRF in a copy of vm_core with a typed source, and the RF
devices then miss their overdrive by far more than 50 mV.

## 7 ppf3

The filter is driven by the balun's own loads. Each input line is the balun's
load resistor in res_high_po (RCG on INP, RCS on INN, each two strips of
5.73 um), with the drain of M1 or M3 and the bottom plate of the input coupling
capacitor on its node, then the coupling capacitor of vm_core and the bias
resistor to VRF. The sizer takes each of these at every corner from the kit's
values, and the drains at tt from the tables. The source values are given
below.

| Part | INP (common-gate line) | INN (common-source line) |
|---|---|---|
| load resistor, tt (ss_hot, ff_cold) | 100.1 ohm (118.3, 84.4) | 104.6 ohm (123.8, 88.2) |
| drain of M1 or M3 | 109.2 fF | 55.7 fF |
| bottom plate of the coupling capacitor | 70.0 fF | 70.0 fF |
| coupling capacitor, bias resistor, tt | 11.37 pF, 5.0 kohm | 11.37 pF, 5.0 kohm |

The filter is sized in four steps. The thesis guideline (High Linearity
Broadband RF Vector Multiplier for Analog/RF Pre-distortion, Section 3.1.2)
spreads three poles over the band widened by the kit's RC spread, which ngspice
reads from res_high_po and cap_mim_m3_1 at the five corners. The impedance
level is scaled, with the poles kept, for the least droop of |I + Q| from 1 to
2 GHz, and the three resistors are moved for the least worst phase error over
0.7 to 2 GHz at every corner. The last step takes the three resistors and the
three capacitors as free variables, which moves the poles and the impedance of
each stage together, and keeps the most gain to the I outputs at 1 GHz and tt
with the worst droop held at the request's 1.8 dB and the worst phase error at
1.87 deg, under the filter's 1.9 deg share of the block's 3 deg. The result is
realised as res_high_po of 5.73 um width and square MIM capacitors, and placed
again on the realised geometry until it holds the phase share, because the
corner spread of a resistor follows its length. The first stage is tied, so
each input line drives two adjacent nodes.

The sizes below were written by `python3 -m pegsize size --kit sky130` from
designs/vecmul.toml in the `make check` run of this commit. Against the equal
capacitors of the phase-only placement (389 fF), the stages are tapered by
2.32, 1.61 and 0.94 in impedance. The phase-only placement leaves 2.73 dB of
droop at ss_hot with this source, and the taper costs 0.50 dB of gain to the I
outputs at 1 GHz and tt (-11.66 dB against -11.16 dB).

| Device | Size | Value at tt |
|---|---|---|
| R1, each branch | res_high_po of 5.73 x 5.14 um | 364 ohm |
| R2, each branch | res_high_po of 5.73 x 7.93 um | 522 ohm |
| R3, each branch | res_high_po of 5.73 x 9.87 um | 632 ohm |
| C1, each branch | cap_mim_m3_1 of 9.01 x 9.01 um | 168 fF |
| C2, each branch | cap_mim_m3_1 of 10.86 x 10.86 um | 242 fF |
| C3, each branch | cap_mim_m3_1 of 14.21 x 14.21 um | 412 fF |
| load, each output | 58.7 fF of gates and coupling capacitor predicted by the sizer, and 30 fF of wiring | 88.7 fF |

The RC product that the sizer read from the kit moves from 0.738 (ff_cold) to
1.342 (ss_hot) of its typical value, so the poles are spread over 0.52 to
2.68 GHz. The guideline gives k = 2.02 and a least image rejection of 36.8 dB,
which is 1.66 deg of phase error alone.

The ppfq bench drives the filter as the sizer models it: 0.5 V behind each
load resistor, drawn in the kit's res_high_po so that it follows the corner,
the predicted drain and plate capacitance on its node, and the coupling
capacitor and bias resistor in the kit's devices. The table below compares the
prediction of the nodal model with the bench on the extracted layout. Both come
from the CI run of `make check` on this commit (signoff/vecmul.toml,
build/signoff/vecmul/spec/values.csv).

| Corner | Phase error, predicted | Phase error, extracted | Amplitude, extracted | Droop 1 to 2 GHz, predicted | Droop, extracted |
|---|---|---|---|---|---|
| tt | 1.867 deg | 1.864 deg | 0.0097 dB | 1.50 dB | 1.50 dB |
| ss_hot | 1.865 deg | 1.863 deg | 0.0105 dB | 1.80 dB | 1.80 dB |
| ss_cold | 1.839 deg | 1.837 deg | 0.0101 dB | 1.68 dB | 1.68 dB |
| ff_cold | 1.881 deg | 1.874 deg | 0.0087 dB | 1.57 dB | 1.57 dB |
| ff_hot | 1.872 deg | 1.878 deg | 0.0092 dB | 1.52 dB | 1.52 dB |

The specification allows 2.5 deg and 0.3 dB. The project's row ppf_droop holds
the droop at 2.0 dB, the filter's share of the bandwidth budget, and is met at
every corner. `python3 -m pegsize crosscheck` runs the ppfq bench on the schematic
netlist in ngspice at tt and compares its band figures, and the gain and angle
of I at 1 GHz, with the nodal model fed the kit's values of the same devices.
The residuals were below 0.00001 in every figure (phase error 1.8754 deg, droop
1.2768 dB, gain -11.1775 dB).

The layout holds one row per stage. Each row has a resistor bank of nine
slots in its middle, with a dummy resistor at both ends and between branches,
and two capacitors on each side, placed so that the I and Q capacitors of every
stage share a centroid. The tracks between the rows are padded to equal length
for the nets of one channel. The design request holds the drawn wiring as an
estimate: 20.5 fF to VSS on each input, 17.8 and 21.7 fF on the inner nodes and
10.2 fF on each output, and beside each MIM 0.80 fF plus 0.0884 fF for each
um2 of plate. That rule was fitted to six plates of 8.5 to 15.9 um a side from
two extractions, within 0.05 fF, and the sizer applies it to each stage's
capacitor as it moves. `python3 -m pegsize parasitics` compares the estimate with a fresh
extraction in every `make check`, and the extraction of this commit gave 19.95,
17.65, 21.07 and 10.00 fF on the nodes and 7.99, 11.22 and 18.66 fF beside the
MIMs of the three stages. The nodes lie 0.13 to 0.66 fF under the estimate and
the MIM fringes within 0.02 fF of it.

## 8 Gilbert cell layout

The Gilbert cell is drawn by pegsize/layout/gilbert.py from the gilbert
netlist, which gives every device, size and finger count, so a change of the
drawing or the sizes reaches the layout at the next `make layout`. Every finger
is a one-finger device of the kit's Magic generator, 5 um wide, and the rows
share the helpers of pegsize/layout/rows.py (rows, dummies, taps, tracks and
spines) and pegsize/layout/shapes.py (vias, straps and taps), which ppf3 uses
as well. The rows are listed below from the bottom of the cell up.

| Rows | Devices and order | Dummies and tap | Tracks above, below |
|---|---|---|---|
| sq1, sq2 | MSA1 MSB1 MSB2 MSA2, and the reverse above, so the four centroids coincide | one at each end, on VSS; p-tap to VSS | VSS, TA, TB; SQP and SQN |
| rf1, rf2 | MRA1 MRB1 MRB2 MRA2, and the reverse above | one at each end, on VSS; p-tap to VSS | TA, TB, OUTN, OUTP, VSS; RFP and RFN |
| pair1, pair2 | MC1 MC2 MC2 MC1 repeated, ten fingers of each a row, the same from either end | one at each end, on PS; n-tap to PS in the pair's own n-well | TA, TB, PS; VCP and VCN |
| tail1 to tail6 | MT, 39 or 40 fingers a row | one at each end, on VDD; n-tap to VDD in the tail's n-well | PS, VDD; VBP |

Sources and drains rise on metal1 to metal2 tracks above their row and the
gates fall to tracks below it. Metal3 spines join the tracks of a net from row
to row and run to the ports, RFP, RFN, SQP, SQN, OUTP and OUTN at the bottom
edge and VCP, VCN and VBP at the top. VSS is a metal4 strap along the bottom
edge and VDD one along the top, each fed by three metal3 spines. A p-tap ring
to VSS encloses the n rows on the line of the outer VSS spines and is tied to
them beside every n row. The cell reads
the same mirrored about its vertical axis with the P and N nets of the RF
input, the squaring input and the output swapped. The P and N tracks of each
quad take opposite orders in its two rows, so each net of a pair has the same
wire as its twin. TA, TB and PS are labelled on metal2 as well as the ports, so
they keep their names through extraction.

The placement check (`make check-placement`, and a step of `make layout`)
reads the record that the generator writes beside the layout and the netlist.
It fails when two centroids of a matched group lie more than 5 nm apart, when a
row does not end in a dummy, or when a device's finger count, total width or
length differs from the netlist's. On the drawn cell every device has its
netlist's fingers and width and every group's centroids coincide, as the table
below gives.

| Group | Devices | Fingers each | Width each | Largest centroid distance |
|---|---|---|---|---|
| rf_quad | MRA1, MRA2, MRB1, MRB2 | 2 | 10 um | 0.0 nm |
| squaring_quad | MSA1, MSA2, MSB1, MSB2 | 2 | 10 um | 0.0 nm |
| control_pair | MC1, MC2 | 20 | 100 um | 0.0 nm |
| pmos_tail | MT | 235 | 1175 um | 0.0 nm |

The supply drop of the drawing is computed by `python3 -m pegsize.layout.drop`
from the drawn straps, spines, tracks, vias and columns, the sheet and cut
resistance of the Magic tech file and the largest drain current that the
operating-point proof gives each device at any corner. It fails above the
2 mV that the architecture allows from a pin to any device. The figures below
come from the `make check` run of this commit.

| Net | Current | Worst drop | Where |
|---|---|---|---|
| VSS | 2.602 mA | 1.568 mV | the upper squaring row |
| VDD | 1.749 mA | 0.684 mV | the lowest tail row |

signoff's drc, lvs and pex pass on the cell. gilbert.area_um2 is 9587 um2
(66.1 x 145.0 um) and gilbert.wiring_fF is 1573.2 fF, extracted with resistance.
KLayout renders each drawn cell into build/figures/sky130/CELL_layout.png
(`python3 -m pegsize.layout.render --kit sky130`, a step of `make layout`).
The gilbert layout is shown below.

![gilbert layout, 9587 um2](build/figures/sky130/gilbert_layout.png)

The ppf3 layout is shown below.

![ppf3 layout, 12278 um2](build/figures/sky130/ppf3_layout.png)

### 8.1 Wiring against the allowance

The sizer holds a wiring allowance for the nets of one Gilbert cell in
designs/vecmul.toml ([gilbert.wiring]) and records it with the pole of the
active tail node at maximum gain at every corner. `python3 -m pegsize
parasitics --kit sky130 --cell gilbert` (a step of `make parasitics`) reads the
extraction and fails where a net's capacitance to VSS, or a tail node's
capacitance to the other nets, lies more than 15% or 1 fF over its allowance.
The first extraction of the drawn cell lay over on the tail nodes and the
outputs, so those allowances now hold the drawn values with their source named,
as Section 5.3 of the architecture gives the loop. The figures below come from
the `make check` run of this commit.

| Net | Drawn to VSS | Allowance | Drawn to other nets | Allowance |
|---|---|---|---|---|
| RFP, RFN | 6.15, 5.50 fF | 10.0 fF | 9.07, 9.69 fF | |
| SQP, SQN | 5.92, 6.49 fF | 10.0 fF | 5.18, 4.57 fF | |
| TA, TB | 21.41, 13.61 fF | 21.5 fF | 73.76, 87.20 fF | 87.0 fF |
| PS | 68.78 fF | 100 fF | 667.87 fF | |
| OUTP, OUTN | 5.92, 5.92 fF | 6.0 fF | 17.51, 17.50 fF | |

The pole of the active tail node with the drawn wiring is 5.56 GHz on TA and
5.40 GHz on TB at ss_hot, its worst corner, under the 10 GHz that the bandwidth
budget of Section 2.3 gives the Gilbert cell's internal nodes. The devices alone
give 10.96 GHz there (97.9 fF at 6.74 mS). Most of each tail node's wiring
couples to PS, about 1.9 fF for each of the 20 control-pair fingers on the
node, and about half of that lies inside the kit's device, between the source
and drain contact columns of each 5 um finger, which the transistor model does
not hold. A drawing of these sizes in one-finger devices therefore cannot hold
the target, and the bandwidth rows of the extracted vm_top will carry the
difference; the sizer prints the shortfall in every `make size`. TA and TB differ
by 5.6 fF in total, because their spines and tracks have other neighbours.

The hand calculation of SQP, from the area and fringe capacitance per um of the
tech file's extract section for each layer of its drawn wire, gives 4.91 fF
against 5.92 fF extracted, 17% under, inside the 20% that the test allows. The
same estimate of SQN (4.91 against 6.49 fF) falls 24% under, a listed miss of
the tests: its lower gate track lies beside the VSS strap.

### 8.2 The extracted cell at its operating point

`make extracted-op` runs the proof's gilbert bench on the schematic and on
signoff's extraction at tt and at ff_hot, where the tail node has the least
margin, at zero control and at maximum gain, each corner at the sizer's own
bias levels. It compares the current of every port and the voltage of TA, TB
and PS, within 1% or 2 mV, and prints the tail-node margin (VDS - VDSAT - 0.1 V
of the worst squaring finger).

The extraction as written moves the RF drain currents by 33 to 39%. Magic's
resistance extraction joins each transistor terminal at one point of its
diffusion and reaches the contacts through the diffusion and single cuts beside
that point, about 90 ohm for a 5 um finger, while the current of a finger
enters along its whole width, its 14 contact cuts in parallel hold about
13 ohm on n+ diffusion, and the kit's models already hold the contact and
extension resistance (rdsw). These figures are printed and not judged. The
limits judge the same netlist with every resistor at a transistor terminal
shorted, which keeps the wires, vias and straps. Because that shorting also
reaches the pieces of the rails next to the terminals, the rail drop is judged
by the drawn straps above. The figures below come from the `make check` run of
this commit.

| Corner, control | I(OUTP) schematic | as extracted | terminals joined | I(VDD) joined | V(TA) joined | V(PS) joined | Tail-node margin, schematic / joined |
|---|---|---|---|---|---|---|---|
| tt, zero | 361.04 uA | -39.1% | -0.020% | +0.000% | -0.06 mV | -0.01 mV | 156.8 / 156.7 mV |
| tt, maximum | 459.26 uA | -33.0% | -0.016% | +0.000% | -0.09 mV | -0.01 mV | 67.3 / 67.2 mV |
| ff_hot, zero | 379.61 uA | -36.3% | -0.018% | +0.000% | -0.06 mV | -0.01 mV | 114.1 / 114.1 mV |
| ff_hot, maximum | 438.89 uA | -32.6% | -0.015% | +0.000% | -0.07 mV | -0.01 mV | 24.9 / 24.8 mV |

Every port current and labelled net of the joined netlist lies within its
limit at both corners. I(OUTN) matches I(OUTP) within 0.03%, and the gates
draw under 1 nA on both sides.

## 9 Benches

The benches of vm_top are ngspice decks under benches/, run by signoff at every
corner of each kit. benches/vm_top_conditions.sp holds the operating
conditions that they share, and each kit's configuration includes the sizer's
build/params/K/vm_top.spice, which gives VCM_BB, full scale and IBIAS, so that
one deck serves both kits. The conditions are given below.

| Condition | Value |
|---|---|
| supply | 1.8 V (SKY130), 1.2 V (SG13G2), from the corner |
| RF source | 1 V AC behind 50 ohm and an ideal DC block of 1 F, or 1 nF in the bbbw transient, where 1 F stalls the time step |
| output load | 50 fF from each output to VSS |
| bias reference | 50 uA into IBIAS from the bench VDD (the parameter ibias) |
| controls | VCM_BB plus and minus half of the setting, from 50 ohm into each pin, through bb_mux with TEST low and the test pins at VCM_BB |
| maximum gain | VCI = VCQ = +FS |

The benches and their figures are listed below. The ac, gainctl, quad, bbbw,
imd3 and imd3path figures are read by post scripts in pegsize.measure from the data that ngspice
writes, and a script fails on a missing or garbled file, a missing or repeated
setting, or a response that never leaves its 3 dB window inside the sweep.

| Bench | Stimulus | Figures |
|---|---|---|
| op | DC at (+FS, +FS) and (0, 0) | op.idd_ma, the larger supply current of the two settings (with idd_max_ma, idd_zero_ma and the PMOS tail VSD of each) |
| ac | AC at maximum gain, 40 points a decade from 0.1 to 5 GHz | ac.gain_db, from the source EMF to the differential output at 1 GHz; ac.bw_ghz, the highest f with the gain within 3 dB of the 1 GHz gain from 0.7 GHz up to f, found in log frequency |
| gainctl | AC at 1 GHz on the 5 x 5 grid of VCI and VCQ in {-FS, -FS/2, 0, FS/2, FS} | gainctl.range_db, largest minus smallest gain; gainctl.feedthrough_dbc, gain at (0, 0) against the largest; gainctl.gain_max_db |
| quad | AC at 14 points from 0.7 to 2 GHz at (+FS, 0), (-FS, 0), (0, +FS) and (0, -FS) | quad.phase_err_deg and quad.amp_imb_db, the worst over the band of HI = (H(+FS,0) - H(-FS,0))/2 against HQ likewise, which leaves the feedthrough out, with HQ leading HI by 90 deg as drawn; quad.ratio_1ghz_db and quad.phase_1ghz_deg, both signed at 1 GHz |
| bbbw | VCI at FS/2 and VCQ at zero, a 1 GHz carrier of 5 mV at the source EMF, and five baseband tones of FS/200 each at 10, 50, 100, 200 and 400 MHz on VCI ahead of the 50 ohm sources; 250 ns transient at a 10 ps step, the last 100 ns kept | bbbw.bw_mhz, the -3 dB point of the upper sidebands against the 10 MHz one, each divided by the RF gain at its own frequency and by its tone, or 400 MHz as a stated lower bound (bbbw.bw_bound = 1) where none falls 3 dB; bbbw.sb50_db to sb400_db, the levels so found; bbbw.usb10_dbc; bbbw.slope_err_db |
| imd3 | vm_core at +FS from ideal control sources, with two tones at 1000 and 1005 MHz from an ideal differential source at its input, each set from the AC gain so that together they swing 0.204 Vpp at the weaker Gilbert input; 300 ns at a 10 ps step, the last 200 ns kept | imd3.imd3_dbc, the worse of the two IM3 products (995 and 1010 MHz) at the output against the weaker tone; imd3.drive_vpp, the lesser peak-to-peak of the two Gilbert inputs over the window (with each product, each cell's drive and the output tone in dBV) |
| imd3path | vm_top with both tones from the 50 ohm source at RFIN, set alike for 0.204 Vpp at the weaker Gilbert input, and a second balun with its own bias network driven by the same tones and loaded by 50 fF a side | imd3path.imd3_dbc and imd3path.drive_vpp as for imd3; the same IM3 figure at the balun outputs (balun_dbc), at the I cell's Gilbert input (gilbert_in_dbc) and at the lone balun's outputs (balun_alone_dbc) |
| noise | .noise at maximum gain at 1 GHz against the RF source, and an AC point with 1 A into OUTP | noise.out_nv, the differential output noise density; noise.zout_ohm, the differential output impedance |
| mux | DC sweep of the passed voltage from 0.2 to 1.4 V in 10 mV steps through the eight gates of bb_mux, functional gates with TEST low and test gates with TEST high, 10 mV across each | mux.ron_ohm, the worst on-resistance of the eight (with each gate's worst, and ron_0v8_ohm of the functional CIP gate at 0.8 V) |
| ppfq | AC from 0.7 to 2 GHz on ppf3 with the balun's source and the sized load | ppfq.phase_err_deg, ppfq.amp_imb_db, ppfq.droop_db |

The bbbw script takes a coherent FFT of the last 100 ns, whose 10 MHz bins
hold the carrier, the tones and every sideband. It fails when the window is not
a whole number of cycles of each, when any other bin of the control or RF
record stands within 60 dB of its weakest line (a line off its bin), or when
the 10 MHz sideband is more than 1 dB from the carrier times the AC slope of
the gain with VCI, taken from the gain at 0.49 and 0.51 of full scale. That
second method catches a lost factor of 2 in the FFT's scale. Between the two
tones that bracket the -3 dB point, the linear magnitude is interpolated against
log frequency, so a single pole at 30 MHz reads 27.9 MHz, because the 10 MHz
reference is itself 0.46 dB down.

The imd3 script takes a coherent FFT of the last 200 ns, whose 5 MHz bins hold
both tones and both third-order products, and fails on a record that is not
200 ns long, a step that is not uniform, or an input record with any other bin
within 60 dB of its weaker tone. imd3path reads the same figure at each stage
of one run.

vm_top has no layout yet, so signoff judges its rows on the schematic (items
ROW/schematic) and keeps each row's extracted item open on signoff/pending.
The figures below come from the CI run of `make check` on this commit
(build/signoff/vecmul/spec/values.csv and its SG13G2 counterpart).

| Corner | op.idd_ma | ac.gain_db | ac.bw_ghz | gainctl.range_db | quad.phase_err_deg | quad.amp_imb_db |
|---|---|---|---|---|---|---|
| SKY130 tt | 6.062 | -13.89 | 3.584 | 268.2 | 1.9107 | 0.0145 |
| SKY130 ss_hot | 6.005 | -14.67 | 2.970 | 270.4 | 1.9032 | 0.0165 |
| SKY130 ss_cold | 5.808 | -11.65 | 3.165 | 268.0 | 1.8815 | 0.0179 |
| SKY130 ff_cold | 6.232 | -12.53 | 4.138 | 271.1 | 2.8694 | 0.0094 |
| SKY130 ff_hot | 6.585 | -15.68 | 3.945 | 270.4 | 1.8095 | 0.0091 |
| SG13G2 tt | 5.987 | -14.95 | 2.530 | 232.9 | 1.8789 | 0.0026 |
| SG13G2 ss_hot | 5.817 | -15.28 | 2.408 | 241.4 | 1.9114 | 0.0021 |
| SG13G2 ff_cold | 6.262 | -14.97 | 2.566 | 234.0 | 1.8025 | 0.0033 |

The specification asks for at most 8 mA, at least 2 GHz, at least 20 dB, at
most 3 deg and at most 0.5 dB, and on SKY130 each is met at all five corners.
On SG13G2 only the current is binding, and the other rows, stretch there, are
met at its three corners.
On SKY130 the quadrature phase error is worst at ff_cold, at the bottom of the
band, because the filter's poles are placed for its layout, whose wiring the
schematic lacks (ppf3 alone reads 1.87 deg there after extraction). The
schematic is exactly symmetric, so the gain at zero control is the numerical
floor of ngspice, and the range and feedthrough figures say only that nothing
in the drawing breaks the symmetry. With IBIAS at 60 uA, `signoff sim
signoff/vecmul.toml op --schematic --corner ff_hot,ff_cold --at
ibias=60e-6` gives 7.639 mA at ff_hot and 7.282 mA at ff_cold at the worst
control setting, against 7.64 and 7.28 mA predicted by the sizer.

The mismatch rows run 30 samples of signoff's own draws on the schematic at
each of their corners. Their figures in the same CI run are given below.

| Row | Corner | Worst sample | Mean | Spread (sigma) | Limit |
|---|---|---|---|---|---|
| quad_phase_mc | tt | 2.109 deg | 1.939 deg | 0.076 deg | at most 3 deg |
| quad_phase_mc | ss_hot | 2.072 deg | 1.908 deg | 0.099 deg | at most 3 deg |
| quad_phase_mc | ss_cold | 2.071 deg | 1.915 deg | 0.073 deg | at most 3 deg |
| quad_phase_mc | ff_cold | 3.139 deg | 2.872 deg | 0.102 deg | at most 3 deg |
| quad_phase_mc | ff_hot | 1.997 deg | 1.814 deg | 0.096 deg | at most 3 deg |
| quad_amplitude_mc | tt | 0.187 dB | 0.076 dB | 0.047 dB | at most 0.5 dB |
| quad_amplitude_mc | ss_hot | 0.158 dB | 0.069 dB | 0.041 dB | at most 0.5 dB |
| quad_amplitude_mc | ss_cold | 0.143 dB | 0.058 dB | 0.034 dB | at most 0.5 dB |
| quad_amplitude_mc | ff_cold | 0.219 dB | 0.075 dB | 0.050 dB | at most 0.5 dB |
| quad_amplitude_mc | ff_hot | 0.192 dB | 0.076 dB | 0.051 dB | at most 0.5 dB |
| quad_amplitude_mc_cold | ss_cold | 0.143 dB | 0.058 dB | 0.034 dB | at most 0.5 dB |
| gain_range_mc | tt | 27.45 dB | 36.14 dB | 5.72 dB | at least 20 dB |
| gain_range_mc_cold | ff_cold | 26.03 dB | 35.03 dB | 6.15 dB | at least 20 dB |
| feedthrough_mc (stretch) | tt | -27.45 dBc | -36.14 dBc | 5.72 dB | at most -40 dBc |

Every sample meets its row except in two rows. At ff_cold 2 of the 30 samples
of quad_phase_mc exceed 3 deg (3.139 deg in sample 20), because the filter's
poles are placed for the wiring of its layout, which the schematic lacks, and
the mean there already stands at 2.872 deg. The stretch row feedthrough_mc is
missed at tt in 23 of the 30 samples.

The signed I/Q ratio and the phase at 1 GHz of the same samples have the sigma
given below, against the sizer's prediction in ngspice.

| Corner | Ratio sigma, 30 samples | Ratio sigma, predicted | Phase sigma, 30 samples | Phase sigma, predicted |
|---|---|---|---|---|
| tt | 0.082 dB | 0.081 dB | 0.112 deg | 0.102 deg |
| ss_hot | 0.074 dB | 0.071 dB | 0.117 deg | 0.107 deg |
| ss_cold | 0.061 dB | 0.055 dB | 0.112 deg | 0.104 deg |
| ff_cold | 0.083 dB | 0.081 dB | 0.108 deg | 0.103 deg |
| ff_hot | 0.085 dB | 0.083 dB | 0.105 deg | 0.102 deg |

The ratio sigma of the samples lies 0.001 to 0.006 dB above the prediction, and
under the budget of 0.10 dB at every corner.

The control rows of the same CI run are given below. No upper sideband falls
3 dB under the 10 MHz one at any corner, so bbbw.bw_mhz is the top tone, printed
as a lower bound. At tt the sidebands rise by 3.09 dB up to 400 MHz after the
fall of the RF gain from 1.01 to 1.4 GHz is divided out, although the
sidebands are formed in the Gilbert cells behind the balun and filter (finding
R1-3 of doc/design_review.rst). The worst on-resistance of bb_mux lies at the
dead zone near 1.0 V.

| Corner | bbbw.bw_mhz | 400 MHz sideband | 10 MHz sideband against the AC slope | mux.ron_ohm |
|---|---|---|---|---|
| SKY130 tt | 400, bound | +3.09 dB | +0.06 dB | 65.7 |
| SKY130 ss_hot | 400, bound | +1.29 dB | +0.06 dB | 44.3 |
| SKY130 ss_cold | 400, bound | +2.01 dB | +0.15 dB | 759.4 |
| SKY130 ff_cold | 400, bound | +3.67 dB | +0.03 dB | 102.6 |
| SKY130 ff_hot | 400, bound | 0.00 dB | -0.01 dB | 24.5 |
| SG13G2 tt | 400, bound | +0.63 dB | +0.09 dB | not run |

The specification asks for at least 50 MHz and at most 1000 ohm. The 10 MHz
sideband, with VCI at FS/2, stands 51.3 dB (ff_hot) to 66.5 dB (ss_cold) under
the carrier on SKY130, and 54.8 dB under it on SG13G2 at tt.
With the tones halved, the 10 MHz sideband taken against its tone moves by
-0.032 dB at tt, -0.016 dB at ss_hot, +0.030 dB at ss_cold, -0.007 dB at
ff_cold and -0.001 dB at ff_hot (bbbw deck with tone_fs at 0.005 and 0.0025,
run outside CI), and a slow test repeats the tt pair in every `make check`. A
window opening after 50 ns with a 10 mV carrier moved it by up to 0.19 dB at
ss_cold, because the carrier's amplitude still settles through the window, and
tones of FS/100 moved it by 0.13 dB at tt through the curvature of the gain in
VCI.

The linearity and noise rows of the same CI run are given below. The imd3
bench drives vm_core for 0.204 Vpp at the weaker Gilbert input, and reads
0.204 Vpp there at every corner. The sizer's static sweep is set beside it.

| Corner | imd3.imd3_dbc | static sweep | imd3.drive_vpp | output tone | noise.out_nv |
|---|---|---|---|---|---|
| SKY130 tt | -57.0 | -57.8 | 0.204 V | -28.5 dBV | 4.62 |
| SKY130 ss_hot | -58.0 | -58.8 | 0.204 V | -28.6 dBV | 5.76 |
| SKY130 ss_cold | -56.4 | -56.2 | 0.204 V | -26.9 dBV | 4.62 |
| SKY130 ff_cold | -54.1 | -54.8 | 0.204 V | -28.5 dBV | 3.78 |
| SKY130 ff_hot | -54.6 | -55.5 | 0.204 V | -30.3 dBV | 4.72 |
| SG13G2 tt | -57.1 | -61.4 | 0.204 V | -23.3 dBV | 4.18 |

The specification asks for at most -40 dBc at 0.2 Vpp or more, and the stretch
noise row for at most 10 nV/rtHz. On SKY130 the bench agrees with the static
sweep within 0.9 dB at every corner, and ff_cold, the worst corner, sets the
margin (14.1 dB). At tt 6 dB less drive (0.102 Vpp) must lower IMD3 by 12 dB
within 1.5 dB, which a slow test checks in every `make check`. On SG13G2 the
stretch row is met at tt with -57.1 dBc, 4.3 dB worse than the sizer's static
sweep.

The whole path from RFIN, with the drive set for the same 0.204 Vpp at the
Gilbert inputs, is given below for the two corners of the stretch row
imd3_path. Each figure is the worse IM3 product against the weaker tone at that
point of one run.

| Corner | output | I Gilbert input | balun outputs | balun alone, 50 fF loads | drive |
|---|---|---|---|---|---|
| SKY130 tt | -35.5 dBc | -38.4 dBc | -38.3 dBc | -39.4 dBc | 0.214 Vpp |
| SKY130 ff_cold | -37.0 dBc | -49.6 dBc | -49.7 dBc | -51.3 dBc | 0.205 Vpp |

The stretch row (-40 dBc) is missed at both corners, with -35.5 dBc at tt and
-37.0 dBc at ff_cold, near the -34 dBc that the architecture's linearity budget
expected. At tt the balun's own products stand at -38.3 dBc at its outputs and
pass the filter unchanged. At both corners the balun's difference product at
5 MHz also reaches the Gilbert inputs through the input coupling, and the
squaring pairs can mix it with the tones onto the IM3 frequencies. That is the
likely reason why the output reads 2.9 dB (tt) and 12.7 dB (ff_cold) worse than
the Gilbert inputs, although the core alone reads -57.0 and -54.1 dBc at that
drive. The split has not been confirmed by a run with that product removed.

The distortion cancellation that these quadrature errors allow, by the formula
of the Linearization Techniques lecture notes (Accuracy Requirements of
Cancelling Systems), is given below with the worst phase and amplitude errors
taken together. The sizer's figure is for its filter alone at the worst
corner, from the make check run of this commit.

| Source | Phase error | Amplitude error | Cancellation |
|---|---|---|---|
| SKY130 sizer, filter's predicted worst | 1.88 deg | 0.000 dB | 29.7 dB |
| SKY130 quad on the schematic, worst of five corners | 2.869 deg (ff_cold) | 0.018 dB (ss_cold) | 26.0 dB |
| SKY130 quad_phase_mc and quad_amplitude_mc, worst samples at tt | 2.109 deg | 0.187 dB | 27.3 dB |
| SKY130 the same, worst samples of five corners | 3.139 deg (ff_cold) | 0.219 dB (ff_cold) | 24.3 dB |
| SG13G2 sizer, filter's predicted worst | 1.87 deg | 0.000 dB | 29.7 dB |
| SG13G2 quad on the schematic, worst of three corners | 1.911 deg (ss_hot) | 0.003 dB (ff_cold) | 29.5 dB |

The SKY130 figures fall short of the prediction because the phase error at
ff_cold is the filter's on the schematic, whose poles are placed for the wiring
of its layout (ppf3 alone reads 1.87 deg there after extraction), and the
mismatch samples add amplitude error that the filter's prediction leaves out.

`python3 -m pegsize budget` splits the fall of the gain from 1 to 2 GHz at maximum gain
into the input, the balun and filter, the Gilbert cells' internal nodes and the
core output, from two AC runs of vm_top under the bench conditions, one with
each output held at AC ground through a sense source. The stage figures
multiply to the whole path's, so they add in dB. doc/design_review.rst,
section 3, holds the table at every corner beside the bandwidth of the ac
bench.

A test runs the op bench at tt on both kits against the sum of the sizer's
predicted branch currents (the reference, the VBP mirror, the stack and balun
feeds, both balun branches and every squaring device), within 5%.

## 10 Status

The state of every row, cell and fault is kept in signoff/pending, which
`make check` prints. The table below gives the state of the built parts.

| Item | State |
|---|---|
| gm/ID tables of both kits at every corner | built in every `make check` |
| equations and sizer of every cell on both kits | built in every `make check` |
| xschem schematics and symbols of every cell, netlists and figures of both kits | built in every `make check` |
| operating-point proof on both kits | passes in every `make check` |
| drc, lvs, pex of ppf3 | pass |
| drc, lvs, pex of gilbert, extracted with resistance | pass, 9587 um2 and 1573.2 fF of wiring |
| placement check of gilbert's matched groups | pass, every centroid distance 0.0 nm |
| supply drop of the drawn gilbert, at the largest proof current | 1.568 mV on VSS and 0.684 mV on VDD against 2 mV |
| extracted gilbert at its operating point, tt and ff_hot | within 1% and 2 mV with the transistor terminals joined; as extracted the RF drain currents are 33 to 39% low (section 8.2) |
| gilbert wiring against the sizer's allowance | within the allowance on every net; the tail pole with the drawn wiring is 5.40 GHz at ss_hot against the budget's 10 GHz (section 8.1) |
| fault quad_finger_moved against the placement check | caught |
| ppf_phase, ppf_amplitude and the project's ppf_droop at five corners after extraction | pass |
| core_current, rf_bandwidth, gain_range of SKY130 on the schematic at five corners | pass; the extracted items wait for the vm_top layout |
| core_current of SG13G2 on the schematic at three corners | pass; the extracted item waits for the SG13G2 layout |
| quad_phase, quad_amplitude of SKY130 on the schematic at five corners | pass; the extracted items wait for the vm_top layout |
| quad_amplitude_mc of SKY130 on the schematic, 30 samples at each of five corners | pass in every sample, worst 0.219 dB (ff_cold); the extracted item waits for the vm_top layout |
| quad_phase_mc of SKY130 on the schematic, 30 samples at each of five corners | pass in every sample at four corners; missed at ff_cold, worst 3.139 deg, where the filter waits for its wiring |
| gain_range_mc of SKY130 on the schematic, 30 samples at tt | pass in every sample; the extracted item waits for the vm_top layout |
| quad_amplitude_mc_cold (ss_cold) and gain_range_mc_cold (ff_cold) of SKY130 on the schematic, 30 samples | pass in every sample; the extracted items wait for the vm_top layout |
| feedthrough_mc of SKY130 (stretch), 30 samples at tt | missed, worst sample -27.45 dBc against -40 dBc |
| imd3 and imd3_drive of SKY130 on the schematic at five corners | pass, worst -54.1 dBc at ff_cold with 0.204 Vpp; the extracted items wait for the vm_core layout |
| output_noise of both kits (stretch) on the schematic | pass, worst 5.76 nV/rtHz (SKY130, ss_hot) |
| imd3_path of SKY130 (stretch) at tt and ff_cold | missed, -35.5 and -37.0 dBc against -40 dBc |
| imd3 of SG13G2 (stretch) at tt | pass, -57.1 dBc against -40 dBc |
| control_bandwidth of SKY130 on the schematic at five corners | pass, 400 MHz as a lower bound; the extracted item waits for the vm_top layout |
| mux_ron of SKY130 on the schematic at five corners | pass, worst 759 ohm at ss_cold; the extracted item waits for the bb_mux layout |
| quad_phase, quad_amplitude and control_bandwidth of SG13G2 (stretch) on the schematic | pass at three corners, and control_bandwidth at tt |
| sizer time, the two kits side by side | 55 s (SKY130) and 82 s (SG13G2) on eight cores, 148 s and 208 s on two (section 4.1) |
| matching budget of the sizer on both kits | predicted I/Q ratio sigma at most 0.083 dB (SKY130, ff_hot) and 0.096 dB (SG13G2, ff_cold) against 0.10 dB |
| idle pair at +FS with its devices drawn against the cut-off | under 2 uA at every corner, worst 1.45 uA (SKY130, ff_cold, 3 sigma) and 1.70 uA (SG13G2, ff_cold, 2.5 sigma) |
| even finger counts of the matched devices (RF quad, squaring quad, control pair, balun M2 and M3) on both kits | chosen by the sizer, which refuses an odd count |
| fault ppf_cap_doubled against ppf_phase, and ppf_cap_doubled_quad against quad_phase | caught |
| fault mult_missing against the finger tests of the patched copy | caught; quad_amplitude_mc reads 0.486 dB under it, inside its 0.5 dB, so that row no longer catches it |
| fault mux_pgate_swapped against mux_ron | caught |
| fault tail_ratio_doubled against core_current, both kits | caught on the schematic item |
| fault metal_spacing_cut against drc, and metal_spacing_cut_magic against the layout build's Magic count | caught |

The mismatch figures come from the CI run of `make check` on this commit
(build/signoff/vecmul/spec/values.csv). Every SKY130 transistor passes its
finger count to the kit's mismatch model as mult. doc/design_review.rst holds
the findings of the plan reviews and the test or run that covers each one.
