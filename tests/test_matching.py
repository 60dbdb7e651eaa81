# ------------------------------------------------------------------------------
# test_matching.py  mismatch sensitivity budget of vm_top
# ------------------------------------------------------------------------------
import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from pegsize import kits, netlist, spice
from pegsize.kits import KitError, sg13g2, sky130
from pegsize.sizing import matching
from pegsize.sizing.matching import Device, MatchingError

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
RESPONSE  = CASES / "matching_response.dat"
TWO_LEVEL = CASES / "matching_two_level.spice"
UNITS     = CASES / "matching_sg13g2_units.spice"


# ------------------------------------------------------------------------------
# Stand-in kits
# ------------------------------------------------------------------------------
# Local stand-in for the kits' mismatch_sigma, used by these tests only: a
# plain area law with SKY130's coefficients and no geometry factor.
STAND_IN_COEFFICIENTS = {sky130.NFET: 3.356e-3, sky130.PFET: 5.856e-3,
                         sky130.RESISTOR_MODELS[5.73]: 2.06e-2, sky130.CAPACITOR: 4.7e-3}


def stand_in_sigma(device, width, length, fingers):
    if device not in STAND_IN_COEFFICIENTS:
        raise KitError(f"no mismatch formula for {device}")
    return STAND_IN_COEFFICIENTS[device] / math.sqrt(width * length * fingers)


def stand_in_kit(module=sky130, formula=stand_in_sigma):
    fields = {name: getattr(module, name) for name in ("NAME", "NFET", "PFET", "CAPACITOR", "PASSIVES")}
    fields["RESISTOR_MODELS"] = getattr(module, "RESISTOR_MODELS", {})
    if formula is not None:
        fields["mismatch_sigma"] = formula
    return SimpleNamespace(**fields)


def flat_case(path=TWO_LEVEL, kit=sky130):
    return matching.flatten(netlist.read(path), (kit.NFET, kit.PFET, *kit.PASSIVES))


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------
def test_flatten_keeps_count_order_and_names():
    flat = flat_case()
    assert flat.name == "vm_top"
    assert flat.ports == ["IN", "OUT", "VDD", "VSS"]
    assert [item.name for item in flat.instances] == [
        "XA.XM1", "XA.XR1", "XA.XL.XM2", "XA.XL.XC1",
        "XB.XM1", "XB.XR1", "XB.XL.XM2", "XB.XL.XC1", "XCL"]
    by_name = {item.name: item for item in flat.instances}
    assert by_name["XA.XM1"].nodes == ("MID", "IN", "XA.S", "VSS")
    assert by_name["XB.XM1"].nodes == ("OUT", "MID", "XB.S", "VSS")
    assert by_name["XB.XL.XM2"].nodes == ("XB.S", "XB.S", "VSS", "VSS")
    assert by_name["XA.XM1"].sizes["m"] == 2


def test_flatten_refuses_an_unknown_model():
    bodies = netlist.read(TWO_LEVEL)
    with pytest.raises(MatchingError, match="XA.XL.XM2 is an instance of sky130_fd_pr__pfet_01v8"):
        matching.flatten(bodies, (sky130.NFET, *sky130.PASSIVES))


def test_flatten_needs_the_top_cell():
    with pytest.raises(MatchingError, match="no subcircuit vm_core"):
        matching.flatten(netlist.read(TWO_LEVEL), (sky130.NFET,), top="vm_core")


def test_devices_share_a_passive_geometry():
    found = matching.devices(flat_case(), stand_in_kit())
    kinds = [device.kind for device in found]
    assert kinds == ["transistor", "resistor", "transistor", "capacitor"] * 2 + ["capacitor"]
    capacitors = [device.geometry for device in found if device.kind == "capacitor"]
    assert len(set(capacitors)) == 1
    resistor = found[1]
    assert (resistor.width, resistor.length, resistor.fingers) == (5.73, 4.0, 1)
    assert found[0].fingers == 2


def test_devices_in_metres_read_as_um():
    found = matching.devices(flat_case(UNITS, sg13g2), stand_in_kit(sg13g2))
    assert [(device.width, device.length, device.fingers) for device in found] == [
        pytest.approx((5.0, 0.13, 10)), pytest.approx((4.0, 1.27, 1)), pytest.approx((28.81, 28.81, 1))]


def test_deck_perturbs_every_device_once():
    kit = stand_in_kit()
    kit.header = lambda corner: [".temp 27"]
    flat = flat_case()
    found = matching.devices(flat, kit)
    text = matching.deck(kit, {"name": "tt", "vdd": 1.8}, flat, found, [], ROOT, stepping="reset")
    for device in found:
        assert f"alterparam mismatch_{device.index} = " in text
    assert "Vmismatch_1 mismatch_1_gate IN {mismatch_1}" in text
    assert "XA.XM1 MID mismatch_1_gate XA.S VSS" in text
    assert "Hmismatch_2 VDD mismatch_2_a Vmismatch_2 {mismatch_2 * nominal_0}" in text
    assert "Cmismatch_9 OUT VSS {mismatch_9 * nominal_1}" in text
    assert text.count("\nwrdata ") == 6 * (len(found) + 1)
    assert text.count("\nreset") == 6 * (len(found) + 1)


def test_altered_deck_steps_every_device_in_place():
    kit = stand_in_kit()
    kit.header = lambda corner: [".temp 27"]
    flat = flat_case()
    found = matching.devices(flat, kit)
    text = matching.deck(kit, {"name": "tt", "vdd": 1.8}, flat, found, [], ROOT)
    assert "\nreset" not in text and "alterparam" not in text
    assert "alter v.xdut.vmismatch_1 dc = 0.001\n" in text
    assert "alter h.xdut.hmismatch_2 gain = 0.01 * $nominal_0\n" in text
    assert "alter c.xdut.cmismatch_9 capacitance = 0.01 * $nominal_1\n" in text
    for device in found:
        element = {"transistor": "v", "resistor": "h", "capacitor": "c"}[device.kind]
        assert text.count(f"alter {element}.xdut.{element}mismatch_{device.index} ") == 2
    assert "set nominal_0 = $&measure_0" in text
    # the nominal at six settings, each stepped device at five
    assert text.count("\nwrdata ") == 6 + 5 * len(found)
    assert text.count("alter vcip dc = vcip_cm + 1 * vcip_half") == 2 + len(found)


def test_unknown_stepping_fails():
    kit = stand_in_kit()
    flat = flat_case()
    with pytest.raises(MatchingError, match="no stepping 'sweep'"):
        matching.deck(kit, {"name": "tt", "vdd": 1.8}, flat, matching.devices(flat, kit), [], ROOT,
                      stepping="sweep")


@pytest.mark.parametrize("count, parts, sizes", [(10, 4, [3, 3, 2, 2]), (2, 4, [1, 1]), (4, 4, [1, 1, 1, 1]),
                                                 (0, 4, [0])])
def test_devices_split_in_order(count, parts, sizes):
    split = matching._parts(list(range(count)), parts)
    assert [len(part) for part in split] == sizes
    assert [item for part in split for item in part] == list(range(count))


# ------------------------------------------------------------------------------
# Sigmas
# ------------------------------------------------------------------------------
def test_device_without_formula_fails():
    def without_pfet(device, width, length, fingers):
        if device == sky130.PFET:
            raise KitError(f"no mismatch formula for {device}")
        return stand_in_sigma(device, width, length, fingers)

    kit = stand_in_kit(formula=without_pfet)
    with pytest.raises(MatchingError, match="XA.XL.XM2 .*no mismatch sigma"):
        matching.sigmas(kit, matching.devices(flat_case(), kit))


@pytest.mark.parametrize("value", [0.0, None, math.nan, -1e-3])
def test_sigma_that_is_no_positive_number_fails(value):
    kit = stand_in_kit(formula=lambda device, width, length, fingers: value)
    with pytest.raises(MatchingError, match="not a positive number"):
        matching.sigmas(kit, matching.devices(flat_case(), kit))


def test_kit_without_formula_fails():
    kit = stand_in_kit(formula=None)
    with pytest.raises(MatchingError, match="no mismatch formula"):
        matching.sigmas(kit, matching.devices(flat_case(), kit))


def test_sigmas_in_step_units():
    kit = stand_in_kit()
    found = matching.devices(flat_case(), kit)
    values = matching.sigmas(kit, found)
    assert values[0] == pytest.approx(3.356 / math.sqrt(5 * 0.15 * 2))
    assert values[1] == pytest.approx(2.06 / math.sqrt(5.73 * 4))


# ------------------------------------------------------------------------------
# Combination
# ------------------------------------------------------------------------------
# Three devices on unit responses: device 1 (1 mV) raises the I gain by 1%,
# device 2 (1%) turns Q by 0.5 deg and leaves 0.001 at (0, 0), device 3 (1%)
# lowers the I gain by 0.5% and leaves 0.002j at (0, 0). The maximum gain is
# |1 + j|.
HAND_DEVICES = [Device(1, "XM1", "transistor", "m", (), {}, 5, 0.15, 1, -1),
                Device(2, "XR1", "resistor", "r", (), {}, 5.73, 4, 1, 0),
                Device(3, "XC1", "capacitor", "c", (), {}, 10, 10, 1, 1)]
HAND_SIGMAS = [0.5, 2.0, 1.0]


def test_combination_against_hand_values():
    responses = matching.read_responses(RESPONSE, [1, 2, 3])
    record = matching.corner_record(HAND_DEVICES, HAND_SIGMAS, responses)
    ratio_1 = 20 * math.log10(1.01)
    ratio_3 = 20 * math.log10(0.995)
    assert record["ratio_db"] == pytest.approx(0.0, abs=1e-12)
    assert record["phase_deg"] == pytest.approx(90.0)
    assert record["sigma"]["ratio_db"] == pytest.approx(math.hypot(ratio_1 * 0.5, ratio_3 * 1.0))
    assert record["sigma"]["phase_deg"] == pytest.approx(0.5 * 2.0)
    assert record["sigma"]["feedthrough_dbc"] == pytest.approx(20 * math.log10(0.002))

    ratio = record["contributors"]["ratio"]
    assert [entry["name"] for entry in ratio[:2]] == ["XC1", "XM1"]
    assert ratio[1]["sensitivity"] == pytest.approx(ratio_1)
    assert ratio[1]["unit"] == "mV"
    assert sum(entry["share"] for entry in ratio) == pytest.approx(1.0)
    feedthrough = {entry["name"]: entry for entry in record["contributors"]["feedthrough"]}
    assert feedthrough["XR1"]["sensitivity"] == pytest.approx(0.001 / math.sqrt(2))
    assert feedthrough["XR1"]["share"] == pytest.approx(0.5)


def test_combine_worked_sum():
    sigma, largest = matching.combine(["a", "b", "c"], [2.0, -0.5, 0.1], [0.3, 1.0, 2.0])
    assert sigma == pytest.approx(math.sqrt(0.36 + 0.25 + 0.04))
    assert [entry["name"] for entry in largest] == ["a", "b", "c"]
    assert largest[0]["share"] == pytest.approx(0.36 / 0.65)


@pytest.mark.parametrize("names, slopes", [(["small", "large"], [1.0, -3.0]),
                                           (["large", "small"], [-3.0, 1.0])])
def test_largest_contributor_in_either_order(names, slopes):
    _, largest = matching.combine(names, slopes, [1.0, 1.0])
    assert largest[0]["name"] == "large"
    assert largest[0]["share"] == pytest.approx(0.9)


def test_sixth_contributor_is_left_out():
    names = ["a", "b", "c", "d", "e", "f"]
    sigma, largest = matching.combine(names, [6.0, 5.0, 4.0, 3.0, 1.0, 2.0], [1.0] * 6)
    assert [entry["name"] for entry in largest] == ["a", "b", "c", "d", "f"]
    assert sigma == pytest.approx(math.sqrt(91.0))


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_report_names_the_worst_ratio_corner(order):
    values = {"tt": 0.17, "ss_cold": 0.22}
    record = {"kit": "sky130", "cell": "vm_top", "frequency_hz": 1e9, "devices": 3,
              "corners": {name: {"sigma": {"ratio_db": values[name], "phase_deg": 0.1,
                                           "feedthrough_dbc": -27.6}} for name in order}}
    lines = matching.report(record)
    assert lines[-1].strip() == "worst ratio sigma at ss_cold: 0.220 dB"
    assert len(lines) == 5


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MatchingError, match="no netlist at .*vm_top.spice"):
        matching.run(stand_in_kit(), build=tmp_path)


def test_missing_parameter_include_fails(tmp_path):
    folder = tmp_path / "netlist" / "sky130"
    folder.mkdir(parents=True)
    shutil.copy(TWO_LEVEL, folder / "vm_top.spice")
    with pytest.raises(MatchingError, match="no parameter include"):
        matching.run(stand_in_kit(), build=tmp_path)


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(MatchingError, match=f"{tmp_path / 'matching.dat'}: no such file"):
        matching.read_responses(tmp_path / "matching.dat", [1, 2, 3])


def test_garbled_wrdata_line_fails(tmp_path):
    lines = RESPONSE.read_text().splitlines()
    lines[7] = lines[7].replace("e+00", "e+0x", 1)
    path = tmp_path / "matching.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MatchingError, match=f"{path}:8: not a number"):
        matching.read_responses(path, [1, 2, 3])


def test_missing_wrdata_row_fails(tmp_path):
    lines = RESPONSE.read_text().splitlines()
    path = tmp_path / "matching.dat"
    path.write_text("\n".join(lines[:-4] + lines[-2:]) + "\n")
    with pytest.raises(MatchingError, match=f"{path}: 1 rows missing: device 3 at \\(0, 0\\)"):
        matching.read_responses(path, [1, 2, 3])


def test_full_scale_row_is_needed_of_the_nominal_run_alone(tmp_path):
    lines = RESPONSE.read_text().splitlines()
    path = tmp_path / "matching.dat"
    path.write_text("\n".join(lines[:-2]) + "\n")
    responses = matching.read_responses(path, [1, 2, 3])
    assert (1, 1) not in responses[3] and (1, 1) in responses[2]
    nominal = matching.figures(responses[0])
    assert matching.figures(responses[3])["maximum"] is None
    assert math.isfinite(matching.sensitivities(nominal, matching.figures(responses[3]), 1.0)["feedthrough"])

    nominal_rows = [index for index, line in enumerate(lines)
                    if line.split()[:4] == ["1.000000000000e+09", "0.000000000000e+00", "1.000000000000e+00",
                                            "1.000000000000e+00"]]
    assert len(nominal_rows) == 1
    row = nominal_rows[0]
    path.write_text("\n".join(lines[:row - 1] + lines[row + 1:]) + "\n")
    with pytest.raises(MatchingError, match="1 rows missing: device 0 at \\(1, 1\\)"):
        matching.read_responses(path, [1, 2, 3])


def test_device_that_was_not_run_fails():
    with pytest.raises(MatchingError, match="perturbed device 3 was not run"):
        matching.read_responses(RESPONSE, [1, 2])


@pytest.mark.parametrize("offset, fails", [(0.5e-6, False), (2e-6, True)])
def test_frequency_near_its_tolerance(tmp_path, offset, fails):
    lines = RESPONSE.read_text().splitlines()
    lines[1] = lines[1].replace("1.000000000000e+09", f"{1e9 * (1 + offset):.12e}", 1)
    path = tmp_path / "matching.dat"
    path.write_text("\n".join(lines) + "\n")
    if fails:
        with pytest.raises(MatchingError, match="frequency"):
            matching.read_responses(path, [1, 2, 3])
    else:
        assert len(matching.read_responses(path, [1, 2, 3])) == 4


# ------------------------------------------------------------------------------
# ngspice on two devices
# ------------------------------------------------------------------------------
# The PMOS tails of the two cells set the I and the Q gain alike, so their
# sensitivities of the ratio must be equal and opposite.
def test_engine_on_the_two_tails(built_design, tmp_path):
    kit = kits.load("sky130")
    design = built_design("sky130")
    build = design["netlists"].parent.parent
    netlist_path, includes = matching._inputs(kit, build)
    flat = matching.flatten(netlist.read(netlist_path), (kit.NFET, kit.PFET, *kit.PASSIVES))
    found = matching.devices(flat, kit)
    tails = [device for device in found if device.name in ("XCORE.XGI.XMT", "XCORE.XGQ.XMT")]
    assert len(tails) == 2
    tt = [corner for corner in kits.corners(kit, ROOT) if corner["name"] == "tt"]
    [(nominals, responses)] = matching.simulate(kit, tt, flat, found, includes, tmp_path, ROOT, 1, tails)
    assert all(value > 0 for value in nominals.values())
    nominal = matching.figures(responses[0])
    slopes = [matching.sensitivities(nominal, matching.figures(responses[device.index]), 1.0)["ratio"]
              for device in tails]
    assert abs(slopes[0]) > 0.01
    assert slopes[1] == pytest.approx(-slopes[0], rel=0.05)


# The alter stepping keeps the circuit that ngspice built and sets each step in
# place; SKY130's operating point does not depend on the runs before it, so both
# steppings give the same responses, here over three parts of one device each.
def test_altered_parts_equal_the_reset_run(built_design, tmp_path):
    kit = kits.load("sky130")
    build = built_design("sky130")["netlists"].parent.parent
    netlist_path, includes = matching._inputs(kit, build)
    flat = matching.flatten(netlist.read(netlist_path), (kit.NFET, kit.PFET, *kit.PASSIVES))
    found = matching.devices(flat, kit)
    names = ("XCORE.XGI.XMT", "XCORE.XGQ.XMSA1", "XCORE.XRLPa")
    stepped = [device for device in found if device.name in names]
    kinds = sorted(device.kind for device in stepped)
    assert kinds in (["resistor", "transistor", "transistor"], ["capacitor", "transistor", "transistor"])
    tt = [corner for corner in kits.corners(kit, ROOT) if corner["name"] == "tt"]
    [(reset_nominals, reset)] = matching.simulate(kit, tt, flat, found, includes, tmp_path / "reset", ROOT, 2,
                                                  stepped, "reset")
    [(alter_nominals, altered)] = matching.simulate(kit, tt, flat, found, includes, tmp_path / "alter", ROOT, 2,
                                                    stepped, "alter")
    assert sorted((tmp_path / "alter" / "runs" / "matching" / "sky130" / "tt").glob("part*")) != []
    assert alter_nominals == reset_nominals
    assert set(altered) == set(reset) == {0} | {device.index for device in stepped}
    for index, responses in altered.items():
        for setting, value in responses.items():
            assert value == pytest.approx(reset[index][setting], rel=1e-9, abs=1e-15), (index, setting)


def test_failed_part_names_its_folder(built_design, tmp_path, monkeypatch):
    kit = kits.load("sky130")
    build = built_design("sky130")["netlists"].parent.parent
    netlist_path, includes = matching._inputs(kit, build)
    flat = matching.flatten(netlist.read(netlist_path), (kit.NFET, kit.PFET, *kit.PASSIVES))
    found = matching.devices(flat, kit)
    tt = [corner for corner in kits.corners(kit, ROOT) if corner["name"] == "tt"]
    monkeypatch.setattr(matching, "DUT", "xnone")
    with pytest.raises(spice.SpiceError, match=r"tt/part0: .*(no such device|xnone)"):
        matching.simulate(kit, tt, flat, found, includes, tmp_path, ROOT, 1, found[:2])


def test_garbled_part_fails_with_its_file_named(tmp_path, monkeypatch):
    kit = stand_in_kit()
    kit.header = lambda corner: [".temp 27"]
    flat = flat_case()
    found = matching.devices(flat, kit)
    lines = RESPONSE.read_text().splitlines()

    def run_many(work, jobs):
        printed = []
        for index, (deck, folder, _, _) in enumerate(work):
            folder.mkdir(parents=True)
            run = {0} | {int(value) for value in re.findall(r"let perturbed = (\d+)", deck)}
            kept = [line for pair in zip(lines[0::2], lines[1::2]) if round(float(pair[1].split()[1])) in run
                    for line in pair]
            # the second part loses device 3's (0, 0) row
            if index == 1:
                kept = kept[:-4] + kept[-2:]
            (folder / matching.DATA_FILE).write_text("\n".join(kept) + "\n")
            printed.append({"measure_0": 1e3, "measure_1": 1e-12})
        return printed

    monkeypatch.setattr(matching.spice, "run_many", run_many)
    monkeypatch.setattr(matching, "PARTS", 2)
    tt = [{"name": "tt", "vdd": 1.8}]
    stepped = [device for device in found if device.index in (1, 2, 3)]
    with pytest.raises(MatchingError, match=r"tt/part1/matching.dat: 1 rows missing: device 3 at \(0, 0\)"):
        matching.simulate(kit, tt, flat, found, [], tmp_path, ROOT, 1, stepped)
