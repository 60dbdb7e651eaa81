# ------------------------------------------------------------------------------
# test_tables.py  gm/ID tables against a second simulation and by hand
# ------------------------------------------------------------------------------
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from pegsize import cli, kits, lookup, rawfile, spice, tables

KITS = ("sky130", "sg13g2")
DEVICES = ("nfet", "pfet")
FREQUENCY = 1e6
BOLTZMANN_OVER_Q = 8.617333e-5


@pytest.fixture(scope="session")
def tt_tables(tmp_path_factory):
    """Tables of both kits at tt on their full grids, swept side by side."""
    build = tmp_path_factory.mktemp("tables")
    with ThreadPoolExecutor(max_workers=len(KITS)) as pool:
        list(pool.map(lambda name: tables.build(kits.load(name), ["tt"], build, workers=1), KITS))
    return {name: lookup.load(name, "tt", build) for name in KITS}


def second_simulation(kit, device, length, vgs, vds, vsb, folder):
    """One device at one bias in its own deck: the DC current, and Y parameters at 1 MHz."""
    sign = 1 if device == "nfet" else -1
    model = {"nfet": kit.NFET, "pfet": kit.PFET}[device]
    corner = kits.corners(kit)[0]
    lines = [f"* second simulation of {model}"] + kit.header(corner)
    lines += [f"vg g 0 dc {sign * vgs} ac 1", f"vd d 0 dc {sign * vds}", f"vb b 0 dc {-sign * vsb}",
              kit.mosfet("x1", "d", "g", "0", "b", model, kit.TABLE_WIDTH, length),
              ".control", "op", f"let id = {-sign} * i(vd)", "print id",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let gm = real(-i(vd))", f"let cgg = imag(-i(vg)) / (2 * pi * {FREQUENCY:g})",
              "print gm cgg", "alter vg ac = 0", "alter vd ac = 1",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "let gds = real(-i(vd))", "print gds",
              "alter vd ac = 0", "alter vb ac = 1",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "let gmb = real(-i(vd))", "print gmb",
              ".endc", ".end"]
    values = spice.run("\n".join(lines) + "\n", folder, kit, "second")
    values["ft"] = values["gm"] / (2 * math.pi * values["cgg"])
    return values


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("device", ["nfet", "pfet"])
@pytest.mark.parametrize("body", [0, 2])
def test_table_point_matches_second_simulation(tt_tables, tmp_path, kit_name, device, body):
    kit = kits.load(kit_name)
    table = tt_tables[kit_name]
    length, vsb = kit.TABLE_LENGTHS[0], kit.TABLE_VSB[body]
    found = table.small_signal(device, kit.TABLE_WIDTH, length, 0.9, 0.6, vsb)
    wanted = second_simulation(kit, device, length, 0.9, 0.6, vsb, tmp_path / "second")
    for name, tolerance in (("id", 0.01), ("gm", 0.01), ("gds", 0.01), ("gmb", 0.01),
                            ("cgg", 0.02), ("ft", 0.02)):
        assert found[name] == pytest.approx(wanted[name], rel=tolerance), name


# Listed miss: the table keeps the channel's gds, and at VDS = 1.8 V the
# substrate current of impact ionisation adds 0.5% to the drain terminal's.
IMPACT_IONISATION = pytest.mark.xfail(strict=True, reason="channel gds leaves out d(isub)/dVD")
FULL_DRIVE = [pytest.param(kit_name, device, name,
                           marks=IMPACT_IONISATION if (kit_name, device, name) == ("sky130", "nfet", "gds") else ())
              for kit_name in KITS for device in DEVICES
              for name in ("id", "gm", "gds", "gmb", "cgg", "ft")]


@pytest.fixture(scope="module")
def full_drive(tmp_path_factory):
    """Second simulations at VGS = VDS = VDD and the shortest length, one per device."""
    folder = tmp_path_factory.mktemp("full_drive")
    found = {}
    for kit_name in KITS:
        kit = kits.load(kit_name)
        for device in DEVICES:
            found[kit_name, device] = second_simulation(kit, device, kit.TABLE_LENGTHS[0], kit.VDD,
                                                        kit.VDD, 0.0, folder / f"{kit_name}_{device}")
    return found


@pytest.mark.parametrize("kit_name, device, name", FULL_DRIVE)
def test_full_drive_matches_second_simulation(tt_tables, full_drive, kit_name, device, name):
    """At VGS = VDS = VDD the series resistances of SKY130 take 2 to 4% off gm and cgg,
    so this point holds the terminal correction to a tighter bar."""
    kit = kits.load(kit_name)
    found = tt_tables[kit_name].at(device, name, kit.TABLE_LENGTHS[0], kit.VDD, kit.VDD)
    if name in tables.SCALED:
        found *= kit.TABLE_WIDTH
    assert found == pytest.approx(full_drive[kit_name, device][name], rel=0.005)


def between_grid_points(kit_name):
    """Six points per kit drawn with a fixed seed, and on SKY130 the middles of the
    grid steps above the 0.18 and 0.5 um bin edges."""
    kit = kits.load(kit_name)
    draw = np.random.default_rng(130 if kit_name == "sky130" else 13)
    points = []
    for index in range(6):
        length = float(np.exp(draw.uniform(np.log(kit.TABLE_LENGTHS[0]), np.log(kit.TABLE_LENGTHS[-1]))))
        vgs = float(draw.uniform(0.45, 1.0) * kit.VDD)
        vds = float(draw.uniform(0.2, 1.0) * kit.VDD)
        vsb = float(draw.uniform(0, kit.TABLE_VSB[-1]))
        points.append((DEVICES[index % 2], length, vgs, vds, vsb))
    if kit_name == "sky130":
        for low, high in ((0.18, 0.185), (0.5, 0.55)):
            for device in DEVICES:
                points.append((device, float(np.sqrt(low * high)), 0.8, 0.9, 0.0))
    return points


@pytest.mark.parametrize("kit_name, point", [(name, point) for name in KITS
                                             for point in between_grid_points(name)],
                         ids=lambda value: value if isinstance(value, str) else None)
def test_points_between_the_grid_match_second_simulation(tt_tables, tmp_path, kit_name, point):
    kit = kits.load(kit_name)
    device, length, vgs, vds, vsb = point
    found = tt_tables[kit_name].small_signal(device, kit.TABLE_WIDTH, length, vgs, vds, vsb)
    wanted = second_simulation(kit, device, length, vgs, vds, vsb, tmp_path / "point")
    for name, tolerance in (("id", 0.02), ("gm", 0.02), ("ft", 0.02), ("gds", 0.05)):
        assert found[name] == pytest.approx(wanted[name], rel=tolerance), name


# ------------------------------------------------------------------------------
# Hand checks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_weak_inversion_approaches_one_over_n_ut(tt_tables, kit_name, device):
    """The peak of gm/ID lies at 1/(n UT) with n between 1 and 1.7, at 27 C."""
    table = tt_tables[kit_name]
    thermal = BOLTZMANN_OVER_Q * (27 + 273.15)
    peak = table.curve(device, "gm_id", 0.5, table.meta["corner"]["vdd"] / 2).max()
    assert 1 / (1.7 * thermal) < peak < 1 / thermal


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_gm_id_is_the_slope_of_log_current(tt_tables, kit_name, device):
    """The stored gm/ID against the slope of ln ID between grid points, below threshold."""
    table = tt_tables[kit_name]
    vgs = table.axes["vgs"]
    vds = table.meta["corner"]["vdd"] / 2
    current = table.curve(device, "id", 0.5, vds)
    gm_id = table.curve(device, "gm_id", 0.5, vds)
    slope = np.diff(np.log(current)) / np.diff(vgs)
    middle = 0.5 * (gm_id[1:] + gm_id[:-1])
    chosen = (current[1:] > 1e-9) & (current[1:] < 1e-7)
    assert chosen.sum() >= 3
    assert slope[chosen] == pytest.approx(middle[chosen], rel=0.02)


def test_pfet_sees_its_body_bias(tt_tables):
    """Body bias raises the threshold of both devices, so the p device's bulk is above its source."""
    for table in tt_tables.values():
        for device in ("nfet", "pfet"):
            low = table.at(device, "vth", 0.5, 0.9, 0.6, table.axes["vsb"][0])
            high = table.at(device, "vth", 0.5, 0.9, 0.6, table.axes["vsb"][-1])
            assert high > low + 0.05, device


# ------------------------------------------------------------------------------
# Conversion of the sweep
# ------------------------------------------------------------------------------
def synthetic_sweep(kit, axes, current):
    """Vectors of one VSB as ngspice writes them, for the n device only."""
    vgs = np.tile(axes["vgs"], axes["vds"].size)
    vds = np.repeat(axes["vds"], axes["vgs"].size)
    prefix = kit.probe("xn0", kit.NFET)
    ones = np.ones_like(vgs)
    vectors = {"v(v-sweep)": vgs, "v(d)": vds, "v(b)": -axes["vsb"][0] * ones}
    for item in kit.OPERATING_POINT:
        vectors[f"{prefix}[{item}]"] = 1e-15 * ones
    vectors[f"i({prefix}[id])"] = vectors.pop(f"{prefix}[id]") * 0 + current
    vectors[f"{prefix}[gm]"] = 10 * current
    vectors[f"{prefix}[gds]"] = 0.1 * current
    vectors[f"v({prefix}[vgs])"] = vgs
    vectors[f"v({prefix}[vds])"] = vds
    vectors.pop(f"{prefix}[vgs]")
    vectors.pop(f"{prefix}[vds]")
    return vectors


@pytest.fixture
def one_point_grid():
    kit = kits.load("sky130")
    axes = {"l": np.array([0.15]), "vsb": np.array([0.0]), "vds": np.array([0.9, 1.8]),
            "vgs": np.array([0.0, 0.9, 1.8])}
    return kit, axes


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_series_resistance_read_at_the_largest_current(order):
    """Rs and Rd come from the point of most current, wherever it lies in the sweep."""
    current = np.array([1e-6, 1e-4, 2e-3])
    vgs = np.array([0.5, 1.0, 1.8])
    vds = np.array([1.8, 1.8, 1.8])
    inner_vgs = vgs - current * 10.0
    inner_vds = vds - current * 30.0
    if order == "falling":
        current, vgs, vds, inner_vgs, inner_vds = (array[::-1] for array in
                                                   (current, vgs, vds, inner_vgs, inner_vds))
    # a reading at the small currents would be swamped here
    inner_vgs = inner_vgs + np.where(current < 1e-3, 1e-4, 0)
    op = {"id": current, "vgs": inner_vgs, "vds": inner_vds, "gm": 10 * current,
          "gds": 0.1 * current, "gmb": 2 * current}
    source, drain = tables._series_resistance(op, vgs, vds)
    assert source == pytest.approx(10.0, rel=1e-9)
    assert drain == pytest.approx(20.0, rel=1e-9)


def test_series_resistance_that_takes_the_drive_fails():
    """Inner voltages of the wrong sign read as a resistance near 2 VGS / ID."""
    current = np.array([1e-4, 2e-3])
    vgs = np.array([1.0, 1.8])
    vds = np.array([1.8, 1.8])
    op = {"id": current, "vgs": -vgs, "vds": -vds, "gm": 10 * current, "gds": 0.1 * current,
          "gmb": 2 * current}
    with pytest.raises(tables.TableError, match="drive"):
        tables._series_resistance(op, vgs, vds)


def test_conversion_refers_conductances_to_the_terminals(one_point_grid):
    """gm, gds and cgg by hand, for Rs = 10 ohm and Rd = 5 ohm."""
    kit, axes = one_point_grid
    vectors = synthetic_sweep(kit, axes, np.full(6, 1e-3))
    prefix = kit.probe("xn0", kit.NFET)
    vectors[f"v({prefix}[vgs])"] = vectors["v(v-sweep)"] - 1e-3 * 10.0
    vectors[f"v({prefix}[vds])"] = vectors["v(d)"] - 1e-3 * 15.0
    vectors[f"{prefix}[cgs]"] = np.full(6, -2e-15)
    vectors[f"{prefix}[cgd]"] = np.full(6, -0.5e-15)
    result = tables.convert(kit, [vectors], axes, devices=("nfet",))["nfet"]

    # cgso, cgdo, cgbo and the intrinsic cgg are 1 fF each
    gm, gds, gmb = 1e-2, 1e-4, 1e-15
    cgs, cgd = 1e-15 + 2e-15, 1e-15 + 0.5e-15
    drop = 1 + (gm + gds + gmb) * 10.0 + gds * 5.0
    cgg = 4e-15 - gm * (cgs * 10.0 - cgd * 5.0) / drop
    point = (0, 0, 0, 1)
    assert result["gm"][point] * kit.TABLE_WIDTH == pytest.approx(gm / drop, rel=1e-9)
    assert result["gds"][point] * kit.TABLE_WIDTH == pytest.approx(gds / drop, rel=1e-9)
    assert result["cgg"][point] * kit.TABLE_WIDTH == pytest.approx(cgg, rel=1e-9)
    assert result["gm_id"][point] == pytest.approx(10 / drop, rel=1e-9)


@pytest.mark.parametrize("case", ["grid", "vector", "current", "count"])
def test_garbled_sweep_fails(one_point_grid, case):
    kit, axes = one_point_grid
    vectors = synthetic_sweep(kit, axes, np.full(6, 1e-3))
    prefix = kit.probe("xn0", kit.NFET)
    sweeps = [vectors]
    if case == "grid":
        vectors["v(d)"] = vectors["v(d)"][::-1].copy()
    elif case == "vector":
        vectors.pop(f"{prefix}[gm]")
    elif case == "current":
        vectors[f"i({prefix}[id])"][2] = -1e-9
    elif case == "count":
        sweeps = [vectors, vectors]
    with pytest.raises(tables.TableError):
        tables.convert(kit, sweeps, axes, devices=("nfet",))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_nokit_fails_and_writes_nothing(tmp_path, capsys):
    assert cli.main(["tables", "--kit", "nokit", "--build", str(tmp_path / "build")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_unknown_corner_fails_and_writes_nothing(tmp_path, capsys):
    assert cli.main(["tables", "--kit", "sky130", "--corner", "nocorner",
                     "--build", str(tmp_path / "build")]) == 2
    assert "no corner nocorner" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_failed_sweep_leaves_no_table(tmp_path, monkeypatch):
    """A device value that the model lacks fails the run, and no older table stays."""
    kit = kits.load("sky130")
    target = tmp_path / "tables" / "sky130" / "tt.npz"
    target.parent.mkdir(parents=True)
    target.write_bytes(b"an older table")
    monkeypatch.setattr(kit, "OPERATING_POINT", kit.OPERATING_POINT + ("nosuchvalue",))
    with pytest.raises(rawfile.RawError, match="nosuchvalue"):
        tables.build(kit, ["tt"], tmp_path, workers=1, lengths=(0.5,))
    assert not target.exists()
    assert not list(target.parent.iterdir())
