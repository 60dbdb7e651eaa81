# ------------------------------------------------------------------------------
# test_ppf_model.py  nodal model of ppf3 and its planted cases
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from pegsize import ppf
from pegsize.sizing import ppf3
from pegsize.measure import quad

BAND = np.linspace(0.7e9, 2.0e9, 60)
LIMIT_DEG = 2.5


def _corner_arrays(record, corner, stage=None, branch=None, factor=1.0):
    value = record["corner_values"][corner]
    c = np.repeat(np.asarray(value["c"], dtype=float)[:, None], 4, axis=1)
    if stage is not None:
        c[stage - 1, branch] *= factor
    return value["r"], c, value["rpar"]


def _phase(record, corner, **change):
    r, c, rpar = _corner_arrays(record, corner, **change)
    request = record["request"]
    vi, vq = ppf.response(BAND, r, c, None, request["c_load_f"], rpar, request["node_wiring_f"],
                          request["fringe_f"], drive=ppf3.drive(BAND, record["front"][corner]))
    return quad.phase_error_deg(BAND, vi, vq)


def test_type_two_amplitudes_equal():
    vi, vq = ppf.response(BAND, [120, 240, 480], [5e-13] * 3, 100.0, 1e-13, [2e-15] * 3)
    assert quad.amplitude_imbalance_db(BAND, vi, vq) < 1e-6


def test_drive_and_load_arrays_agree_with_constants():
    plain = ppf.response(BAND, [120, 240, 480], [5e-13] * 3, 100.0, 1e-13, [2e-15] * 3)
    currents = np.tile([0.5 / 100.0, -0.5 / 100.0], (len(BAND), 1))
    admittances = np.full((len(BAND), 2), 1 / 100.0)
    given = ppf.response(BAND, [120, 240, 480], [5e-13] * 3, None, 0.0, [2e-15] * 3,
                         drive=(currents, admittances), load=2j * np.pi * BAND * 1e-13)
    for ours, theirs in zip(plain, given):
        assert np.allclose(ours, theirs, rtol=1e-12)


def test_balun_line_with_no_drains_is_a_coupled_source():
    # 100 ohm through 2 pF and 5 kohm to ground, worked as a Thevenin source by hand
    omega = 2 * np.pi * 1e9
    line = {"sign": 1, "r_load": 100.0, "c_drain": 0.0, "c_in": 2e-12, "r_in": 5e3, "c_bias": 0.0}
    current, admittance = ppf3.line_drive(omega, line)
    series = 100.0 + 1 / (1j * omega * 2e-12)
    assert current == pytest.approx(0.5 / series)
    assert admittance == pytest.approx(1 / series + 1 / 5e3)


def test_drain_capacitance_lowers_the_source_at_high_frequency():
    line = {"sign": -1, "r_load": 100.0, "c_drain": 2e-13, "c_in": 1e-9, "r_in": 1e6, "c_bias": 0.0}
    low = ppf3.line_drive(2 * np.pi * 1e8, line)
    high = ppf3.line_drive(2 * np.pi * 4e9, line)
    # the drain pole of 100 ohm and 200 fF sits at 7.96 GHz
    assert abs(low[0] / low[1]) == pytest.approx(0.5, rel=1e-3)
    assert abs(high[0] / high[1]) == pytest.approx(0.5 / abs(1 + 2j * np.pi * 4e9 * 100 * 2e-13), rel=1e-3)
    assert (low[0] / low[1]).real < 0


def test_grounded_q_inputs_unbalance_amplitude():
    # Type I drive of the first stage leaves an amplitude error of tenths of a dB
    vi, vq = ppf.response(BAND, [120, 240, 480], [5e-13] * 3, 100.0, 1e-13, [2e-15] * 3, tied=False)
    assert quad.amplitude_imbalance_db(BAND, vi, vq) > 0.1


def test_sized_filter_meets_phase_at_every_corner(sized_ppf3):
    record = sized_ppf3["record"]
    for corner, figures in record["predicted"].items():
        assert figures["phase_err_deg"] < LIMIT_DEG, corner
        assert _phase(record, corner) == pytest.approx(figures["phase_err_deg"], abs=1e-6)


def test_third_stage_doubled_capacitor_seen_at_every_corner(sized_ppf3):
    # the planted fault ppf_cap_doubled: stage 3, branch Q+ (XC31, output OQP)
    record = sized_ppf3["record"]
    for corner in record["predicted"]:
        assert _phase(record, corner, stage=3, branch=1, factor=2.0) > LIMIT_DEG, corner


@pytest.mark.xfail(strict=True, reason="listed miss: a doubled first-stage Q capacitor (XC11) keeps "
                   "both ends on INP, so the phase rows stay under 2.5 deg and cannot see it")
def test_first_stage_doubled_q_capacitor_seen(sized_ppf3):
    record = sized_ppf3["record"]
    assert max(_phase(record, corner, stage=1, branch=1, factor=2.0)
               for corner in record["predicted"]) > LIMIT_DEG


def test_wrong_shape_fails():
    with pytest.raises(ValueError):
        ppf.response(BAND, [120, 240], [5e-13] * 3, 100.0, 1e-13)


def test_sized_filter_holds_its_shares(sized_ppf3):
    record = sized_ppf3["record"]
    request = record["request"]
    assert max(figures["phase_err_deg"] for figures in record["predicted"].values()) <= request["phase_share_deg"]
    # the realised geometry may miss the placement's droop target by its rounding only
    assert max(figures["droop_db"] for figures in record["predicted"].values()) <= request["droop_target_db"] + 0.03
    assert max(entry["droop_db"] for entry in record["untapered_worst"].values()) > request["droop_target_db"] + 0.5


def test_taper_trades_gain_for_droop():
    # one filter, one corner, 100 ohm source into 100 fF: a tighter droop target costs gain
    design = {"r": [200.0, 400.0, 800.0], "c": [3e-13] * 3, "r_source": 100.0, "c_load": 1e-13,
              "r_parasitic": [2e-15] * 3}
    corners = {"tt": (np.ones(3), np.ones(3))}
    loose, loose_figures = ppf.place_taper(BAND, design, corners, 3.0, 2.5, 20.0, rounds=1)
    tight, tight_figures = ppf.place_taper(BAND, design, corners, 3.0, 1.5, 20.0, rounds=1)
    assert tight_figures["droop_db"] == pytest.approx(1.5, abs=0.02)
    assert tight_figures["gain_db"] < loose_figures["gain_db"]
    assert tight_figures["phase_err_deg"] <= 3.0 + 0.01
