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
       generated netlist, both kits). imd3 bench open (vecmul:spec:imd3).
   * - R3-1
     - The balun of the plan gives -38 dBc IM3 at full drive, so the whole
       path misses -40 dBc.
     - high
     - imd3 is measured on vm_core as the specification defines it, and the
       path through the balun is the stretch row imd3_path.
     - imd3 on vm_core; imd3path at tt and ff_cold; two-tone bench of the
       balun.
     - open (vecmul:spec:imd3, pegsize:stretch:imd3_path)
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
       bench is open (vecmul:spec:core_current).
   * - R2-5, R3-2
     - With VCM_BB at 0.7 V the PMOS tail keeps only 0.08 to 0.12 V at
       ss_cold and maximum gain falls 3.1 dB.
     - medium
     - VCM_BB near 0.5 V.
     - op at ss_cold with the PMOS tail margin; gainctl at every corner.
     - The sizer's headroom table (test_pmos_tail_headroom_at_ss_cold), and
       the PMOS pair sources in ngspice at ss_cold
       (test_corner_predictions_hold_in_simulation). The op and gainctl
       benches are open (vecmul:spec:gain_range).
   * - R1-3, R3-5
     - The control pole near 1.6 GHz leaves no -3 dB point below 400 MHz,
       and the sidebands carry the RF slope.
     - medium
     - Each sideband is divided by the RF gain at its own frequency, and the
       top tone is a stated lower bound.
     - Script tests with a 30 MHz pole, a flat response and a pole below
       50 MHz.
     - open (vecmul:spec:control_bandwidth)
   * - R1-4, R2-3
     - A doubled first-stage Q capacitor leaves the phase error at 1.7 to
       2.3 deg and passes both phase rows.
     - medium
     - The planted fault doubles the third-stage capacitor XC31 of branch Q+
       (output OQP). The first-stage case stays a written case.
     - Fault ppf_cap_doubled against spec:ppf_phase;
       test_third_stage_doubled_capacitor_seen_at_every_corner;
       test_first_stage_doubled_q_capacitor_seen as a listed miss.
     - ppf_phase entry in place. quad_phase entry open with vm_top
       (pegsize:fault:ppf_cap_doubled).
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
     - The time of each CI run is printed; only ppf3 benches run today.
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

3 Wiring at the filter outputs (S2-1)
=====================================

The case held. The filter was sized and drawn, the ppfq bench was run after
extraction at every corner, and the droop of |I + Q| from 1 to 2 GHz was read
as the figure ``ppfq.droop_db``. The worst corner for droop is ff_cold, not
ss_hot, and with the wiring allowance the filter alone takes more than the
2.2 dB that the plan leaves it.

Two changes were made to the filter. The design request adds a wiring
allowance of 30 fF to the 70 fF load of each output, and the sizer and the
ppfq bench both use the sum. The sizer also scales the impedance level of the
filter, with every pole kept, for the least worst droop, and it places the
poles for the drawn filter's own wiring, which the design request holds as an
estimate. ``pegsize parasitics`` fails when that estimate and a fresh
extraction part by more than 15%. The first floorplan had 33 to 43 fF to ground
on each input and inner node, and the worst droop after extraction was
2.80 dB at ff_cold. The present floorplan has 18 to 22 fF, and the worst droop
is 2.59 dB at ff_cold, against a prediction of 2.58 dB, in the CI run of
``make check`` on this commit. The level step gives 0.10 dB of that, against
the guideline's level.

The budget is split again as follows. The filter may take 2.4 dB, held by the
stretch row ppf_droop of the project's configuration, and the three other
poles (input, balun output, core output) must each lie above 8 GHz at ss_hot,
which costs 0.6 dB together. The filter misses its row by 0.19 dB today, so
until it is met the three other poles may take only 0.41 dB and must each lie
above 10 GHz at ss_hot. A lower source resistance from the balun or a lighter
filter load are the ways to close the filter's row. Those poles belong to
blocks that are not built yet, so the case stays open under
vecmul:spec:rf_bandwidth on ``signoff/pending``.
