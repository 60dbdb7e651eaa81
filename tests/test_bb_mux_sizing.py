# ------------------------------------------------------------------------------
# test_bb_mux_sizing.py  transmission-gate fingers over the corners
# ------------------------------------------------------------------------------
import pytest

from pegsize import design, kits, lookup
from pegsize.kits import corners
from pegsize.sizing import SizingError, bb_mux

REQUEST = design.read("designs/vecmul.toml")


@pytest.fixture(scope="module")
def tables():
    kit = kits.load("sky130")
    return {corner["name"]: lookup.load("sky130", corner["name"]) for corner in corners(kit)}


def request_for(target):
    request = {"bb_mux": dict(REQUEST["bb_mux"])}
    request["bb_mux"]["ron_target_ohm"] = target
    return request


def test_worst_corner_sets_the_fingers(tables):
    sized = bb_mux.size(tables, REQUEST, 1.8)
    worst = max(sized["corners"], key=lambda corner: sized["corners"][corner]["ron_ohm"])
    assert sized["worst_corner"] == worst == "ss_cold"
    assert sized["ron_ohm"] <= REQUEST["bb_mux"]["ron_target_ohm"]
    one_fewer = bb_mux.on_resistance(tables[worst], sized["n_nf"] - 1, sized["l"], 1.8, *sized["pass_range_v"])[0]
    assert one_fewer > REQUEST["bb_mux"]["ron_target_ohm"]


def test_corner_order_does_not_matter(tables):
    forward = bb_mux.size(tables, REQUEST, 1.8)
    backward = bb_mux.size(dict(reversed(list(tables.items()))), REQUEST, 1.8)
    assert (backward["n_nf"], backward["worst_corner"]) == (forward["n_nf"], forward["worst_corner"])


# The worst on-resistance of the chosen count sits just under a target a hair
# above it, and a target a hair below takes one finger more.
def test_target_just_either_side(tables):
    sized = bb_mux.size(tables, REQUEST, 1.8)
    above = bb_mux.size(tables, request_for(sized["ron_ohm"] * 1.0001), 1.8)
    below = bb_mux.size(tables, request_for(sized["ron_ohm"] * 0.9999), 1.8)
    assert above["n_nf"] == sized["n_nf"]
    assert below["n_nf"] == sized["n_nf"] + 1


def test_unreachable_target_fails(tables):
    with pytest.raises(SizingError, match="at every corner"):
        bb_mux.size(tables, request_for(5.0), 1.8)
