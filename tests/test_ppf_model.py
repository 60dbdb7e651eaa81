# ------------------------------------------------------------------------------
# test_ppf_model.py  nodal model of ppf3 and its planted cases
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from pegsize import ppf
from pegsize.measure import quad

BAND = np.linspace(0.7e9, 2.0e9, 60)
LIMIT_DEG = 2.5


def _corner_arrays(record, corner, stage=None, branch=None, factor=1.0):
    value = record["corner_values"][corner]
    c = np.full((3, 4), value["c"])
    if stage is not None:
        c[stage - 1, branch] *= factor
    return value["r"], c, value["rpar"]


def _phase(record, corner, **change):
    r, c, rpar = _corner_arrays(record, corner, **change)
    request = record["request"]
    vi, vq = ppf.response(BAND, r, c, request["source_ohm"], request["c_load_f"], rpar,
                          request["node_wiring_f"], request["fringe_f"])
    return quad.phase_error_deg(BAND, vi, vq)


def test_type_two_amplitudes_equal():
    vi, vq = ppf.response(BAND, [120, 240, 480], [5e-13] * 3, 100.0, 1e-13, [2e-15] * 3)
    assert quad.amplitude_imbalance_db(BAND, vi, vq) < 1e-6


def test_source_and_load_functions_agree_with_constants():
    plain = ppf.response(BAND, [120, 240, 480], [5e-13] * 3, 100.0, 1e-13, [2e-15] * 3)
    given = ppf.response(BAND, [120, 240, 480], [5e-13] * 3, 1.0, 0.0, [2e-15] * 3,
                         source=lambda omega: 100.0, load=lambda omega: 1j * omega * 1e-13)
    for ours, theirs in zip(plain, given):
        assert np.allclose(ours, theirs, rtol=1e-12)

    # a series capacitor in the source changes the output, so the function is used
    coupled = ppf.response(BAND, [120, 240, 480], [5e-13] * 3, 100.0, 1e-13, [2e-15] * 3,
                           source=lambda omega: 100.0 + 1 / (1j * omega * 2e-12))
    assert not np.allclose(plain[0], coupled[0], rtol=1e-3)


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
