# ------------------------------------------------------------------------------
# crosscheck.py  ngspice against the nodal model of ppf3
# ------------------------------------------------------------------------------
import cmath
import math
from pathlib import Path

import numpy as np

from pegsize import params, passives, ppf, spice
from pegsize.kits import corners as kit_corners
from pegsize.measure import ppfq, quad
from pegsize.sizing import ppf3 as ppf3_sizing

FREQUENCY = 1e9

# residual limits, far inside what a doubled element or a swapped node gives
LIMITS = {"phase_err_deg": 0.05, "amp_imb_db": 0.01, "droop_db": 0.05, "gain_db": 0.05, "angle_deg": 0.2}


class CrosscheckError(RuntimeError):
    pass


def _figures(freq, vi, vq):
    """Band figures of the ppfq bench, and the gain and angle of I at 1 GHz."""
    at = int(np.argmin(np.abs(np.asarray(freq) - FREQUENCY)))
    if abs(freq[at] / FREQUENCY - 1) > 1e-6:
        raise CrosscheckError(f"the sweep holds no point at {FREQUENCY:g} Hz")
    try:
        return {"phase_err_deg": quad.phase_error_deg(freq, vi, vq),
                "amp_imb_db": quad.amplitude_imbalance_db(freq, vi, vq),
                "droop_db": quad.sum_droop_db(freq, vi, vq),
                "gain_db": 20 * math.log10(abs(vi[at])),
                "angle_deg": math.degrees(cmath.phase(vi[at]))}
    except quad.QuadError as error:
        raise CrosscheckError(str(error)) from None


def compare(spice_figures, model_figures, limits=LIMITS):
    """Residual of each figure; raises when one is past its limit or missing."""
    residuals = {}
    for name, limit in limits.items():
        if name not in spice_figures or name not in model_figures:
            raise CrosscheckError(f"figure {name} missing")
        residual = spice_figures[name] - model_figures[name]
        if name == "angle_deg":
            residual = quad.wrap_deg(residual)
        if not math.isfinite(residual):
            raise CrosscheckError(f"figure {name} is not finite")
        residuals[name] = residual
    failed = [name for name, value in residuals.items() if abs(value) > limits[name]]
    if failed:
        raise CrosscheckError("past the limit: " + ", ".join(
            f"{name} {residuals[name]:+.4g} (limit {limits[name]})" for name in failed))
    return residuals


BENCH = Path("benches") / "ppfq.sp"


def _line(values, table, index, sign, load, units, drain):
    """One input line of the bench as ppf3's sizer models it, from the kit's values
    of the bench's own devices."""
    r_load, r_in = index["load"][load], index["bias"]
    return {"sign": sign, "r_load": table["r"][r_load] / units,
            "c_drain": values[drain] + table["rpar"][r_load] * units / 2,
            "c_in": table["c"][3], "r_in": table["r"][r_in] / values["vc_rin_n"],
            "c_bias": table["rpar"][r_in] * values["vc_rin_n"] / 2}


def run(kit, build=Path("build"), project=Path(".")):
    folder = Path(build) / "params" / kit.NAME
    netlist_path = Path(build) / "netlist" / kit.NAME / "ppf3.spice"
    for path in [folder / f"{cell}.spice" for cell in ("ppf3", "balun", "vm_core")] + [netlist_path]:
        if not path.is_file():
            raise CrosscheckError(f"no file {path}")
    values = {}
    for cell in ("ppf3", "balun", "vm_core"):
        values.update(params.read(folder / f"{cell}.spice"))
    corner = next(corner for corner in kit_corners(kit, project) if corner["name"] == "tt")

    # second simulation: the ppfq bench in ngspice
    run_folder = Path(build) / "runs" / "crosscheck" / kit.NAME
    deck = spice.bench_deck(kit, corner, BENCH, project, [f".include {Path(netlist_path).resolve()}"])
    spice.run(deck, run_folder, kit, "crosscheck")
    try:
        freq, outputs = ppfq.read(run_folder / ppfq.DATA_FILE)
    except ppfq.BenchError as error:
        raise CrosscheckError(str(error)) from None
    spice_vi = outputs["v(oip)"] - outputs["v(oin)"]
    spice_vq = outputs["v(oqp)"] - outputs["v(oqn)"]

    # nodal model with the kit's values of the same geometries
    resistors = [(values[f"ppf_r{stage}_w"], values[f"ppf_r{stage}_l"]) for stage in (1, 2, 3)]
    resistors += [(values["bl_rl_w"], values["bl_rl_l"]), (values["bl_rs_w"], values["bl_rs_l"]),
                  (values["vc_rin_w"], values["vc_rin_l"])]
    capacitors = [(values[f"ppf_c{stage}_w"], values[f"ppf_c{stage}_l"]) for stage in (1, 2, 3)]
    capacitors.append((values["vc_cin_w"], values["vc_cin_w"]))
    table = passives.read(kit, resistors, capacitors, build, project=project)["tt"]
    units = [int(values[f"ppf_r{stage}_n"]) for stage in (1, 2, 3)]
    index = {"load": {"rl": 3, "rs": 4}, "bias": 5}
    front = {"inp": _line(values, table, index, 1, "rl", values["bl_rl_n"], "ppf_cd_p"),
             "inn": _line(values, table, index, -1, "rs", values["bl_rs_n"], "ppf_cd_n")}
    model_vi, model_vq = ppf.response(freq, [r / n for r, n in zip(table["r"][:3], units)], table["c"][:3],
                                      None, values["ppf_cload"],
                                      [p * n for p, n in zip(table["rpar"][:3], units)],
                                      drive=ppf3_sizing.drive(freq, front))
    spice_figures = _figures(freq, spice_vi, spice_vq)
    model_figures = _figures(freq, model_vi, model_vq)
    return spice_figures, model_figures, compare(spice_figures, model_figures)
