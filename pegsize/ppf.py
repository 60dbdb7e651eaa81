# ------------------------------------------------------------------------------
# ppf.py  nodal model and pole placement of ppf3
# ------------------------------------------------------------------------------
import functools
import math

import numpy as np
from scipy.optimize import minimize, minimize_scalar

from pegsize.measure import quad

STAGES = 3
BRANCHES = 4

# dB of gain charged for each dB of droop, or degree of phase, over its limit
TAPER_PENALTY = 20.0


def _per_device(value):
    """A value per stage, or per stage and branch, as a 3 x 4 array."""
    array = np.asarray(value, dtype=float)
    if array.shape == (STAGES,):
        array = np.repeat(array[:, None], BRANCHES, axis=1)
    if array.shape != (STAGES, BRANCHES):
        raise ValueError(f"expected 3 or 3 x 4 values, got shape {array.shape}")
    return array


def response(freqs, r, c, r_source, c_load, r_parasitic=0.0, c_node=(0.0,) * (STAGES + 1),
             c_fringe=0.0, tied=True, drive=None, load=None):
    """Complex I and Q outputs of the loaded filter for a 1 V differential source.

    r and c hold a value per stage or per stage and branch; r_parasitic is the whole
    substrate capacitance of each resistor, split between its ends. c_node is the wiring
    capacitance to ground of the input, stage-1, stage-2 and output nodes, and c_fringe
    the layout's capacitance beside each MIM, one value or one a stage. With tied False the Q inputs of the first
    stage are grounded instead (Type I drive).

    drive, where given, takes the place of r_source: the Norton current into INP and
    INN and the admittance from each to ground, as two arrays of shape (frequencies, 2).
    load, where given, is an admittance to ground on each output beside c_load, one
    value per frequency."""
    r = _per_device(r)
    c = _per_device(c)
    r_parasitic = _per_device(np.broadcast_to(r_parasitic, (STAGES,)) if np.ndim(r_parasitic) == 0
                              else r_parasitic)
    if len(c_node) != STAGES + 1:
        raise ValueError(f"expected {STAGES + 1} node capacitances, got {len(c_node)}")
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    omega = 2 * math.pi * freqs

    conductance, capacitance = _matrices(tied, r, c, r_parasitic, c_node, c_fringe, c_load)
    outputs = [_node(STAGES, branch, tied) for branch in range(BRANCHES)]
    matrix = conductance[None] + 1j * omega[:, None, None] * capacitance[None]

    # source and load
    if drive is None:
        currents = np.tile([0.5 / r_source, -0.5 / r_source], (len(freqs), 1)).astype(complex)
        admittances = np.full((len(freqs), 2), 1 / r_source, complex)
    else:
        currents, admittances = (np.broadcast_to(np.asarray(array, complex), (len(freqs), 2))
                                 for array in drive)
    for input_node in (0, 1):
        matrix[:, input_node, input_node] += admittances[:, input_node]
    if load is not None:
        extra = np.broadcast_to(np.asarray(load, complex), (len(freqs),))
        for output in outputs:
            matrix[:, output, output] += extra
    current = np.zeros((len(freqs), SIZE), complex)
    current[:, :2] = currents

    voltage = np.linalg.solve(matrix, current[..., None])[..., 0]
    vi = voltage[:, outputs[0]] - voltage[:, outputs[2]]
    vq = voltage[:, outputs[1]] - voltage[:, outputs[3]]
    return vi, vq


# ------------------------------------------------------------------------------
# Nodal matrices
# ------------------------------------------------------------------------------
SIZE = 2 + STAGES * BRANCHES


def _node(stage, branch, tied):
    """Node numbering: 0 INP, 1 INN, then the stage outputs; -1 is ground."""
    branch %= BRANCHES
    if stage == 0:
        if tied:
            return 0 if branch < 2 else 1
        return {0: 0, 2: 1}.get(branch, -1)
    return 2 + (stage - 1) * BRANCHES + branch


@functools.lru_cache(maxsize=None)
def _stamps(tied):
    """Every entry that the elements add to the two matrices, in the order that
    they are stamped, as (rows, columns, signs, element) of the conductances
    and of the capacitances. An element is counted by its place in the value
    lists that _matrices builds."""
    entries = {"g": [], "c": []}
    count = {"g": 0, "c": 0}

    def stamp(kind, a, b):
        for x, y, sign in ((a, a, 1.0), (b, b, 1.0), (a, b, -1.0), (b, a, -1.0)):
            if x >= 0 and y >= 0:
                entries[kind].append((x, y, sign, count[kind]))
        count[kind] += 1

    for stage in range(1, STAGES + 1):
        for branch in range(BRANCHES):
            here, before = _node(stage, branch, tied), _node(stage - 1, branch, tied)
            stamp("g", before, here)
            stamp("c", before, -1)
            stamp("c", here, -1)
            stamp("c", here, _node(stage - 1, branch - 1, tied))
    for input_node in (0, 1):
        stamp("c", input_node, -1)
    for stage in range(1, STAGES + 1):
        for branch in range(BRANCHES):
            stamp("c", _node(stage, branch, tied), -1)
    for branch in range(BRANCHES):
        stamp("c", _node(STAGES, branch, tied), -1)
    return tuple(tuple(np.array(column) for column in zip(*entries[kind])) for kind in ("g", "c"))


def _matrices(tied, r, c, r_parasitic, c_node, c_fringe, c_load):
    """Conductance and capacitance matrices of the loaded filter. np.add.at adds
    the entries of _stamps one by one in their order, which is the order of the
    element stamps, so that each matrix entry is the same float as when the
    elements were stamped one at a time."""
    fringe = np.broadcast_to(np.asarray(c_fringe, dtype=float), (STAGES,))
    conductances, capacitances = [], []
    for stage in range(1, STAGES + 1):
        for branch in range(BRANCHES):
            conductances.append(1 / r[stage - 1, branch])
            half = 0.5 * r_parasitic[stage - 1, branch]
            capacitances += [half, half, c[stage - 1, branch] + fringe[stage - 1]]
    capacitances += [c_node[0]] * 2
    for stage in range(1, STAGES + 1):
        capacitances += [c_node[stage]] * BRANCHES
    capacitances += [c_load] * BRANCHES

    matrices = []
    for (rows, columns, signs, elements), values in zip(_stamps(tied), (conductances, capacitances)):
        matrix = np.zeros((SIZE, SIZE))
        np.add.at(matrix, (rows, columns), signs * np.asarray(values, dtype=float)[elements])
        matrices.append(matrix)
    return matrices


def _scaled(design, level):
    return dict(design, r=np.asarray(design["r"]) / level, c=np.asarray(design["c"]) * level,
                r_parasitic=np.asarray(design["r_parasitic"]) / level)


def _at_corner(freqs, design, name, r_scale, c_scale):
    drive = design.get("drive")
    fringe = design["fringe"](np.asarray(design["c"])) if "fringe" in design else design.get("c_fringe", 0.0)
    return response(freqs, np.asarray(design["r"]) * r_scale, np.asarray(design["c"]) * c_scale,
                    design.get("r_source"), design["c_load"], np.asarray(design["r_parasitic"]) * c_scale,
                    design.get("c_node", (0.0,) * (STAGES + 1)), fringe,
                    drive=None if drive is None else drive[name])


def worst(freqs, design, corners):
    """Worst phase error (deg), amplitude imbalance (dB) and droop (dB) at each corner.

    design: r (3), c (one or 3), c_load, r_parasitic (3), and either r_source or drive
    ({corner: (Norton currents, admittances)} of the two input lines at freqs), and
    optionally c_node (4) and either c_fringe or fringe (a function of the typical
    capacitors that gives each stage's fringe), which stay at every corner;
    corners: {name: (r scale (3), c scale)}."""
    return _worst_of(freqs, _responses(freqs, design, corners))


def _responses(freqs, design, corners):
    return {name: _at_corner(freqs, design, name, r_scale, c_scale)
            for name, (r_scale, c_scale) in corners.items()}


def _worst_of(freqs, responses):
    return {name: (quad.phase_error_deg(freqs, vi, vq), quad.amplitude_imbalance_db(freqs, vi, vq),
                   quad.sum_droop_db(freqs, vi, vq)) for name, (vi, vq) in responses.items()}


def gain_db(freqs, design, corners, at_hz, corner="tt"):
    """Gain to the I outputs at at_hz, interpolated over freqs, at one corner."""
    band = np.asarray(freqs, dtype=float)
    vi, _ = _at_corner(band, design, corner, *corners[corner])
    return _gain_of(band, vi, at_hz)


def _gain_of(band, vi, at_hz):
    return 20 * math.log10(np.interp(at_hz, band, np.abs(vi)))


def place_poles(freqs, design, corners):
    """Move the three resistors so that the worst phase error over every corner is least.

    The capacitors stay as they are, which keeps the impedance level that
    choose_level set."""
    start = np.log(np.asarray(design["r"], dtype=float))

    def cost(x):
        trial = dict(design, r=np.exp(x))
        return max(figures[0] for figures in worst(freqs, trial, corners).values())

    result = minimize(cost, start, method="Nelder-Mead",
                      options={"xatol": 1e-4, "fatol": 1e-4, "maxiter": 400})
    return dict(design, r=[float(value) for value in np.exp(result.x)]), float(result.fun)


def place_taper(freqs, design, corners, phase_limit, droop_target, r_min, reference_hz=1e9, rounds=2):
    """Resistor and capacitor of each stage for the most gain at reference_hz at tt,
    with the worst droop held at droop_target and the worst phase error at phase_limit.

    A stage's R scaled by z and its C by 1/z keeps its pole, so this moves the poles
    and the three stage impedances together. Lower impedance in the later stages
    cuts the droop that the source and the load cause, at the cost of gain. The
    resistors' substrate capacitance follows their value, as the realised strips
    will, and no resistor goes below r_min."""
    r0 = np.asarray(design["r"], dtype=float)
    c0 = np.broadcast_to(np.asarray(design["c"], dtype=float), (STAGES,)).copy()
    parasitic0 = np.asarray(design["r_parasitic"], dtype=float)

    def trial(x):
        r = np.exp(x[:STAGES])
        return dict(design, r=r, c=np.exp(x[STAGES:]), r_parasitic=parasitic0 * r / r0)

    band = np.asarray(freqs, dtype=float)

    def figures(x):
        # the gain is read from the same tt response as the worst figures
        responses = _responses(band, trial(x), corners)
        table = _worst_of(band, responses)
        return (_gain_of(band, responses["tt"][0], reference_hz),
                max(entry[2] for entry in table.values()), max(entry[0] for entry in table.values()))

    def cost(x):
        gain, droop, phase = figures(x)
        below = np.maximum(0.0, np.log(r_min / np.exp(x[:STAGES])))
        return -gain + TAPER_PENALTY * (max(0.0, droop - droop_target) + max(0.0, phase - phase_limit)
                                        + float(below.sum()))

    x = np.log(np.concatenate([r0, c0]))
    for _ in range(rounds):
        x = minimize(cost, x, method="Nelder-Mead",
                     options={"xatol": 1e-4, "fatol": 1e-5, "maxiter": 1200, "adaptive": True}).x
    gain, droop, phase = figures(x)
    placed = trial(x)
    return (dict(placed, r=[float(value) for value in placed["r"]], c=[float(value) for value in placed["c"]],
                 r_parasitic=[float(value) for value in placed["r_parasitic"]]),
            {"gain_db": gain, "droop_db": droop, "phase_err_deg": phase})


def choose_level(freqs, design, corners, bounds=(0.2, 2.0)):
    """Scale the impedance level, with every pole kept, for the least worst droop.

    The guideline's level sets the least intrinsic loss, but the 100 ohm source and the
    gate load can then take more of the bandwidth budget than another level does. The
    resistors' substrate capacitance follows the level as the realised devices will,
    and the drawn wiring stays as it is."""
    def cost(logarithm):
        trial = _scaled(design, math.exp(logarithm))
        return max(figures[2] for figures in worst(freqs, trial, corners).values())

    result = minimize_scalar(cost, bounds=tuple(math.log(bound) for bound in bounds),
                             method="bounded", options={"xatol": 1e-3})
    level = math.exp(result.x)
    return _scaled(design, level), level, float(result.fun)
