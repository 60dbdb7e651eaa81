# ------------------------------------------------------------------------------
# balun.py  common-gate common-source balun sizing and operating point
# ------------------------------------------------------------------------------
import math

from scipy.optimize import brentq

from pegsize import equations
from pegsize.device import Transistor
from pegsize.lookup import LookupTableError
from pegsize.sizing.passive import SizingError, even_fingers

REPLICA_FINGERS = range(1, 5)
ROUNDS = 4


def devices(table, balun):
    return {name: Transistor(table, "nfet", balun["l"], balun[f"{name}_nf"])
            for name in ("m1", "m2", "m3", "m1r", "m2r")}


# ------------------------------------------------------------------------------
# First cut at tt
# ------------------------------------------------------------------------------
def _vgs_for_ratio(table, kind, ratio, length, vds, vsb):
    """VGS at which gm/ID falls through `ratio`, nearest strong inversion."""
    try:
        return table.vgs(kind, ratio, length, vds, vsb)
    except LookupTableError as error:
        raise SizingError(f"the balun needs gm/ID of {ratio:.1f} /V: {error}") from error


def first_cut(table, request, vdd, gm=None):
    """Fingers at tt for the transconductance `gm` of each branch (by default the
    one of thesis equation 4.3 for the requested input resistance)."""
    wanted = request["balun"]
    length = float(table.axes["l"][0])
    finger = float(table.meta["width_um"])
    current = wanted["branch_ma"] * 1e-3
    if gm is None:
        gm = equations.balun_gm_for_rin(wanted["rin_ohm"])
    ratio = gm / current

    # M2 is a diode at RFIN
    vgs2 = 0.6
    for _ in range(ROUNDS):
        vgs2 = _vgs_for_ratio(table, "nfet", ratio, length, vgs2, 0.0)
    m2_nf = even_fingers(current / (table.at("nfet", "id", length, vgs2, vgs2) * finger))

    # M1, in a well tied to its source, gives the same input conductance at its own VDS
    vds1 = vdd - current * wanted["load_ohm"] - vgs2
    vgs1 = _vgs_for_ratio(table, "nfet", ratio, length, vds1, 0.0)
    m1_nf = max(1, round(current / (table.at("nfet", "id", length, vgs1, vds1) * finger)))

    # M3 mirrors M2 at its own VDS
    vds3 = vdd - current * wanted["load_ohm"]
    m3_nf = even_fingers(current / (table.at("nfet", "id", length, vgs2, vds3) * finger))

    # replica fingers in the ratio of M1 to M2, at least `replica_ratio` times
    # smaller; of equal errors the larger replica, whose feed is drawn more finely
    best = None
    for m1r in REPLICA_FINGERS:
        for m2r in REPLICA_FINGERS:
            scale = m2_nf / m2r
            if scale < wanted["replica_ratio"]:
                continue
            error = round(abs(m1_nf / m1r - scale) / scale, 2)
            if best is None or (error, -m2r) < (best[0], -best[2]):
                best = (error, m1r, m2r)
    if best is None:
        raise SizingError(f"M2 of {m2_nf} fingers is too small for a replica {wanted['replica_ratio']} "
                          "times smaller")
    _, m1r_nf, m2r_nf = best
    return {"l": length, "m1_nf": m1_nf, "m2_nf": m2_nf, "m3_nf": m3_nf, "m1r_nf": m1r_nf,
            "m2r_nf": m2r_nf, "gm_target": gm, "gm_id": ratio, "vgs2": vgs2}


def balance(table, balun, solution, vdd):
    """Load of the common-source branch that gives it the common-gate branch's
    open-circuit gain, and the M3 fingers that carry the branch current at the
    VDS that this load leaves. M3 has the lower output resistance of the two."""
    m1, m3 = solution["points"]["M1"], solution["points"]["M3"]
    r_cg = solution["r_cg"]
    gain = (m1["gm"] + m1["gds"]) * r_cg / (1 + m1["gds"] * r_cg)
    if m3["gm"] <= m3["gds"] * gain:
        raise SizingError(f"M3 (gm/gds {m3['gm'] / m3['gds']:.1f}) cannot match the common-gate gain {gain:.2f}")
    r_cs = gain / (m3["gm"] - m3["gds"] * gain)
    vds3 = vdd - solution["branch"] * r_cs
    finger = float(table.meta["width_um"])
    m3_nf = even_fingers(solution["branch"] / (table.at("nfet", "id", balun["l"], solution["v_in"], vds3) * finger))
    return r_cs, m3_nf


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
def gate(table, balun, feed):
    """Gate voltage of M1 that the replica sets for the current fed into it."""
    parts = devices(table, balun)
    v_in = parts["m2r"].vgs_for(feed, 0.0, diode=True)
    return v_in + parts["m1r"].vgs_for(feed, 0.0, diode=True), v_in


def solve(table, balun, feed, vdd, r_cg, r_cs, frequency):
    parts = devices(table, balun)
    v_gate, v_in_replica = gate(table, balun, feed)

    def excess(current):
        v_in = parts["m2"].vgs_for(current, 0.0, diode=True)
        return parts["m1"].current(v_gate - v_in, vdd - current * r_cg - v_in) - current

    high = (vdd - 0.05) / r_cg
    if excess(1e-6) < 0 or excess(high) > 0:
        raise SizingError(f"no current of the common-gate branch meets M1's gate at {v_gate:.3f} V")
    branch = brentq(excess, 1e-6, high, xtol=1e-10)
    v_in = parts["m2"].vgs_for(branch, 0.0, diode=True)
    out_p = vdd - branch * r_cg

    def excess3(current):
        return parts["m3"].current(v_in, vdd - current * r_cs) - current

    cs = brentq(excess3, 1e-9, (vdd - 0.01) / r_cs, xtol=1e-10)
    out_n = vdd - cs * r_cs

    m1r_gs = v_gate - v_in_replica
    points = {"M1": parts["m1"].point(v_gate - v_in, out_p - v_in),
              "M2": parts["m2"].point(v_in, v_in),
              "M3": parts["m3"].point(v_in, out_n),
              "M1R": parts["m1r"].point(m1r_gs, m1r_gs),
              "M2R": parts["m2r"].point(v_in_replica, v_in_replica)}

    # small-signal figures, the input at the band's middle with the gate
    # grounded, and no gmb in M1, whose well is tied to its source
    m1, m2, m3 = points["M1"], points["M2"], points["M3"]
    g_cg = (m1["gm"] + m1["gds"]) / (1 + m1["gds"] * r_cg)
    rin = equations.balun_rin(g_cg, m2["gm"] + m2["gds"])
    omega = 2 * math.pi * frequency
    pole_p = abs(1 / (1 + 1j * omega * r_cg * m1["cdd"]))
    pole_n = abs(1 / (1 + 1j * omega * r_cs * m3["cdd"]))
    gain_cg = g_cg * r_cg * pole_p
    gain_cs = m3["gm"] * r_cs / (1 + m3["gds"] * r_cs) * pole_n
    return {"gate": v_gate, "v_in": v_in, "out_p": out_p, "out_n": out_n, "branch": branch, "r_cg": r_cg,
            "cs_branch": cs, "feed": feed, "points": points, "supply": branch + cs,
            "rin_ohm": rin, "gain_cg_db": 20 * math.log10(gain_cg), "gain_cs_db": 20 * math.log10(gain_cs)}
