# ------------------------------------------------------------------------------
# test_rawfile.py  binary raw file reader
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from pegsize import kits, rawfile, spice


def write_raw(path, names, values, flags="real", count=None, points=None, extra=""):
    values = np.asarray(values, dtype="<f8")
    header = ["Title: * test", "Date: none", "Plotname: DC transfer characteristic",
              f"Flags: {flags}", f"No. Variables: {len(names) if count is None else count}",
              f"No. Points: {values.shape[0] if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage{extra if index else ''}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())
    return path


def test_reads_vectors_by_lower_case_name(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["v(v-sweep)", "I(Vd)"], [[0.0, 1e-3], [0.5, 2e-3], [1.0, 4e-3]])
    vectors = rawfile.read(path)
    assert vectors["v(v-sweep)"].tolist() == [0.0, 0.5, 1.0]
    assert vectors["i(vd)"].tolist() == [1e-3, 2e-3, 4e-3]


def test_reads_what_ngspice_writes(tmp_path):
    """A divider swept by ngspice: the raw file against the values ngspice prints."""
    deck = "\n".join(["* divider", "v1 a 0 dc 0", "r1 a b 1k", "r2 b 0 3k", ".control",
                      "set filetype=binary", "dc v1 0 2 0.5", "write divider.raw",
                      "let mid = v(b)[2]", "print mid", ".endc", ".end"]) + "\n"
    printed = spice.run(deck, tmp_path / "run", kits.load("sky130"), "divider")
    vectors = rawfile.read(tmp_path / "run" / "divider.raw")
    assert vectors["v(b)"] == pytest.approx([0.0, 0.375, 0.75, 1.125, 1.5], rel=1e-12)
    assert vectors["v(b)"][2] == pytest.approx(printed["mid"], rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError, match="no raw file"):
        rawfile.read(tmp_path / "none.raw")


def test_unknown_device_value_fails(tmp_path):
    """ngspice saves an unknown device value as zeros with dims=0 on its line."""
    deck = "\n".join(["* unknown value", "vg g 0 dc 0.9", "vd d 0 dc 0.6", "m1 d g 0 0 nm w=1u l=1u",
                      ".model nm nmos level=1", ".control", "set filetype=binary",
                      "save @m1[gm] @m1[nosuchvalue]", "dc vg 0 1 0.5", "write unknown.raw",
                      ".endc", ".end"]) + "\n"
    spice.run(deck, tmp_path / "run", kits.load("sky130"), "unknown")
    with pytest.raises(rawfile.RawError, match="nosuchvalue"):
        rawfile.read(tmp_path / "run" / "unknown.raw")


@pytest.mark.parametrize("case", ["short", "long", "ascii", "complex", "count", "twice", "nan", "name",
                                  "empty"])
def test_garbled_file_fails(tmp_path, case):
    path = tmp_path / "bad.raw"
    good = [[0.0, 1.0], [1.0, 2.0]]
    if case == "short":
        write_raw(path, ["a", "b"], good)
        path.write_bytes(path.read_bytes()[:-8])
    elif case == "long":
        write_raw(path, ["a", "b"], good)
        path.write_bytes(path.read_bytes() + b"\0" * 8)
    elif case == "ascii":
        path.write_text("Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ta\tvoltage\nValues:\n 0\t1.0\n")
    elif case == "complex":
        write_raw(path, ["a", "b"], good, flags="complex")
    elif case == "count":
        write_raw(path, ["a", "b"], good, count=3)
    elif case == "twice":
        write_raw(path, ["a", "a"], good)
    elif case == "nan":
        write_raw(path, ["a", "b"], [[0.0, float("nan")], [1.0, 2.0]])
    elif case == "empty":
        write_raw(path, ["a", "b"], good, extra=" dims=0")
    elif case == "name":
        path.write_bytes(b"No. Variables: 1\nNo. Points: 1\nVariables:\n\tzero\ta\tvoltage\nBinary:\n"
                         + np.zeros(1).tobytes())
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)
