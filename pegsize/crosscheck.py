# ------------------------------------------------------------------------------
# crosscheck.py  ngspice against the nodal model of ppf3
# ------------------------------------------------------------------------------
import cmath
import math
from pathlib import Path

from pegsize import params, passives, ppf, spice
from pegsize.kits import corners as kit_corners
from pegsize.measure import quad

FREQUENCY = 1e9

# residual limits, far inside what a doubled element or a swapped node gives
LIMITS = {"phase_err_deg": 0.05, "amp_imb_db": 0.01, "gain_db": 0.05, "angle_deg": 0.2}


class CrosscheckError(RuntimeError):
    pass


def _figures(vi, vq):
    error = math.degrees(cmath.phase(vq / vi)) - quad.QUADRATURE_DEG
    return {"phase_err_deg": quad.wrap_deg(error),
            "amp_imb_db": 20 * math.log10(abs(vi) / abs(vq)),
            "gain_db": 20 * math.log10(abs(vi)),
            "angle_deg": math.degrees(cmath.phase(vi))}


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


def _deck(kit, corner, params_path, netlist_path):
    lines = ["* ppf3 at one frequency against the nodal model"] + kit.header(corner)
    lines += [f".include {Path(params_path).resolve()}", f".include {Path(netlist_path).resolve()}",
              "vinp src_p 0 dc 0 ac 0.5 0", "vinn src_n 0 dc 0 ac 0.5 180",
              "rsp src_p inp {ppf_rs}", "rsn src_n inn {ppf_rs}",
              "xdut inp inn oip oqp oin oqn 0 ppf3"]
    lines += [f"c{name} {name} 0 {{ppf_cload}}" for name in ("oip", "oqp", "oin", "oqn")]
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let vi = v(oip) - v(oin)", "let vq = v(oqp) - v(oqn)"]
    for name in ("vi", "vq"):
        lines += [f"let {name}_re = real({name})", f"print {name}_re",
                  f"let {name}_im = imag({name})", f"print {name}_im"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(kit, build=Path("build"), project=Path(".")):
    params_path = Path(build) / "params" / kit.NAME / "ppf3.spice"
    netlist_path = Path(build) / "netlist" / kit.NAME / "ppf3.spice"
    for path in (params_path, netlist_path):
        if not path.is_file():
            raise CrosscheckError(f"no file {path}")
    values = params.read(params_path)
    corner = next(corner for corner in kit_corners(kit, project) if corner["name"] == "tt")

    # second simulation: ngspice on the netlist
    found = spice.run(_deck(kit, corner, params_path, netlist_path),
                      Path(build) / "runs" / "crosscheck" / kit.NAME, kit, "crosscheck")
    try:
        spice_vi = complex(found["vi_re"], found["vi_im"])
        spice_vq = complex(found["vq_re"], found["vq_im"])
    except KeyError as error:
        raise CrosscheckError(f"ngspice printed no {error}") from error

    # nodal model with the kit's values of the same geometry
    resistors = [(values[f"ppf_r{stage}_w"], values[f"ppf_r{stage}_l"]) for stage in (1, 2, 3)]
    units = [int(values[f"ppf_r{stage}_n"]) for stage in (1, 2, 3)]
    table = passives.read(kit, resistors, [(values["ppf_c_w"], values["ppf_c_l"])], build,
                          project=project)["tt"]
    model_vi, model_vq = ppf.response([FREQUENCY], [r / n for r, n in zip(table["r"], units)],
                                      [table["c"][0]] * 3, values["ppf_rs"], values["ppf_cload"],
                                      [p * n for p, n in zip(table["rpar"], units)])
    spice_figures = _figures(spice_vi, spice_vq)
    model_figures = _figures(model_vi[0], model_vq[0])
    return spice_figures, model_figures, compare(spice_figures, model_figures)
