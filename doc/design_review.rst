.. ------------------------------------------------------------------------------
.. design_review.rst  findings of the plan reviews and their state
.. ------------------------------------------------------------------------------

==================
Design review table
==================

1 Findings of the first review
==============================

The plan of the vector multiplier was reviewed once before any design work.
Each finding is listed below with its failing case, the fix taken, the test or
run that covers it and its state on this commit. A state of *open* names the
row of ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 10 30 7 25 18 10

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - R1-1, R2-2, R3-2
     - A hand-set bias (V_RF 1.05 V) leaves the RF pair in weak inversion, so
       the devices grow to 173 um, one cell reaches -29.8 dBc IM3 and the
       filter sees about 0.3 pF.
     - high
     - Every bias level comes from replicas and the tables, and the filter
       load is taken from the sized gates and coupling capacitors, plus the
       wiring allowance of finding S2-1.
     - Operating-point proof with a bias typed 0.3 V low; ppfq at ss_hot
       with the sized load.
     - test_bias_typed_low_fails_the_proof (both kits); ``make proof`` on
       both kits; ppfq at every corner with the predicted load.
   * - R2-1
     - At +FS the idle RF pair still steers the squaring pair's signal
       current and adds a v abs(v) term of about -37 dBc.
     - high
     - Squaring pairs are sized on the whole cell at +FS with the idle pair.
     - imd3 at five corners; a sizer test that the prediction holds the
       idle pair.
     - test_prediction_includes_the_idle_pair (static sweep of the
       generated netlist, both kits). Since the PMOS tail cuts the idle pair
       off at full scale (finding M-3), leaving it out moves the SKY130 sweep
       by under 1 dB, as the test asks. On SG13G2, whose idle pair is now cut
       off too, the sweep without it reads 3.4 dB lower (-64.8 against
       -61.4 dBc), and that case is a listed miss. The imd3 bench meets
       -40 dBc on the schematic at five corners, worst -54.1 dBc at ff_cold,
       with the squaring devices chosen for -46 dBc at every corner (-45.1 dBc
       there before). The extracted item waits for the vm_core layout
       (vecmul:spec:imd3).
   * - R3-1
     - The balun of the plan gives -38 dBc IM3 at full drive, so the whole
       path misses -40 dBc.
     - high
     - imd3 is measured on vm_core as the specification defines it, and the
       path through the balun is the stretch row imd3_path.
     - imd3 on vm_core; imd3path at tt and ff_cold; two-tone bench of the
       balun.
     - imd3 met on the schematic at five corners. imd3path misses -40 dBc at
       tt (-35.5 dBc) and ff_cold (-32.6 dBc); the balun alone reads -40.0
       and -49.0 dBc with 50 fF loads, and the balun's 5 MHz difference
       product reaches the Gilbert inputs (pegsize:stretch:imd3_path).
   * - R3-3
     - At gm/ID 13 the gate of M1 needs 1.80 V at ss_cold, M3 carries 1.22 mA
       at its own VDS, and the total reaches 8.81 mA at ff_cold.
     - high
     - Balun at gm/ID near 18, M3 sized at its own VDS, 5.8 mA budget at tt.
     - op at tt and ff_cold; IBIAS at 60 uA; proof line for the M1 gate.
     - The sizer's predictions (test_current_with_ibias_raised_at_ff_cold,
       test_m1_gate_below_vdd_at_ss_cold), and ngspice on vm_top at ff_cold
       with IBIAS at 60 uA and at ss_cold (test_corner_predictions_hold_in_simulation);
       test_m3_carries_the_current_of_m2 on the balun's proof at tt. The op
       bench at five corners on the schematic (core_current/schematic, 6.66 mA
       worst at ff_hot), and ``signoff sim`` of op at ff_cold with IBIAS at
       60 uA (7.02 mA). The extracted item waits for the vm_top layout
       (vecmul:spec:core_current).
   * - R2-5, R3-2
     - With VCM_BB at 0.7 V the PMOS tail keeps only 0.08 to 0.12 V at
       ss_cold and maximum gain falls 3.1 dB.
     - medium
     - VCM_BB near 0.5 V.
     - op at ss_cold with the PMOS tail margin; gainctl at every corner.
     - The sizer's headroom table (test_pmos_tail_headroom_at_ss_cold), and
       the PMOS pair sources in ngspice at ss_cold
       (test_corner_predictions_hold_in_simulation). The op bench prints the
       PMOS tail VSD of both settings (0.42 V at +FS and 0.32 V at zero at
       ss_cold), and gainctl gives its largest gain at +FS at every corner on
       the schematic. The extracted item of gain_range waits for the vm_top
       layout (vecmul:spec:gain_range).
   * - R1-3, R3-5
     - The control pole near 1.6 GHz leaves no -3 dB point below 400 MHz,
       and the sidebands carry the RF slope.
     - medium
     - Each sideband is divided by the RF gain at its own frequency, and the
       top tone is a stated lower bound.
     - Script tests with a 30 MHz pole (27.9 MHz read), a flat response and
       a pole below 50 MHz; every bbbw run checks the 10 MHz sideband against
       the AC slope of the gain with VCI within 1 dB.
     - met on the schematic at five corners, no sideband falling 3 dB, so
       400 MHz stands as a lower bound. The extracted item waits for the
       vm_top layout (vecmul:spec:control_bandwidth).
   * - R1-4, R2-3
     - A doubled first-stage Q capacitor leaves the phase error at 1.7 to
       2.3 deg and passes both phase rows.
     - medium
     - The planted fault doubles the third-stage capacitor XC31 of branch Q+
       (output OQP). The first-stage case stays a written case.
     - Fault ppf_cap_doubled against spec:ppf_phase;
       test_third_stage_doubled_capacitor_seen_at_every_corner;
       test_first_stage_doubled_q_capacitor_seen as a listed miss.
     - done. Entries ppf_cap_doubled (spec:ppf_phase) and
       ppf_cap_doubled_quad (spec:quad_phase) are both caught.
   * - R1-2, R2-4
     - The binding SG13G2 core_current row stays open until the SG13G2
       layout.
     - medium
     - None, because the release waits for that layout in any case.
     - signoff run on the SG13G2 configuration in CI.
     - open (vecmul_sg13g2:spec:core_current)
   * - R3-4
     - About 121 ngspice runs with a 400 ns imd3 window take about 60 minutes
       on two cores.
     - medium
     - 200 ns imd3 window, 100 ns bbbw window, fewer corners for transient
       stretch rows, CI prints its time.
     - make check prints its time and core count.
     - The time of each CI run is printed with its core count. The bbbw
       (250 ns), imd3 (300 ns) and imd3path (300 ns) transients run at a
       10 ps step, imd3path at tt and ff_cold and the SG13G2 transients at tt
       only, one ngspice thread a run.
   * - R1-5
     - Grounded Q inputs of the first stage give 0.30 dB of amplitude error.
     - low
     - The first stage is tied (Type II), each input line driving two
       adjacent nodes.
     - ``pegsize crosscheck`` prints the phase and amplitude residuals of
       ngspice against the nodal model at 1 GHz;
       test_grounded_q_inputs_unbalance_amplitude.
     - done

2 Cases of the second review
============================

The second review read the plan and the specification without simulation. Each
case that held is entered below.

.. list-table::
   :header-rows: 1
   :widths: 10 30 7 25 18 10

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - S2-1
     - The bandwidth budget counts no wiring at the filter outputs, which
       must reach the RF and squaring gates of both halves of a cell.
     - medium
     - See section 3.
     - See section 3.
     - See section 3.

3 Wiring at the filter outputs (S2-1) and the bandwidth budget
==============================================================

The case held. The filter was sized and drawn, the ppfq bench was run after
extraction at every corner, and the droop of |I + Q| from 1 to 2 GHz was read
as the figure ``ppfq.droop_db``. With an ideal 100 ohm source and the wiring
allowance the filter alone took 2.36 to 2.56 dB, more than its share.

The filter is now sized for the balun's own source and the drawn wiring (see
section 4 and the README, section 6). The design request keeps a wiring
allowance of 30 fF beside the predicted load of each output, and it holds the
drawn node capacitance and a fringe rule for each MIM, which
``pegsize parasitics`` compares with a fresh extraction in every
``make check``. The project's row ppf_droop holds the filter at 2.0 dB after
extraction, and it is met at every corner.

The budget at each corner is given below. The filter's droop is the ppfq bench
on the extracted layout. The other stages come from ``pegsize budget``, two AC
runs of vm_top on the schematic at maximum gain under the bench conditions,
one of them with each output held at AC ground through a sense source: the
input is RFIN against the source EMF, the Gilbert cells' internal nodes are the
short-circuit output current against the gate voltage of both cells, and the
core output is the output voltage against that current. The sum adds the
extracted filter to the three other stages, and the last two columns are the
whole path on the schematic, whose filter has no wiring, and the bandwidth of
the ac bench. Every figure is the fall from 1 to 2 GHz in dB, from the CI run
of ``make check`` on this commit.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 12 12 10 12 12 10

   * - Corner
     - Filter, extracted
     - Input
     - Gilbert internal nodes
     - Core output
     - Sum
     - Balun and filter, schematic
     - Whole path, schematic
     - ac.bw_ghz, schematic
   * - tt
     - 1.54
     - 0.07
     - 0.00
     - 0.12
     - 1.72
     - 0.97
     - 1.15
     - 3.41
   * - ss_hot
     - 1.81
     - 0.09
     - 0.00
     - 0.19
     - 2.08
     - 1.18
     - 1.45
     - 2.85
   * - ss_cold
     - 1.69
     - 0.06
     - 0.00
     - 0.15
     - 1.91
     - 1.09
     - 1.31
     - 3.04
   * - ff_cold
     - 1.63
     - 0.05
     - 0.00
     - 0.07
     - 1.75
     - 1.13
     - 1.26
     - 3.90
   * - ff_hot
     - 1.58
     - 0.08
     - 0.00
     - 0.08
     - 1.74
     - 1.05
     - 1.21
     - 3.74

Every corner keeps at least 0.9 dB of the 3 dB, and ss_hot, where the load
resistors and the filter's RC are both high, is the worst. The filter takes
most of it, and the Gilbert cells' internal nodes take nothing that the run
can resolve, because the control current is folded in at low impedance. The
input stage is small because vm_top holds no pad yet; rf_pad adds its ESD
diodes and bond pad to RFIN (finding C-3). The filter's wiring adds about
0.6 dB to the schematic's balun and filter stage, which the extracted column
carries. No row misses, so no lever of Section 2.3 was needed beyond the taper,
and the degenerated balun branch was not tried. The extracted items of
rf_bandwidth wait for the vm_top layout (vecmul:spec:rf_bandwidth).

4 Review of the bandwidth change
================================

After ppf3 was first extracted, the plan drove the filter from at most 60 ohm.
A reviewer worked that change through by hand and with a nodal model of its
own, and the plan now uses a stage impedance taper instead. Each finding is
listed below with its state on this commit.

.. list-table::
   :header-rows: 1
   :widths: 10 30 7 25 18 10

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - C-1
     - The balun's res_high_po loads are 19% higher at ss_hot, and with the
       balun's drains on the lines the filter is worst at ss_hot, the corner
       of the slowest transistor poles.
     - high
     - The sizer and the ppfq bench use the balun's real source: its load
       resistors at each corner's value, its drains and the coupling plate on
       each line, the coupling capacitor and the bias resistor. The budget is
       summed at each corner.
     - ppfq with the res_high_po source at five corners; the budget table of
       section 3 beside ac.bw_ghz.
     - done. ppfq after extraction is worst at ss_hot (1.81 dB), and the sum
       there is 2.08 dB against 2.85 GHz from the ac bench.
   * - C-2
     - A 60 ohm source gives 2.16 to 2.18 dB with the balun's drains, so the
       filter misses its 2.0 dB share, and 41 ohm would halve the gain.
     - high
     - The three resistors and three capacitors are free variables of the
       sizer, which moves the poles and the stage impedances together, holds
       the worst droop at 1.8 dB and the phase error under 1.9 deg, and keeps
       the most gain.
     - ppf_droop at 2.0 dB after extraction with the real source.
     - done. ppf_droop is met at five corners (1.54 to 1.81 dB) with the
       phase error at 1.82 to 1.88 deg.
   * - C-3
     - The input pole was taken at 0.6 pF, while every device on RFIN comes to
       about 0.95 pF, so the pole is near 5.9 GHz at ss_hot and S11 at 2 GHz
       near -9.3 dB.
     - medium
     - The input pole is budgeted at 0.35 dB with every device on RFIN, and
       the ESD diodes are sized for the least capacitance.
     - ac at ss_hot; s11 at five corners (stretch).
     - open. On the schematic the input stage costs 0.09 dB at ss_hot without
       the pad, which is not drawn (pegsize:layout:rf_pad), and the s11 bench
       is not built (pegsize:stretch:pad_s11).
   * - C-4
     - A lower balun load lowers the balun's gain, so the whole-path drive
       grows and whole-path IM3 falls by about 3 dB.
     - medium
     - The balun keeps loads near 100 ohm (100.1 and 112.8 ohm at tt), and the
       taper takes its cost in the filter's gain instead.
     - imd3path at tt and ff_cold, and a two-tone bench of the balun alone.
     - open (pegsize:stretch:imd3_path).

5 Review of the matching change
===============================

A 30-sample run of the gainctl bench on the schematic at 6ef0b99 (tt, seed
52211) gave the I/Q gain ratio 0.65 dB of sigma at 1 GHz, because the netlists gave every SKY130 finger its
instance multiplier m but not the kit's mismatch multiplier mult, so all the
fingers of a device shared one threshold draw. A reviewer then worked the
corrected model through at every corner. Each finding is listed below with its
state on this commit. The figures come from the CI run of ``make check`` on
this commit (the sizing report and build/signoff/vecmul/spec/values.csv, and
the ratio at 1 GHz from each sample's post.log of the quad bench).

.. list-table::
   :header-rows: 1
   :widths: 10 30 7 25 18 10

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - M-1
     - The budget and the Monte Carlo ran at tt only, while the ratio is most
       sensitive at ss_cold.
     - high
     - The sizer predicts the sigma of the ratio, the phase and the
       feedthrough at every corner from ngspice sensitivities, and the rows
       quad_amplitude_mc_cold (ss_cold) and gain_range_mc_cold (ff_cold) run
       30 samples at the worst corners.
     - The sizing report's matching table; the two cold rows in signoff.
     - done. Predicted ratio sigma on SKY130 0.081, 0.071, 0.055, 0.081
       and 0.083 dB at tt, ss_hot, ss_cold, ff_cold and ff_hot, and the 30
       samples of each corner give 0.082, 0.074, 0.061, 0.083 and 0.085 dB.
       quad_amplitude_mc_cold worst 0.143 dB and gain_range_mc_cold worst
       26.03 dB, both met in every sample.
   * - M-2
     - The worst of 30 samples passes 2.5 sigma in about a third of seeds, so
       a design at 0.12 dB has no margin.
     - high
     - The sizer fails when the predicted ratio sigma at its worst corner is
       over 0.10 dB (the request's [matching] ratio_sigma_db).
     - test_matching_budget_just_past_the_limit_in_either_order;
       quad_amplitude_mc and quad_amplitude_mc_cold in every sample.
     - done. Worst predicted 0.083 dB (ff_hot), and a squaring option is
       kept only while the tables predict under 90% of the limit. The 30
       samples of each corner come within 10% of the prediction, and
       quad_amplitude_mc is met in all 150 samples of the five corners.
   * - M-3
     - At +FS the idle RF pair keeps 59 uA, the difference of two large
       currents, so the ratio follows every error of either.
     - high
     - The PMOS tail folds more than a squaring tail. Its finger count is the
       one of least ratio sigma at the worst corner by the tables' model of a
       cell at full scale, among the counts that keep the idle pair under
       2 uA at every corner with the squaring replica, the idle tail's
       squaring and RF devices, the PMOS tail and the control pair each
       drawn three sigma against the cut-off (2.5 on SG13G2). The squaring
       devices are the least filter load that meets -46 dBc at every corner
       with a design that holds this, and longer ones let the idle node rise
       further. The squaring tails were cut to 1.02 mA to give the current
       back, and full scale is taken at the corner that needs the most.
     - The sizer's full-scale table (idle current nominal and drawn, leak
       and predicted sigma at each corner);
       test_idle_pair_held_under_the_bound_at_every_corner,
       test_tail_search_holds_the_bound,
       test_idle_pair_current_agrees_with_ngspice (4 sigma at ff_cold, tables
       against ngspice within 20%), the check_cutoff tests;
       test_table_ratio_sigma_agrees_with_the_sensitivity_run; quad and
       gainctl under mismatch at five corners; core_current at five corners;
       IBIAS at 60 uA in the sizer.
     - done. On SKY130 the drawn idle pair at +FS carries 0.02 to 1.45 uA
       over the corners (worst ff_cold), and the nominal one under 0.01 uA.
       The PMOS tail has 235 fingers against 177 that fold one squaring
       tail, with two squaring fingers at 0.18 um. quad_amplitude_mc is met in
       all 150 samples at five corners, worst 0.219 dB (ff_cold), where the
       design of 8ef7575 read 0.578 dB. Supply with IBIAS at 60 uA at most
       7.64 mA (ff_hot) by the sizer.
   * - M-4
     - Squaring area alone would need about 18 times today's to close the
       budget and runs into the droop row.
     - high
     - Area is left to the squaring choice, and the ratio is closed by the
       folded current.
     - ppf_droop at five corners after extraction.
     - done. Two squaring fingers at 0.18 um and the RF devices load each
       filter output with 58.7 fF, and ppf_droop after extraction is 1.50 to
       1.80 dB, worst at ss_hot.
   * - M-5
     - The control pair's offset and the RF pairs set a feedthrough floor near
       -34.5 dBc that area does not move.
     - medium
     - None. feedthrough_mc is a stretch row and stands unmet with its best
       figure, since no trim is drawn.
     - feedthrough_mc with its worst sample; the predicted rms feedthrough at
       every corner.
     - open (pegsize:stretch:feedthrough_mc). Worst sample -27.45 dBc at
       tt; predicted rms -32.4 to -34.6 dBc over the corners.
   * - M-6
     - The phase spread comes mostly from the filter's resistors and
       capacitors, which a transistor-only method cannot predict.
     - medium
     - Every resistor and capacitor of vm_top is in the sensitivity set, each
       stepped by 1% of its value as measured in the same ngspice run.
     - quad_phase_mc against the predicted phase sigma.
     - done at four corners. Predicted phase sigma 0.102 to 0.107 deg.
       quad_phase_mc worst 2.109 deg at tt and 3.139 deg at ff_cold, where
       the filter's poles wait for its drawn wiring
       (vecmul:spec:quad_phase_mc/schematic).
   * - M-7
     - One sigma for a kit scaled by 1/sqrt(area) is off by up to 30%.
     - low
     - Each kit's own formula, read from its model files: the SKY130 delvto
       expressions with the nfet geometry factor, the res_high_po head and body
       terms and the MIM area term; on SG13G2 a single-device Monte Carlo for
       the transistors, whose length draw is not a closed formula, and the
       rppd and cap_cmim terms.
     - test_mismatch_formula.py against kit Monte Carlo runs of single
       devices at the design's geometries.
     - done. Within 12% for every geometry; the plain area law misses the
       5 x 0.18 um nfet by 36%.

The finger count itself is covered by test_fingers.py: 100 one-finger and 100
four-finger devices through the kit modules' writer under each kit's mismatch,
with seed 7, give a spread ratio of 0.45 on SKY130 and 0.52 on SG13G2, and the planted
mult_missing patch raises the SKY130 ratio to 0.89, which the test must see
fail. The same patch is the signoff fault mult_missing, which runs those tests
on the patched copy. It was first set against spec:quad_amplitude_mc, but with
the idle pair held off the worst of the 150 samples under the patch reads
0.486 dB, inside the row's 0.5 dB, so the row no longer catches it.

6 Review of the layout plan
===========================

The layout plan was reviewed once, by a reviewer with the requirements, the
plan and the built checkout of 8ef7575 (netlists, sizing record, benches, the
ppf3 generator and signoff's help). Nothing new was drawn, so its figures are
hand and table calculations. Each finding is listed below with its state on
this commit. L-1 is closed by the sizer, and the others wait for the landing
that draws their cell.

.. list-table::
   :header-rows: 1
   :widths: 10 30 7 25 18 10

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - L-1
     - Rounding the squaring quad from 3 to 4 fingers after sizing makes
       each tail copy 4/3 of the one-finger replica, which brings the idle
       pair back (51 uA at tt, 129 uA at ff_cold) and takes the supply at
       ff_hot to 8.17 mA.
     - high
     - Every device of a matched group (RF quad, squaring quad, control
       pair, balun M2 and M3) takes an even count inside the sizer's search,
       each replica is drawn at the finger width and length of the devices
       that copy it, and every budget is closed on the drawn counts. The
       sizer refuses an odd count of a matched device.
     - test_odd_or_too_few_matched_fingers_are_refused,
       test_every_odd_matched_device_is_named,
       test_every_matched_count_is_even,
       test_replica_stack_copies_the_devices_that_copy_it; op at five
       corners and IBIAS at 60 uA on the new sizes, with the idle pair at
       +FS in the sizing report at every corner.
     - done. SKY130: RF 2, squaring 2 (0.18 um), control pair 20, M2 34,
       M3 18. SG13G2: RF 10, squaring 10 (0.26 um), control pair 36, M2 32,
       M3 18. The PMOS tail, which shares no rows with another device, keeps
       the count of its search.
   * - L-2
     - M1 and M1R have their bodies on their sources, which the common
       substrate cannot give.
     - high
     - Each in an isolated p-well in a deep n-well, with its well junction
       counted on RFIN.
     - LVS of balun and vm_top with body terminals; the kit's DRC with its
       deep n-well rules; op at ss_cold on the extraction; padcap and s11.
     - open (pegsize:layout:balun).
   * - L-3
     - Under a planted layout fault the op bench's probe of the PMOS pair
       source inside the cell is lost, and a void run is no catch.
     - medium
     - Every net that a fault's target bench probes is labelled in the top
       cell of the bench's own cell as well.
     - signoff's faults check with tail_ratio_doubled on the drawn layout; a
       generator test of vm_top's labels.
     - open (pegsize:layout:vm_core).
   * - L-4
     - bb_mux drawn with 20 um fingers cannot hold 55 fingers of 5 um within
       the 1% that LVS allows.
     - medium
     - The mux finger count becomes a multiple of four, and the placement
       check compares each device's drawn width with the netlist's.
     - LVS of bb_mux; a placement-check case with 55 fingers; mux_ron on the
       extraction at ss_cold.
     - open (pegsize:layout:bb_mux). The sizer still draws 55 fingers.
   * - L-5
     - The Verilog-A check within 0.5 dB and 3 deg cannot hold at zero
       control, where the model gives no output.
     - medium
     - At zero control the difference is an error vector against maximum
       gain, at most 5.9% of it, and the feedthrough is printed.
     - A synthetic grid with (0, 0) at -263 dBc on one side and zero on the
       other; a case with 0.6 dB of error at maximum gain must fail.
     - open (pegsize:view:verilog_a).
