# ------------------------------------------------------------------------------
# __init__.py  device sizes from the design request
# ------------------------------------------------------------------------------
import contextlib
import json
import math
import multiprocessing
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from pegsize import equations, lookup, params, ppf, spice, xschem
from pegsize.device import Transistor
from pegsize.kits import KitError, corners as kit_corners, limit as kit_limit
from pegsize.sizing import balun, bb_mux, bias, gilbert, matching, passive, vm_core, vm_top, wiring
from pegsize.sizing.passive import Capacitor, Resistor, SizingError, even_fingers, kit_value
from pegsize.sizing.ppf3 import drive as ppf3_drive, request_for, size_ppf3

FREQUENCY = 1e9
TAIL_GUESS = 0.3
DESIGN_ROUNDS = 6
SQUARING_LENGTHS = 6
SQUARING_REACH = 3
BALUN_ROUNDS = 6
CORE_LOAD_F = 50e-15
TAYLOR_STEP = 0.05

# PMOS tail search, as fractions of the count that folds one squaring tail
FOLD_RANGE = (1.0, 1.6)
FOLD_STEP = 0.02


# The tables' model of one cell counts the squaring devices and PMOS tails
# only, and the ngspice sensitivity run of the whole block read up to 8% more
# (SG13G2, ff_cold), so a squaring option is kept only under this share of the
# ratio budget before that run judges it.
TABLE_RATIO_SHARE = 0.9

# targets that the finished design must meet at tt, as fractions
BRANCH_TOLERANCE = 0.05
RIN_TOLERANCE = 0.10


class Stopwatch:
    """Wall time of the sizer's stages in s. A stage begun inside another counts
    as its own and not in the one around it."""

    def __init__(self):
        self.seconds = {}
        self._inner = []

    @contextlib.contextmanager
    def stage(self, name):
        begun = time.monotonic()
        self._inner.append(0.0)
        try:
            yield
        finally:
            inner = self._inner.pop()
            spent = time.monotonic() - begun
            self.seconds[name] = self.seconds.get(name, 0.0) + spent - inner
            if self._inner:
                self._inner[-1] += spent


def check_targets(request, branch, rin):
    """Failures of the finished design against its request at tt: the balun's branch
    current and input resistance."""
    wanted = request["balun"]["branch_ma"] * 1e-3, request["balun"]["rin_ohm"]
    failures = []
    if abs(branch / wanted[0] - 1) > BRANCH_TOLERANCE:
        failures.append(f"balun branch {branch * 1e3:.3f} mA against {wanted[0] * 1e3:.3f} mA")
    if abs(rin / wanted[1] - 1) > RIN_TOLERANCE:
        failures.append(f"balun input {rin:.1f} ohm against {wanted[1]:.1f} ohm")
    return failures


def check_supply(supply, limit):
    """The corner whose current with IBIAS raised is over `limit`, or None."""
    worst = max(supply, key=lambda corner: supply[corner]["ibias_high_a"])
    return worst if supply[worst]["ibias_high_a"] > limit else None


def check_matching(corners, allowed):
    """The I/Q ratio's predicted sigma at its worst corner against the budget, as a
    failure text, or None."""
    worst = max(corners, key=lambda corner: corners[corner]["sigma"]["ratio_db"])
    sigma = corners[worst]["sigma"]["ratio_db"]
    if sigma > allowed:
        return f"predicted I/Q ratio sigma {sigma:.3f} dB at {worst} is over the budget of {allowed:.2f} dB"
    return None


def check_cutoff(idle, bound):
    """The idle pair's current at full scale with the draws against it, by corner,
    against `bound` in A: the worst corner and a failure text, or None."""
    if not idle:
        raise SizingError("no corner to check the idle pair's cut-off at")
    garbled = [corner for corner, value in idle.items()
               if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value)]
    if garbled:
        raise SizingError(f"the idle pair's current at {garbled[0]} is {idle[garbled[0]]!r}, not a number")
    worst = max(idle, key=lambda corner: idle[corner])
    if not idle[worst] <= bound:
        return worst, (f"the idle RF pair carries {idle[worst] * 1e6:.2f} uA at {worst} with the draws against it, "
                       f"over the bound of {bound * 1e6:.2f} uA")
    return None


def check_even(design):
    """Refuse an odd finger count of a device of a matched group, which its
    common-centroid rows cannot split evenly."""
    cell, front = design["gilbert"], design["balun"]
    counts = {"gilbert RF devices": cell["rf_nf"], "gilbert squaring devices": cell["sq_nf"],
              "gilbert control pair": cell["ctl_nf"], "balun M2": front["m2_nf"], "balun M3": front["m3_nf"]}
    odd = [f"{name} ({count})" for name, count in counts.items() if count % 2 or count < 2]
    if odd:
        raise SizingError("a matched device needs an even finger count of at least 2, and these have not: "
                          + ", ".join(odd))


def check_headroom(headroom):
    return [f"{row['node']} at {corner} ({row['margin_v'] * 1e3:+.0f} mV, {row['condition']})"
            for corner, rows in headroom.items() for row in rows if row["margin_v"] < 0]


# ------------------------------------------------------------------------------
# Balun at tt
# ------------------------------------------------------------------------------
def _design_balun(kit, table, fits, request, vdd):
    """Fingers of M1 and M2 for the input resistance with every gds counted, and the
    common-source load for outputs of equal gain, at the branch current."""
    wanted, core = request["balun"], request["core"]
    wide = kit_value(core["load_resistor_width_um"], kit.NAME)
    minimum = kit_value(core["resistor_min_l_um"], kit.NAME)
    target = wanted["branch_ma"] * 1e-3
    r_load = Resistor(fits, wide, wanted["load_ohm"], minimum)
    r_cs = r_load
    gm = None
    for _ in range(BALUN_ROUNDS):
        front = balun.first_cut(table, request, vdd, gm)
        gm = front["gm_target"]
        front.update({"r_load": r_load, "r_cs": r_cs})

        def excess(feed):
            return balun.solve(table, front, feed, vdd, r_load.at("tt"), r_cs.at("tt"), FREQUENCY)["branch"] - target

        nominal = target * front["m2r_nf"] / front["m2_nf"]
        if excess(nominal / 4) > 0 or excess(4 * nominal) < 0:
            raise SizingError(f"no feed of the balun replica within a factor of 4 of {nominal * 1e6:.1f} uA "
                              f"gives a branch of {target * 1e3:.3f} mA")
        feed = brentq(excess, nominal / 4, 4 * nominal, xtol=1e-10)
        solution = balun.solve(table, front, feed, vdd, r_load.at("tt"), r_cs.at("tt"), FREQUENCY)
        resistance, front["m3_nf"] = balun.balance(table, front, solution, vdd)
        r_cs = Resistor(fits, wide, resistance, minimum)
        front["r_cs"] = r_cs
        if abs(solution["rin_ohm"] / wanted["rin_ohm"] - 1) < 0.01:
            break
        gm *= solution["rin_ohm"] / wanted["rin_ohm"]
    omega = 2 * math.pi * request["band"]["f_min_ghz"] * 1e9
    front["c_gate"] = Capacitor(fits, gm / (core["gate_coupling_ratio"] * omega))
    front["feed"], front["gate"] = feed, solution["gate"]
    return front


# ------------------------------------------------------------------------------
# Gilbert cells and bias network over the corners
# ------------------------------------------------------------------------------
def _first_cut(table, fits, request, vdd, squaring, front):
    wanted = request["bias"]
    cell = gilbert.first_cut(table, request, vdd, TAIL_GUESS)
    cell["sq_nf"], cell["sq_l"] = squaring
    mirror_l = wanted["mirror_l_um"]
    counts = bias.mirror_fingers(table, request, mirror_l, vdd)
    ibias = wanted["ibias_ua"] * 1e-6

    # PMOS mirror finger current at the reference diode
    reference = Transistor(table, "pfet", mirror_l, counts["pfet"])
    vsg = reference.vgs_for(ibias, 0.0, diode=True)
    per_finger = Transistor(table, "pfet", mirror_l, 1)
    tail = request["gilbert"]["tail_ma"] * 1e-3
    cell.update({"tail_l": mirror_l, "tail_nf": max(1, round(tail / per_finger.current(vsg, vdd / 4)))})

    # each device of the stack in `replica` fingers, each near a squaring finger's current
    replica = kit_value(wanted["replica_fingers"], table.kit)
    stack_current = replica * tail / 2 / cell["sq_nf"]
    network = {"n_l": mirror_l, "n0_nf": counts["nfet"], "n1_nf": counts["nfet"], "p_l": mirror_l,
               "replica_nf": replica,
               "p0_nf": counts["pfet"], "ps_nf": max(1, round(stack_current / per_finger.current(vsg, 0.5))),
               "pb_nf": max(1, round(front["feed"] / per_finger.current(vsg, vdd - front["gate"]))),
               "rf_l": cell["rf_l"], "sq_l": cell["sq_l"],
               "c_decouple": Capacitor(fits, wanted["decouple_pf"] * 1e-12)}
    return cell, network, stack_current


def _controls(design):
    vcm, full = design["vcm"], design["full_scale"]
    return {"zero": (vcm, vcm), "max": (vcm + full / 2, vcm - full / 2)}


def _place_tail(tables, design, tail_target):
    """RS for the tail node target, and every corner solved at both control settings."""
    parts = bias.devices(tables["tt"], design["bias"])
    design["bias"]["r_stack"] = Resistor(design["fits"], design["narrow"],
                                         bias.stack_resistor(parts, design["stack_current"], tail_target),
                                         design["minimum"])
    solutions = {}
    for corner, table in tables.items():
        for setting, control in _controls(design).items():
            solutions[corner, setting] = vm_top.solve(table, design, corner, design["ibias"], control)
    return solutions


def _threshold_sigma(kit):
    """The kit's threshold sigma in V of a transistor of table-width fingers."""
    devices = {"nfet": kit.NFET, "pfet": kit.PFET}

    def sigma(kind, length, fingers):
        return kit.mismatch_sigma(devices[kind], kit.TABLE_WIDTH, length, fingers)
    return sigma


def _ratio(table, design, solution, count, vth_sigma, tail_count=None):
    """Table prediction of the I/Q ratio sigma at one corner for a PMOS tail of
    `count` fingers, whose threshold sigma is taken at `tail_count` fingers where
    given, to spare a search the kit's sigma at every count."""
    cell = dict(design["gilbert"], tail_nf=count)
    return gilbert.ratio_sigma(table, cell, gilbert.levels_of(solution["bias"], design["vdd"]), solution["control"],
                               solution["gilbert"]["v_out"], vth_sigma("nfet", cell["sq_l"], cell["sq_nf"]),
                               vth_sigma("pfet", cell["tail_l"], tail_count or count))


def cutoff_sigmas(design, vth_sigma, count=None):
    """Threshold sigma of each device that sets the idle pair's current, in V,
    the five asked at once, since a kit may run ngspice for each."""
    cell, network = design["gilbert"], design["bias"]
    devices = {"replica": ("nfet", network["sq_l"], network["replica_nf"]),
               "squaring": ("nfet", cell["sq_l"], cell["sq_nf"]),
               "rf": ("nfet", cell["rf_l"], cell["rf_nf"]),
               "tail": ("pfet", cell["tail_l"], count or cell["tail_nf"]),
               "control": ("pfet", cell["ctl_l"], cell["ctl_nf"])}
    with ThreadPoolExecutor(max_workers=len(devices)) as pool:
        found = list(pool.map(lambda device: vth_sigma(*device), devices.values()))
    return dict(zip(devices, found))


def cutoff(table, design, solution, sigma, count=None):
    """The idle pair at full scale at one corner, nominal and with every device that
    sets it moved by the request's count of sigmas against the cut-off, for a PMOS
    tail of `count` fingers (the design's by default)."""
    cell = dict(design["gilbert"], tail_nf=count or design["gilbert"]["tail_nf"])
    levels = gilbert.levels_of(solution["bias"], design["vdd"])
    v_out = solution["gilbert"]["v_out"]
    nominal = gilbert.full_scale_point(table, cell, levels, solution["control"], v_out)
    moved, control = gilbert.drawn_against(levels, solution["control"], nominal["idle_side"], sigma,
                                           design["cutoff_sigmas"])
    drawn = gilbert.full_scale_point(table, cell, moved, control, v_out)
    return {"idle_a": nominal["idle_a"], "idle_drawn_a": drawn["idle_a"], "idle_node_v": nominal["idle_node_v"],
            "idle_node_drawn_v": drawn["idle_node_v"]}


def _drawn_idle(search, count):
    """The idle pair's worst current over the corners with the draws against it,
    for a PMOS tail of `count` fingers, or infinity where a cell does not solve."""
    tables, design, solutions, vth_sigma, sigma, equal = search
    try:
        return max(cutoff(table, design, solutions[corner, "max"], sigma, count)["idle_drawn_a"]
                   for corner, table in tables.items())
    except SizingError:
        return math.inf


def _worst_ratio(search, count, drawn):
    """The worst corner's ratio sigma by the tables for a PMOS tail of `count`
    fingers, or infinity where the cut-off (`drawn`) is over its bound."""
    tables, design, solutions, vth_sigma, sigma, equal = search
    if not drawn <= design["idle_bound"]:
        return math.inf
    try:
        return max(_ratio(table, design, solutions[corner, "max"], count, vth_sigma, equal)["ratio_db"]
                   for corner, table in tables.items())
    except SizingError:
        return math.inf


def _search_point(search, count):
    drawn = _drawn_idle(search, count)
    return drawn, _worst_ratio(search, count, drawn)


# the work of forked workers, which they inherit instead of unpickling it
_FORKED = None


def _forked_call(item):
    work, context = _FORKED
    return work(context, item)


def _forked_map(work, context, items, jobs, name):
    """work(context, item) of every item in order, in `jobs` forked workers where
    more than one; a worker that fails fails the sizer with name(item) in the
    message."""
    global _FORKED
    if jobs <= 1 or len(items) <= 1:
        return [work(context, item) for item in items]
    _FORKED = (work, context)
    try:
        with ProcessPoolExecutor(max_workers=min(jobs, len(items)),
                                 mp_context=multiprocessing.get_context("fork")) as pool:
            futures = [pool.submit(_forked_call, item) for item in items]
            found = []
            for item, future in zip(items, futures):
                try:
                    found.append(future.result())
                except SizingError:
                    raise
                except Exception as error:
                    raise SizingError(f"{name(item)}: its worker failed ({type(error).__name__}: {error})") \
                        from error
            return found
    finally:
        _FORKED = None


def _matched_fingers(tables, design, solutions, vth_sigma, jobs=1):
    """PMOS tail fingers that give the least I/Q ratio sigma at the worst corner of
    those that keep the idle RF pair cut off against the draws at every corner.

    Too little folded current leaves the idle RF pair on, and the ratio then rests
    on the difference of the folded and squaring currents. Too much leaks through
    the off control device into the active tail, where both tails' squaring
    errors reach the active pair. A coarse grid finds the region between, and
    unit steps about its best point finish. Each grid is evaluated at once, in
    `jobs` forked workers."""
    cell = design["gilbert"]
    zero = solutions["tt", "zero"]["gilbert"]["points"]
    equal = max(4, round(cell["tail_nf"] * 2 * zero["MSA1"]["id"] / zero["MT"]["id"]))
    sigma = cutoff_sigmas(design, vth_sigma, equal)
    bound = design["idle_bound"]
    search = (tables, design, solutions, vth_sigma, sigma, equal)
    found_points = {}

    def evaluate(counts):
        fresh = [count for count in dict.fromkeys(counts) if count not in found_points]
        found_points.update(zip(fresh, _forked_map(_search_point, search, fresh, jobs,
                                                   lambda count: f"PMOS tail of {count} fingers")))

    def drawn(count):
        evaluate([count])
        return found_points[count][0]

    def worst(count):
        evaluate([count])
        return found_points[count][1]

    step = max(1, round(FOLD_STEP * equal))
    coarse = range(round(FOLD_RANGE[0] * equal), round(FOLD_RANGE[1] * equal) + 1, step)
    evaluate(coarse)
    best = min(coarse, key=worst)
    fine = range(max(2, best - step + 1), best + step)
    evaluate(list(fine) + [best - step, best + step])
    found = min(fine, key=worst)
    if not math.isfinite(worst(found)):
        least = min(coarse, key=drawn)
        raise SizingError(f"no PMOS tail from {coarse[0]} to {coarse[-1]} fingers keeps the idle RF pair under "
                          f"{bound * 1e6:.2f} uA with {design['cutoff_sigmas']:g} sigma of draws against it at every "
                          f"corner and a working cell at full scale (least {drawn(least) * 1e6:.2f} uA at "
                          f"{least} fingers)")
    design["tail_search"] = {"fingers": found, "equal_fingers": equal, "step": step,
                             "worst_db": worst(found), "fewer_db": worst(found - step),
                             "more_db": worst(found + step), "idle_drawn_a": drawn(found),
                             "fewer_idle_drawn_a": drawn(found - step), "bound_a": bound}
    return found


def fold(table, design, solutions, corner, vth_sigma):
    """The idle pair and the folded current at full scale at one corner, also with
    its devices drawn against the cut-off."""
    zero, full = solutions[corner, "zero"], solutions[corner, "max"]
    cell = design["gilbert"]
    points = zero["gilbert"]["points"]
    levels = gilbert.levels_of(full["bias"], design["vdd"])
    record = gilbert.full_scale_point(table, cell, levels, full["control"], full["gilbert"]["v_out"])
    shift = gilbert.replica_sigma(vth_sigma, design["bias"], points)
    predicted = _ratio(table, design, full, cell["tail_nf"], vth_sigma)
    held = cutoff(table, design, full, cutoff_sigmas(design, vth_sigma))
    record.update({"idle_drawn_a": held["idle_drawn_a"], "idle_node_drawn_v": held["idle_node_drawn_v"],
                   "cutoff_sigmas": design["cutoff_sigmas"], "idle_bound_a": design["idle_bound"]})
    record.update({"tail_a": points["MT"]["id"], "squaring_tail_a": 2 * points["MSA1"]["id"],
                   "replica_sigma_a": shift, "ratio_sigma_db": predicted["ratio_db"],
                   "squaring_mdb_per_mv": predicted["squaring_db_per_v"],
                   "tail_mdb_per_mv": predicted["tail_db_per_v"]})
    return record


def _design_core(kit, tables, fits, request, vdd, squaring, front, watch=None, jobs=1):
    watch = watch or Stopwatch()
    tt = tables["tt"]
    vth_sigma = _threshold_sigma(kit)
    front = dict(front)
    cell, network, stack_current = _first_cut(tt, fits, request, vdd, squaring, front)
    wanted, core = request["bias"], request["core"]
    design = {"vdd": vdd, "gilbert": cell, "bias": network, "balun": front, "fits": fits,
              "narrow": kit_value(core["bias_resistor_width_um"], kit.NAME),
              "minimum": kit_value(core["resistor_min_l_um"], kit.NAME),
              "ibias": wanted["ibias_ua"] * 1e-6, "frequency": FREQUENCY,
              "finger_current": cell["finger_current"], "stack_current": stack_current,
              "tail_current": request["gilbert"]["tail_ma"] * 1e-3,
              "saturation_margin": wanted["saturation_margin_v"],
              "tail_headroom": wanted["tail_headroom_v"], "gate_headroom": wanted["gate_headroom_v"],
              "control_floor": wanted["control_floor_v"],
              "idle_bound": request["matching"]["idle_bound_ua"] * 1e-6,
              "cutoff_sigmas": kit_value(request["matching"]["cutoff_sigmas"], kit.NAME)}
    design["core"] = {"r_load": Resistor(fits, kit_value(core["load_resistor_width_um"], kit.NAME),
                                         request["gilbert"]["load_ohm"], design["minimum"])}
    design["full_scale"] = math.ceil(gilbert.full_scale(tt, cell, design["tail_current"], vdd) * 100) / 100
    design["vcm"] = round(wanted["control_floor_v"] + design["full_scale"] / 2 + 0.1, 2)

    # The tail node target starts low and rises until the worst corner keeps
    # its margin, while the PMOS tail, the stack feed and the balun feed are
    # trimmed to their currents and VCM_BB is centred in its window.
    tail_target = TAIL_GUESS
    matched = False
    for round_number in range(2 * DESIGN_ROUNDS):
        solutions = _place_tail(tables, design, tail_target)
        rows = {key: vm_top.headroom([solution], design) for key, solution in solutions.items()}
        margins = {key: {row["node"]: row["margin_v"] for row in value} for key, value in rows.items()}
        squaring_margin = min(value["tail nodes"] for value in margins.values())
        ptail = min(value["PMOS pair sources"] for value in margins.values())

        zero = solutions["tt", "zero"]["gilbert"]["points"]
        squaring_tail = zero["MSA1"]["id"] * 2
        # the PMOS tail folds one squaring tail until the rest has settled, and
        # then takes the count of least ratio sigma
        count = cell["tail_nf"] if matched else max(1, round(cell["tail_nf"] * squaring_tail / zero["MT"]["id"]))
        moved = abs(count / cell["tail_nf"] - 1)
        # full scale leaves the off control device its share of the tail at every corner
        tails = {corner: solutions[corner, "zero"]["gilbert"]["points"]["MT"]["id"] * count / cell["tail_nf"]
                 for corner in tables}
        cell["tail_nf"] = count
        design["full_scale"] = math.ceil(max(gilbert.full_scale(table, cell, tails[corner], vdd)
                                             for corner, table in tables.items()) * 100) / 100
        network["ps_nf"] = max(1, round(network["ps_nf"] * design["tail_current"] / squaring_tail))
        # The balun's feed is drawn in whole PMOS fingers, never above the current
        # that the balun was sized for, so that the replica's density and the gate
        # of M1 stay low. The branch current is trimmed by M1, M2 and M3 instead.
        feed = solutions["tt", "zero"]["bias"]["balun_feed"]
        network["pb_nf"] = max(1, math.floor(network["pb_nf"] * front["feed"] / feed + 1e-9))
        branch = solutions["tt", "zero"]["balun"]["branch"]
        trim = request["balun"]["branch_ma"] * 1e-3 / branch
        if abs(trim - 1) > BRANCH_TOLERANCE / 4:
            front["m1_nf"] = max(1, round(front["m1_nf"] * trim))
            for name in ("m2_nf", "m3_nf"):
                front[name] = even_fingers(front[name] * trim)

        low = wanted["control_floor_v"] + design["full_scale"] / 2
        high = design["vcm"] + ptail
        if low > high:
            raise SizingError(f"no VCM_BB keeps the control pins above {wanted['control_floor_v']:.2f} V "
                              f"and the PMOS tail at its headroom ({low:.3f} V > {high:.3f} V)")
        design["vcm"] = round((low + high) / 2, 2)

        if squaring_margin < 0:
            step = -squaring_margin + 0.005
        elif squaring_margin > 0.04:
            step = -(squaring_margin - 0.02)
        else:
            step = 0.0
        settled = (step == 0.0 and moved < 0.02 and abs(trim - 1) <= BRANCH_TOLERANCE / 4
                   and abs(squaring_tail / design["tail_current"] - 1) < 0.02)
        if settled and round_number > 0:
            if matched:
                break
            with watch.stage("tail search"):
                count = _matched_fingers(tables, design, solutions, vth_sigma, jobs)
            tails = {corner: tails[corner] * count / cell["tail_nf"] for corner in tables}
            cell["tail_nf"] = count
            design["full_scale"] = math.ceil(max(gilbert.full_scale(table, cell, tails[corner], vdd)
                                                 for corner, table in tables.items()) * 100) / 100
            matched = True
        tail_target += step
    if not matched:
        with watch.stage("tail search"):
            cell["tail_nf"] = _matched_fingers(tables, design, solutions, vth_sigma, jobs)
    solutions = _place_tail(tables, design, tail_target)
    design["tail_target"] = tail_target
    return design, solutions


# ------------------------------------------------------------------------------
# Squaring devices on the whole cell at maximum gain
# ------------------------------------------------------------------------------
def _cell_values(cell, finger):
    return {"gc_rf_l": cell["rf_l"], "gc_rf_nf": cell["rf_nf"], "gc_sq_l": cell["sq_l"],
            "gc_sq_nf": cell["sq_nf"], "gc_ctl_l": cell["ctl_l"], "gc_ctl_nf": cell["ctl_nf"],
            "gc_tail_l": cell["tail_l"], "gc_tail_nf": cell["tail_nf"], "gc_w": finger}


def _sweep_levels(design, solution):
    network, core = solution["bias"], solution["gilbert"]
    vcp, vcn = solution["control"]
    return {"v_rf": network["v_rf"], "v_sq": network["v_sq"], "v_bp": network["v_bp"], "vcp": vcp,
            "vcn": vcn, "v_out": core["v_out"], "vdd": design["vdd"], "divider": design["core"]["divider"]}


def _squaring_options(table, cell):
    """Even finger counts about the RF devices' count, each at lengths from the
    least to SQUARING_REACH times it."""
    lengths = table.axes["l"]
    usable = [float(value) for value in lengths if value <= SQUARING_REACH * lengths[0] + 1e-9]
    picks = np.unique(np.round(np.linspace(0, len(usable) - 1, SQUARING_LENGTHS)).astype(int))
    counts = [count for count in (cell["rf_nf"] - 2, cell["rf_nf"], cell["rf_nf"] + 2) if count >= 2]
    return [(count, usable[index]) for count in counts for index in picks]


def _corner_imd3(kit, corners, candidates, drive_vpp, folder, jobs, names=None):
    """Static IMD3 of every candidate at every corner, one ngspice run a corner,
    `jobs` corners at a time; by corner name, a list in the candidates' order."""
    def one(corner):
        levels = [(values, levels_by_corner[corner["name"]]) for values, levels_by_corner in candidates]
        return vm_core.static_imd3(kit, corner, levels, drive_vpp, Path(folder) / corner["name"], names)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(one, corners))
    return {corner["name"]: results for corner, results in zip(corners, found)}


def _imd3(kit, corners, design, solutions, request, folder, jobs=1):
    """Static IMD3 of the whole cell at +FS at every corner, each at its own
    levels; the record's own figure is that of tt."""
    values = _cell_values(design["gilbert"], kit.TABLE_WIDTH)
    levels = {corner["name"]: _sweep_levels(design, solutions[corner["name"], "max"]) for corner in corners}
    found = _corner_imd3(kit, corners, [(values, levels)], request["gilbert"]["drive_vpp"], folder, jobs)
    record = dict(found["tt"][0])
    record["corners"] = {name: results[0]["imd3_dbc"] for name, results in found.items()}
    record["worst_dbc"] = max(record["corners"].values())
    return record


def order_squaring(trials, target):
    """The trials whose IMD3 at their worst corner meets `target`, the least gate
    load first."""
    if not trials:
        raise SizingError("no squaring trial to pick from")
    return sorted((trial for trial in trials if trial["worst_dbc"] <= target), key=lambda trial: trial["gate_f"])


def _trial(context, option):
    """One squaring option sized at tt and solved at every corner: the gate load,
    and the levels and sizes of its IMD3 sweeps, or why it gives no cell."""
    kit, tables, fits, request, vdd, front = context
    try:
        design, solutions = _design_core(kit, {"tt": tables["tt"]}, fits, request, vdd, option, front)
        short = [row["node"] for key, solution in solutions.items()
                 for row in vm_top.headroom([solution], design) if row["margin_v"] < 0]
        if short:
            raise SizingError("no headroom at " + ", ".join(sorted(set(short))))
        solutions = _place_tail(tables, design, design["tail_target"])
    except SizingError as error:
        return {"sq_nf": option[0], "sq_l": option[1], "error": str(error)}
    gate = solutions["tt", "zero"]["gilbert"]["points"]["MSA1"]["cgg"]
    design["core"] = vm_core.passives(fits, request, 2 * gate, kit, design["core"]["r_load"])
    return {"sq_nf": option[0], "sq_l": option[1], "gate_f": gate,
            "levels": {corner: _sweep_levels(design, solutions[corner, "max"]) for corner in tables},
            "values": _cell_values(design["gilbert"], kit.TABLE_WIDTH)}


def _trials(context, options, jobs=1):
    """_trial of every option in order, in `jobs` forked workers where more than
    one; a worker that fails fails the sizer with its option named."""
    return _forked_map(_trial, context, options, jobs,
                       lambda option: f"squaring trial {option[0]} x L {option[1]:g} um")


def _choose_squaring(kit, corners, tables, fits, request, vdd, front, build, jobs=1, watch=None):
    """Squaring fingers and length, and the design built on them.

    Each option is sized at tt and solved at every corner, and a static sweep of
    the whole cell at maximum gain, idle pair included, gives its IMD3 at each.
    Of the options whose worst corner meets the request's IMD3 target, the one
    that loads the filter least is sized at every corner, and the next is taken
    where that design fails (the idle pair's cut-off against the draws, the
    matching budget or the headroom) or where its own IMD3 misses the target."""
    watch = watch or Stopwatch()
    start = gilbert.first_cut(tables["tt"], request, vdd, TAIL_GUESS)
    target = kit_value(request["gilbert"]["imd3_target_dbc"], kit.NAME)
    drive = request["gilbert"]["drive_vpp"]
    with watch.stage("squaring trials"):
        trials = _trials((kit, tables, fits, request, vdd, front), _squaring_options(tables["tt"], start), jobs)
    usable = [trial for trial in trials if "error" not in trial]
    if not usable:
        raise SizingError("no squaring device gives a working cell: " + "; ".join(
            f"{trial['sq_nf']} x L {trial['sq_l']:g} um: {trial['error']}" for trial in trials))
    folder = Path(build) / "runs" / "sizing" / kit.NAME / "squaring"
    with watch.stage("squaring IMD3 runs"):
        found = _corner_imd3(kit, corners, [(trial["values"], trial["levels"]) for trial in usable], drive, folder,
                             jobs, [f"squaring trial {trial['sq_nf']} x L {trial['sq_l']:g} um" for trial in usable])
    for index, trial in enumerate(usable):
        trial["corners"] = {corner: results[index]["imd3_dbc"] for corner, results in found.items()}
        trial["imd3_dbc"] = trial["corners"]["tt"]
        trial["worst_dbc"] = max(trial["corners"].values())

    chosen = None
    for trial in order_squaring(usable, target):
        option = (trial["sq_nf"], trial["sq_l"])
        try:
            with watch.stage("chosen design at every corner"):
                design, solutions = _design_core(kit, tables, fits, request, vdd, option, front, watch, jobs)
            gate = solutions["tt", "zero"]["gilbert"]["points"]["MSA1"]["cgg"]
            design["core"] = vm_core.passives(fits, request, 2 * gate, kit, design["core"]["r_load"])
            short = check_headroom({corner: vm_top.headroom([solutions[corner, setting] for setting in ("zero", "max")],
                                                            design) for corner in tables})
            if short:
                raise SizingError("the design leaves no headroom at " + "; ".join(short))
            predicted = design["tail_search"]["worst_db"]
            if predicted > TABLE_RATIO_SHARE * request["matching"]["ratio_sigma_db"]:
                raise SizingError(f"the tables predict an I/Q ratio sigma of {predicted:.3f} dB at the worst corner, "
                                  f"over {TABLE_RATIO_SHARE:g} of the budget of "
                                  f"{request['matching']['ratio_sigma_db']:.2f} dB")
            with watch.stage("chosen design's IMD3"):
                imd3 = _imd3(kit, corners, design, solutions, request,
                             Path(build) / "runs" / "sizing" / kit.NAME / "imd3", jobs)
        except SizingError as error:
            trial["refused"] = str(error)
            continue
        if imd3["worst_dbc"] > target:
            trial["refused"] = (f"sized at every corner, its IMD3 reaches {imd3['worst_dbc']:.1f} dBc, over the "
                                f"target of {target:g} dBc")
            continue
        chosen = trial
        break
    record = [{"sq_nf": trial["sq_nf"], "sq_l_um": trial["sq_l"], "imd3_dbc": trial.get("imd3_dbc"),
               "worst_dbc": trial.get("worst_dbc"), "corners": trial.get("corners"), "gate_f": trial.get("gate_f"),
               "error": trial.get("error"), "refused": trial.get("refused"), "chosen": trial is chosen}
              for trial in trials]
    if chosen is None:
        reasons = [trial.get("refused") or trial.get("error") or f"worst IMD3 {trial['worst_dbc']:.1f} dBc"
                   for trial in trials]
        raise SizingError(f"no squaring device meets the IMD3 target of {target:g} dBc at every corner with a design "
                          "that holds: " + "; ".join(f"{trial['sq_nf']} x L {trial['sq_l']:g} um: {reason}"
                                                     for trial, reason in zip(trials, reasons)))
    return design, solutions, imd3, record


# ------------------------------------------------------------------------------
# Source of the filter
# ------------------------------------------------------------------------------
def _filter_front(kit, design, solutions, fits):
    """Each corner's two filter input lines: the balun's load resistor and its drains
    (at tt), the input coupling capacitor, whose bottom plate hangs on the balun side,
    and the bias resistor on the filter side."""
    front, core = design["balun"], design["core"]
    points = solutions["tt", "zero"]["balun"]["points"]
    plate = kit.BOTTOM_PLATE_F_UM2 * core["c_in"].side ** 2
    lines = {}
    for corner in fits:
        lines[corner] = {}
        for name, sign, resistor, device in (("inp", 1, front["r_load"], "M1"), ("inn", -1, front["r_cs"], "M3")):
            drains = points[device]["cdd"] + plate
            lines[corner][name] = {"sign": sign, "r_load": resistor.at(corner),
                                   "c_drain": drains + resistor.parasitic(corner) / 2,
                                   "c_drain_device": drains, "c_in": core["c_in"].at(corner),
                                   "r_in": core["r_in"].at(corner), "c_bias": core["r_in"].parasitic(corner) / 2}
    return lines


# ------------------------------------------------------------------------------
# Predictions for the operating-point proof
# ------------------------------------------------------------------------------
def _device(point):
    return {"id": abs(point["id"]), "gm": point["gm"], "vov": point["vov"]}


def _core_devices(solution, prefix=""):
    devices = {}
    for cell in ("XGI", "XGQ"):
        for name, point in solution["gilbert"]["points"].items():
            devices[f"{prefix}{cell}.{name}"] = _device(point)
    for name, point in solution["bias"]["points"].items():
        devices[f"{prefix}XBIAS.{name}"] = _device(point)
    return devices


def _core_gain(design, solution, ppf_record):
    """Gain at 1 GHz from the differential source through the input coupling and the
    filter to the loaded output, both cells at maximum gain, for the schematic as
    drawn: the filter's layout wiring is left out, the squaring branches (coupling
    capacitor, bias resistor to VSQ, gates) and the input coupling are kept."""
    values = ppf_record["corner_values"]["tt"]
    core = design["core"]
    points = solution["gilbert"]["points"]
    c_sq, r_sq, c_in, r_in = (core["c_sq"].at("tt"), core["r_sq"].at("tt"), core["c_in"].at("tt"),
                              core["r_in"].at("tt"))
    gates = 2 * points["MSA1"]["cgg"]
    source_ohm = ppf_record["request"]["source_ohm"]
    omega = 2 * math.pi * FREQUENCY

    # each line from source_ohm through the coupling capacitor, with its bias resistor
    lines = {name: {"sign": sign, "r_load": source_ohm, "c_drain": 0.0, "c_in": c_in, "r_in": r_in,
                    "c_bias": core["r_in"].parasitic("tt") / 2} for name, sign in (("inp", 1), ("inn", -1))}
    squaring = 1 / (1 / (1j * omega * c_sq) + 1 / (1 / r_sq + 1j * omega * gates))
    vi, vq = ppf.response(np.array([FREQUENCY]), values["r"], values["c"], None, 2 * points["MRA1"]["cgg"],
                          values["rpar"], drive=ppf3_drive([FREQUENCY], lines), load=squaring)
    # each output holds the drains of two RF devices of each cell
    drains = [points["MRA2"], points["MRB1"]] * 2
    admittance = (1 / solution["r_load"] + sum(point["gds"] for point in drains)
                  + 1j * omega * (CORE_LOAD_F + sum(point["cdd"] for point in drains)))
    return 20 * math.log10(abs(gilbert.differential_gm(points) * (vi[0] + vq[0]) / admittance))


def _cancellation(table, design, solution):
    """Thesis equation 4.11 on the tables: the squaring gm2 that nulls the cubic term
    of an RF device at full scale, against the chosen squaring device's gm2 as its
    gates see the coupled signal. The idle pair is left out, as the equation does."""
    cell, points = design["gilbert"], solution["gilbert"]["points"]
    rf = points["MRA1"] if points["MRA1"]["id"] > points["MRB1"]["id"] else points["MRB1"]
    square = points["MSA1"] if rf is points["MRA1"] else points["MSB1"]
    rf_device = Transistor(table, "nfet", cell["rf_l"], cell["rf_nf"])
    sq_device = Transistor(table, "nfet", cell["sq_l"], cell["sq_nf"])
    gm1, gm2, gm3 = equations.taylor_coefficients(lambda vgs: rf_device.current(vgs, rf["vds"], rf["vsb"]),
                                                  rf["vgs"], TAYLOR_STEP)
    squaring = equations.taylor_coefficients(lambda vgs: sq_device.current(vgs, square["vds"]),
                                             square["vgs"], TAYLOR_STEP)[1] * design["core"]["divider"] ** 2
    return {"gm1_rf": gm1, "gm2_rf": gm2, "gm3_rf": gm3, "gm2_needed": equations.cancelling_gm2(gm1, gm2, gm3),
            "gm2_squaring": squaring, "gm3_ideal_tail": equations.residual_gm3(gm1, gm2, gm3, 0.0),
            "gm3_with_squaring": equations.residual_gm3(gm1, gm2, gm3, squaring)}


def _top(solution):
    """vm_top at one operating point: every analog device, the input resistance, the
    supply current and the levels of the headroom table."""
    front = solution["balun"]
    return {"devices": dict(_core_devices(solution, "XCORE."),
                            **{f"XBALUN.{name}": _device(point) for name, point in front["points"].items()}),
            "figures": {"rin_ohm": front["rin_ohm"], "supply_a": solution["supply"],
                        "vrf_v": solution["bias"]["v_rf"], "vsq_v": solution["bias"]["v_sq"],
                        "tail_v": solution["gilbert"]["ta"], "sources_v": solution["gilbert"]["v_ps"],
                        "outputs_v": solution["gilbert"]["v_out"], "rfin_v": front["v_in"],
                        "gate_v": front["gate"]}}


def _proof(design, solutions, raised, ppf_record):
    """Predictions of every cell at tt, and of vm_top at every other corner and at
    every corner with IBIAS raised, all with the control at zero."""
    zero, full = solutions["tt", "zero"], solutions["tt", "max"]
    front = zero["balun"]
    balun_devices = {name: _device(point) for name, point in front["points"].items()}
    full_points = full["gilbert"]["points"]
    corners = {f"vm_top@{corner}": _top(solutions[corner, "zero"])
               for corner, setting in solutions if setting == "zero" and corner != "tt"}
    corners.update({f"vm_top@{corner}+ibias": _top(solution) for corner, solution in raised.items()})
    return dict({
        "balun": {"devices": balun_devices,
                  "figures": {"rin_ohm": front["rin_ohm"], "gain_cg_db": front["gain_cg_db"],
                              "gain_cs_db": front["gain_cs_db"]}},
        "gilbert": {"devices": {name: _device(point) for name, point in zero["gilbert"]["points"].items()},
                    "figures": {"gm_fs_s": gilbert.differential_gm(full_points)}},
        "vm_core": {"devices": _core_devices(zero), "figures": {"gain_fs_db": _core_gain(design, full, ppf_record)}},
        "vm_top": _top(zero),
    }, **corners)


def _bench_levels(design, solutions, source_ohm):
    """Levels that the cell benches of the proof hold with ideal sources."""
    zero, full = solutions["tt", "zero"], solutions["tt", "max"]
    return {"vdd": design["vdd"], "v_rf": zero["bias"]["v_rf"], "v_sq": zero["bias"]["v_sq"],
            "v_bp": zero["bias"]["v_bp"], "v_out": zero["gilbert"]["v_out"], "vcm": design["vcm"],
            "full_scale": design["full_scale"], "v_out_fs": full["gilbert"]["v_out"],
            "balun_feed": zero["bias"]["balun_feed"], "balun_gate": zero["balun"]["gate"],
            "ibias": design["ibias"], "divider": design["core"]["divider"],
            "source_ohm": source_ohm}


# ------------------------------------------------------------------------------
# Parameter includes
# ------------------------------------------------------------------------------
def _includes(kit, design, mux):
    finger = kit.TABLE_WIDTH
    cell, network, front, core = design["gilbert"], design["bias"], design["balun"], design["core"]

    def strip(prefix, resistor):
        return {f"{prefix}_w": resistor.width, f"{prefix}_l": resistor.length, f"{prefix}_n": resistor.units}

    gilbert_values = _cell_values(cell, finger)
    balun_values = {"bl_w": finger, "bl_l": front["l"], "bl_m1_nf": front["m1_nf"], "bl_m2_nf": front["m2_nf"],
                    "bl_m3_nf": front["m3_nf"], "bl_m1r_nf": front["m1r_nf"], "bl_m2r_nf": front["m2r_nf"],
                    **strip("bl_rl", front["r_load"]), **strip("bl_rs", front["r_cs"]),
                    "bl_cg_w": front["c_gate"].side}
    bias_values = {"bs_w": finger, "bs_n_l": network["n_l"], "bs_n0_nf": network["n0_nf"],
                   "bs_n1_nf": network["n1_nf"], "bs_p_l": network["p_l"], "bs_p0_nf": network["p0_nf"],
                   "bs_ps_nf": network["ps_nf"], "bs_pb_nf": network["pb_nf"], "bs_rf_l": network["rf_l"],
                   "bs_rf_nf": network["replica_nf"], "bs_sq_l": network["sq_l"], "bs_sq_nf": network["replica_nf"],
                   **strip("bs_rs", network["r_stack"]), "bs_cd_w": network["c_decouple"].side}
    core_values = {**strip("vc_rl", core["r_load"]), "vc_cin_w": core["c_in"].side,
                   **strip("vc_rin", core["r_in"]), "vc_csq_w": core["c_sq"].side, **strip("vc_rsq", core["r_sq"])}
    mux_values = {"mx_w": finger, "mx_l": mux["l"], "mx_n_nf": mux["n_nf"], "mx_p_nf": mux["p_nf"],
                  "mx_inv_n_nf": mux["inv_n_nf"], "mx_inv_p_nf": mux["inv_p_nf"]}
    top_values = {"vm_vcm": design["vcm"], "vm_fs": design["full_scale"], "vm_ibias": design["ibias"]}
    return {"gilbert": gilbert_values, "balun": balun_values, "bias": bias_values, "vm_core": core_values,
            "bb_mux": mux_values, "vm_top": top_values}


def _passive_record(item):
    if isinstance(item, Resistor):
        return {"target_ohm": item.target, "w_um": item.width, "l_um": item.length, "units": item.units,
                "ohm": {corner: item.at(corner) for corner in item.fits}}
    return {"target_f": item.target, "side_um": item.side, "f": {corner: item.at(corner) for corner in item.fits}}


def _plain(value):
    if isinstance(value, (Resistor, Capacitor)):
        return _passive_record(value)
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items() if key != "fits"}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


def request_fits(kit, request, build=Path("build"), project=Path(".")):
    """The kit's resistor and capacitor fits at every corner, for the filter's
    resistor width and the widths of the bias and load resistors."""
    wanted = request["core"]
    return passive.fits(kit, request_for(kit, request)["resistor_width_um"], build, project,
                        widths=(kit_value(wanted["bias_resistor_width_um"], kit.NAME),
                                kit_value(wanted["load_resistor_width_um"], kit.NAME)))


def _check_corners(kit, tables, design, solutions, request, project):
    """Headroom at every corner, the balun's targets at tt, the idle pair's
    cut-off and the supply current, also with IBIAS raised."""
    headroom = {corner: vm_top.headroom([solutions[corner, setting] for setting in ("zero", "max")], design)
                for corner in tables}
    short = check_headroom(headroom)
    if short:
        raise SizingError("the design leaves no headroom at " + "; ".join(short))
    zero = solutions["tt", "zero"]
    failures = check_targets(request, zero["balun"]["branch"], zero["balun"]["rin_ohm"])
    if failures:
        raise SizingError("the design misses its request at tt: " + "; ".join(failures))
    vth_sigma = _threshold_sigma(kit)
    folds = {corner: fold(table, design, solutions, corner, vth_sigma) for corner, table in tables.items()}
    held = check_cutoff({corner: value["idle_drawn_a"] for corner, value in folds.items()}, design["idle_bound"])
    if held:
        raise SizingError(held[1])
    high = request["bias"]["ibias_high"] * design["ibias"]
    supply = {}
    raised = {}
    for corner, table in tables.items():
        both = {setting: vm_top.solve(table, design, corner, high, control)
                for setting, control in _controls(design).items()}
        raised[corner] = both["zero"]
        supply[corner] = {"nominal_a": max(solutions[corner, setting]["supply"] for setting in ("zero", "max")),
                          "ibias_high_a": max(solution["supply"] for solution in both.values())}
    try:
        limit = kit_limit(kit, "core_current", "max", project) * 1e-3
    except KitError as error:
        raise SizingError(str(error)) from error
    worst = check_supply(supply, limit)
    if worst is not None:
        raise SizingError(f"predicted supply current {supply[worst]['ibias_high_a'] * 1e3:.2f} mA at {worst} "
                          f"with IBIAS raised is over the specification's {limit * 1e3:.1f} mA")
    return headroom, folds, supply, raised, limit, high


# ------------------------------------------------------------------------------
# Whole block
# ------------------------------------------------------------------------------
def size(kit, request, build=Path("build"), project=Path("."), jobs=matching.JOBS):
    build, project = Path(build), Path(project)
    watch = Stopwatch()
    begun = time.monotonic()
    corners = kit_corners(kit, project)
    if "tt" not in [corner["name"] for corner in corners]:
        raise SizingError(f"kit {kit.NAME} has no tt corner")
    with watch.stage("tables read"), ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        names = [corner["name"] for corner in corners]
        tables = dict(zip(names, pool.map(lambda name: lookup.load(kit.NAME, name, build), names)))
    widths = {table.meta["width_um"] for table in tables.values()}
    if widths != {kit.TABLE_WIDTH}:
        raise SizingError(f"the {kit.NAME} tables hold fingers of {sorted(widths)} um, and the netlists "
                          f"draw {kit.TABLE_WIDTH} um; make tables builds them again")
    vdd = request["supply"][kit.NAME]
    # The wiring table is read at once, so that a garbled one fails before the trials run.
    wiring.allowance(request, kit.NAME)
    wiring.coupling(request, kit.NAME)
    wiring.pole_target(request, kit.NAME)
    with watch.stage("passive fits"):
        fits = request_fits(kit, request, build, project)

    # squaring devices, then the whole design over the corners
    with watch.stage("balun"):
        front = _design_balun(kit, tables["tt"], fits, request, vdd)
    design, solutions, imd3, trials = _choose_squaring(kit, corners, tables, fits, request, vdd, front, build, jobs,
                                                       watch)
    imd3["drive_vpp"] = request["gilbert"]["drive_vpp"]
    check_even(design)

    with watch.stage("checks at every corner"):
        headroom, folds, supply, raised, limit, high = _check_corners(kit, tables, design, solutions, request,
                                                                     project)
        cell_wiring = wiring.record(request, kit.NAME, {corner: solutions[corner, "max"]["gilbert"]["points"]
                                                        for corner in tables})

    # filter for the predicted load of its outputs
    with watch.stage("ppf3"):
        points = solutions["tt", "zero"]["gilbert"]["points"]
        load = vm_core.filter_load(kit, points["MRA1"], points["MSA1"], design["core"]["c_sq"])
        front = _filter_front(kit, design, solutions, fits)
        ppf_values, ppf_record = size_ppf3(kit, request, front, build, project, load_f=load["total_f"])
    worst_filter = max(ppf_record["predicted"].values(), key=lambda figures: figures["phase_err_deg"])
    filter_cancellation = {"phase_err_deg": worst_filter["phase_err_deg"], "amp_imb_db": worst_filter["amp_imb_db"],
                           "cancellation_db": equations.cancellation_db(worst_filter["amp_imb_db"],
                                                                        worst_filter["phase_err_deg"])}

    with watch.stage("bb_mux"):
        mux = bb_mux.size(tables, request, vdd)
    includes = _includes(kit, design, mux)
    includes["ppf3"] = ppf_values
    for cell, values in includes.items():
        params.write(build / "params" / kit.NAME / f"{cell}.spice", values, f"{cell} sizes for {kit.NAME}",
                     "pegsize size")

    # matching budget of the drawings at these sizes, from ngspice
    try:
        with watch.stage("matching run"):
            drawn, = xschem.write(kit.NAME, [matching.TOP], xschem.includes(kit.NAME, build),
                                  build / "runs" / "sizing" / kit.NAME / "matching")
            budget = matching.run(kit, build, project, jobs, netlist_path=drawn)
    except (xschem.SchematicError, matching.MatchingError, spice.SpiceError) as error:
        raise SizingError(f"matching budget of {kit.NAME}: {error}") from error
    over = check_matching(budget["corners"], request["matching"]["ratio_sigma_db"])
    if over:
        raise SizingError(over)

    with watch.stage("proof of vm_top"):
        proof = _proof(design, solutions, raised, ppf_record)
        bench = _bench_levels(design, solutions, ppf_record["request"]["source_ohm"])
    watch.seconds["whole sizer"] = time.monotonic() - begun
    record = {
        "kit": kit.NAME, "vdd": vdd,
        "stages": watch.seconds,
        "matching": budget,
        "ppf3": ppf_record,
        "squaring_trials": trials,
        "design": _plain({key: value for key, value in design.items() if key != "fits"}),
        "imd3": imd3,
        "fold": folds,
        "gilbert_wiring": cell_wiring,
        "cancellation": _cancellation(tables["tt"], design, solutions["tt", "max"]),
        "filter_cancellation": filter_cancellation,
        "filter_load": load,
        "headroom": headroom,
        "supply": supply,
        "supply_limit_a": limit,
        "bb_mux": mux,
        "bench": bench,
        "operating_points": _plain({f"{corner}/{setting}": {"bias": {key: value for key, value in solution["bias"].items()
                                                                       if key != "points"},
                                                              "gilbert": {key: value for key, value in solution["gilbert"].items()
                                                                          if key != "points"},
                                                              "balun": {key: value for key, value in solution["balun"].items()
                                                                        if key != "points"},
                                                              "supply": solution["supply"]}
                                    for (corner, setting), solution in solutions.items()}),
        "proof": proof,
        "proof_corners": dict({f"vm_top@{corner}": {"corner": corner, "ibias": design["ibias"]}
                               for corner in tables if corner != "tt"},
                              **{f"vm_top@{corner}+ibias": {"corner": corner, "ibias": high} for corner in tables}),
        "params": includes,
    }
    sizing_path = build / "sizing" / f"{kit.NAME}.json"
    sizing_path.parent.mkdir(parents=True, exist_ok=True)
    sizing_path.write_text(json.dumps(_plain(record), indent=1) + "\n")
    return build / "params" / kit.NAME, sizing_path, record
