# ------------------------------------------------------------------------------
# design.py  design request reader
# ------------------------------------------------------------------------------
import tomllib
from pathlib import Path


class DesignError(ValueError):
    pass


REQUIRED = {"band": ("f_min_ghz", "f_max_ghz"),
            "supply": ("sky130", "sg13g2"),
            "ppf3": ("kind", "source_ohm", "load_ff", "wiring_ff", "resistor_width_um",
                     "resistor_min_l_um", "resistor_units", "band_points"),
            "balun": ("rin_ohm", "branch_ma", "load_ohm", "replica_ratio"),
            "gilbert": ("tail_ma", "rf_gm_id", "rf_l_um", "ctl_gm_id", "load_ohm", "drive_vpp", "imd3_target_dbc"),
            "bias": ("ibias_ua", "ibias_high", "mirror_gm_id", "mirror_l_um", "saturation_margin_v",
                     "tail_headroom_v", "gate_headroom_v", "control_floor_v", "decouple_pf",
                     "replica_fingers"),
            "core": ("high_pass_ratio", "coupling_ratio", "input_bias_ratio", "gate_coupling_ratio",
                     "bias_resistor_width_um", "load_resistor_width_um", "resistor_min_l_um"),
            "bb_mux": ("ron_target_ohm", "pass_low_v", "pass_headroom_v"),
            "matching": ("ratio_sigma_db", "idle_bound_ua", "cutoff_sigmas")}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design request at {path}")
    try:
        with path.open("rb") as stream:
            request = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from error
    for table, keys in REQUIRED.items():
        for key in keys:
            if key not in request.get(table, {}):
                raise DesignError(f"{path}: [{table}] has no {key}")
    band = request["band"]
    if not 0 < band["f_min_ghz"] < band["f_max_ghz"]:
        raise DesignError(f"{path}: band must rise from a positive f_min_ghz")
    filter_request = request["ppf3"]
    for key in ("source_ohm", "load_ff", "resistor_width_um", "resistor_min_l_um"):
        if not filter_request[key] > 0:
            raise DesignError(f"{path}: [ppf3] {key} must be positive")
    if filter_request["wiring_ff"] < 0:
        raise DesignError(f"{path}: [ppf3] wiring_ff must not be negative")
    drawn = filter_request.get("parasitics")
    if drawn is None or "node_ff" not in drawn or "fringe_ff" not in drawn:
        raise DesignError(f"{path}: [ppf3.parasitics] needs node_ff and fringe_ff")
    if len(drawn["node_ff"]) != 4 or min(drawn["node_ff"]) < 0:
        raise DesignError(f"{path}: [ppf3.parasitics] node_ff takes four values and none is negative")
    if drawn.get("fringe_ff_um2") is None or drawn["fringe_ff"] < 0 or drawn["fringe_ff_um2"] < 0:
        raise DesignError(f"{path}: [ppf3.parasitics] needs fringe_ff and fringe_ff_um2, neither negative")
    return request
