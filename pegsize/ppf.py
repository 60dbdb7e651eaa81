# ------------------------------------------------------------------------------
# ppf.py  nodal model and pole placement of ppf3
# ------------------------------------------------------------------------------
import math

import numpy as np
from scipy.optimize import minimize, minimize_scalar

from pegsize.measure import quad

STAGES = 3
BRANCHES = 4


def _per_device(value):
    """A value per stage, or per stage and branch, as a 3 x 4 array."""
    array = np.asarray(value, dtype=float)
    if array.shape == (STAGES,):
        array = np.repeat(array[:, None], BRANCHES, axis=1)
    if array.shape != (STAGES, BRANCHES):
        raise ValueError(f"expected 3 or 3 x 4 values, got shape {array.shape}")
    return array


def response(freqs, r, c, r_source, c_load, r_parasitic=0.0, c_node=(0.0,) * (STAGES + 1),
             c_fringe=0.0, tied=True, source=None, load=None):
    """Complex I and Q outputs of the loaded filter for a 1 V differential source.

    r and c hold a value per stage or per stage and branch; r_parasitic is the whole
    substrate capacitance of each resistor, split between its ends. c_node is the wiring
    capacitance to ground of the input, stage-1, stage-2 and output nodes, and c_fringe
    the layout's capacitance beside each MIM. With tied False the Q inputs of the first
    stage are grounded instead (Type I drive). source(omega) and load(omega), where
    given, are the complex source impedance of each input line (in place of r_source)
    and an admittance to ground on each output beside c_load."""
    r = _per_device(r)
    c = _per_device(c)
    r_parasitic = _per_device(np.broadcast_to(r_parasitic, (STAGES,)) if np.ndim(r_parasitic) == 0
                              else r_parasitic)

    # node numbering: 0 INP, 1 INN, then stage outputs
    def node(stage, branch):
        branch %= BRANCHES
        if stage == 0:
            if tied:
                return 0 if branch < 2 else 1
            return {0: 0, 2: 1}.get(branch, -1)
        return 2 + (stage - 1) * BRANCHES + branch

    if len(c_node) != STAGES + 1:
        raise ValueError(f"expected {STAGES + 1} node capacitances, got {len(c_node)}")
    size = 2 + STAGES * BRANCHES
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    vi = np.empty(len(freqs), complex)
    vq = np.empty(len(freqs), complex)
    for index, frequency in enumerate(freqs):
        omega = 2 * math.pi * frequency
        matrix = np.zeros((size, size), complex)
        current = np.zeros(size, complex)

        def stamp(a, b, admittance):
            for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if x >= 0 and y >= 0:
                    matrix[x, y] += sign * admittance

        impedance = r_source if source is None else source(omega)
        stamp(0, -1, 1 / impedance)
        stamp(1, -1, 1 / impedance)
        current[0] = 0.5 / impedance
        current[1] = -0.5 / impedance
        for stage in range(1, STAGES + 1):
            for branch in range(BRANCHES):
                here, before = node(stage, branch), node(stage - 1, branch)
                stamp(before, here, 1 / r[stage - 1, branch])
                half = 0.5j * omega * r_parasitic[stage - 1, branch]
                stamp(before, -1, half)
                stamp(here, -1, half)
                stamp(here, node(stage - 1, branch - 1), 1j * omega * (c[stage - 1, branch] + c_fringe))
        for input_node in (0, 1):
            stamp(input_node, -1, 1j * omega * c_node[0])
        for stage in range(1, STAGES + 1):
            for branch in range(BRANCHES):
                stamp(node(stage, branch), -1, 1j * omega * c_node[stage])
        for branch in range(BRANCHES):
            stamp(node(STAGES, branch), -1, 1j * omega * c_load + (0 if load is None else load(omega)))
        voltage = np.linalg.solve(matrix, current)
        vi[index] = voltage[node(STAGES, 0)] - voltage[node(STAGES, 2)]
        vq[index] = voltage[node(STAGES, 1)] - voltage[node(STAGES, 3)]
    return vi, vq


def _scaled(design, level):
    return dict(design, r=np.asarray(design["r"]) / level, c=np.asarray(design["c"]) * level,
                r_parasitic=np.asarray(design["r_parasitic"]) / level)


def worst(freqs, design, corners):
    """Worst phase error (deg), amplitude imbalance (dB) and droop (dB) at each corner.

    design: r (3), c, r_source, c_load, r_parasitic (3), and optionally c_node (4) and
    c_fringe, which stay at every corner; corners: {name: (r scale (3), c scale)}."""
    table = {}
    for name, (r_scale, c_scale) in corners.items():
        vi, vq = response(freqs, np.asarray(design["r"]) * r_scale, np.asarray(design["c"]) * c_scale,
                          design["r_source"], design["c_load"],
                          np.asarray(design["r_parasitic"]) * c_scale,
                          design.get("c_node", (0.0,) * (STAGES + 1)), design.get("c_fringe", 0.0))
        table[name] = (quad.phase_error_deg(freqs, vi, vq), quad.amplitude_imbalance_db(freqs, vi, vq),
                       quad.sum_droop_db(freqs, vi, vq))
    return table


def place_poles(freqs, design, corners):
    """Move the three resistors so that the worst phase error over every corner is least.

    The capacitors stay equal and as they are, which keeps the impedance level that
    choose_level set."""
    start = np.log(np.asarray(design["r"], dtype=float))

    def cost(x):
        trial = dict(design, r=np.exp(x))
        return max(figures[0] for figures in worst(freqs, trial, corners).values())

    result = minimize(cost, start, method="Nelder-Mead",
                      options={"xatol": 1e-4, "fatol": 1e-4, "maxiter": 400})
    return dict(design, r=[float(value) for value in np.exp(result.x)]), float(result.fun)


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
