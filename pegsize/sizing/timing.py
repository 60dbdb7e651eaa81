# ------------------------------------------------------------------------------
# timing.py  old and new paths of the sizer's slow stages side by side
# ------------------------------------------------------------------------------
import time
from pathlib import Path

from pegsize import lookup, netlist
from pegsize.kits import corners as kit_corners
from pegsize.sizing import (TAIL_GUESS, _design_balun, _squaring_options, _trials, gilbert, matching,
                            request_fits)
from pegsize.sizing.passive import SizingError

# the first options of the squaring search, and the matching run at tt alone
TRIALS = 3
CORNER = "tt"


def _context(kit, request, build, project, reference):
    """The trials' context on tables read afresh and with the kit's threshold
    sigmas forgotten, so that no point or sigma is kept from an earlier path;
    with `reference` each table interpolates as at() was first written, without
    kept points."""
    forget_sigmas(kit)
    tables = {corner["name"]: lookup.load(kit.NAME, corner["name"], build) for corner in kit_corners(kit, project)}
    if reference:
        for table in tables.values():
            table.at = table.at_reference
    vdd = request["supply"][kit.NAME]
    fits = request_fits(kit, request, build, project)
    front = _design_balun(kit, tables["tt"], fits, request, vdd)
    options = _squaring_options(tables["tt"], gilbert.first_cut(tables["tt"], request, vdd, TAIL_GUESS))
    return (kit, tables, fits, request, vdd, front), options[:TRIALS]


def forget_sigmas(kit):
    """Forget the threshold sigmas that the kit keeps (SG13G2 runs a Monte Carlo
    for each), so that a path does not reuse those of the path before it."""
    forget = getattr(getattr(kit, "mismatch_sigma", None), "cache_clear", None)
    if forget is not None:
        forget()


def _timed(work):
    begun = time.monotonic()
    found = work()
    return time.monotonic() - begun, found


def benchmark(kit, request, build=Path("build"), project=Path("."), jobs=1):
    """Seconds of the old and the new path of the squaring trials (the first
    TRIALS options) and of the matching run at CORNER, one path after the other
    on the same machine, with the largest difference of their results.

    The old path runs the trials one after another on the reference
    interpolation, and the matching corner in one process that rebuilds the
    circuit for every step (reset). The new path runs the trials in `jobs`
    forked workers on the kept points, and the matching corner in PARTS
    processes, `jobs` at a time, that set each step in place (alter)."""
    build, project = Path(build), Path(project)
    rows = {}

    context, options = _context(kit, request, build, project, reference=True)
    old_seconds, old = _timed(lambda: _trials(context, options, 1))
    context, options = _context(kit, request, build, project, reference=False)
    new_seconds, new = _timed(lambda: _trials(context, options, jobs))
    rows["squaring trials"] = {"count": len(options), "old_s": old_seconds, "new_s": new_seconds,
                               "equal": old == new}

    netlist_path, includes = matching._inputs(kit, build)
    try:
        flat = matching.flatten(netlist.read(netlist_path), (kit.NFET, kit.PFET, *kit.PASSIVES))
    except netlist.NetlistError as error:
        raise SizingError(str(error)) from error
    found = matching.devices(flat, kit)
    corner = [corner for corner in kit_corners(kit, project) if corner["name"] == CORNER]
    if not corner:
        raise SizingError(f"kit {kit.NAME} has no corner {CORNER}")
    folder = build / "runs" / "bench-size" / kit.NAME
    paths = {}
    for stepping in ("reset", "alter"):
        paths[stepping] = _timed(lambda: matching.simulate(kit, corner, flat, found, includes, folder / stepping,
                                                            project, jobs, stepping=stepping)[0][1])
    (old_seconds, old), (new_seconds, new) = paths["reset"], paths["alter"]
    rows["matching run"] = {"count": len(found), "old_s": old_seconds, "new_s": new_seconds,
                            "largest": largest_difference(old, new)}
    return rows


def largest_difference(old, new):
    """The largest difference of a matching response of the new path from the
    old, in parts of the old path's nominal response at full scale. Every
    setting that the new path ran is compared (it runs no (1, 1) of a stepped
    device), and a device or a setting that it lacks fails."""
    missing = [index for index in old if index not in new]
    missing += [f"{index} at {setting}" for index, responses in new.items() for setting in responses
                if index not in old or setting not in old[index]]
    if missing or not new:
        raise SizingError(f"the two matching paths ran different devices or settings: "
                          f"{', '.join(str(item) for item in missing) or 'none on the new path'}")
    scale = abs(old[0][(1, 1)])
    return max(abs(value - old[index][setting]) / scale
               for index, responses in new.items() for setting, value in responses.items())


def report(kit, rows, jobs):
    trials, runs = rows["squaring trials"], rows["matching run"]
    return [f"{kit.NAME}: old and new path, new path on {jobs} jobs",
            f"  {'stage':<44}{'old s':>8}{'new s':>8}{'ratio':>8}",
            f"  {'squaring trials, first ' + str(trials['count']) + ' options':<44}{trials['old_s']:>8.1f}"
            f"{trials['new_s']:>8.1f}{trials['old_s'] / trials['new_s']:>8.2f}",
            f"  {'matching run at ' + CORNER + ', ' + str(runs['count']) + ' devices':<44}{runs['old_s']:>8.1f}"
            f"{runs['new_s']:>8.1f}{runs['old_s'] / runs['new_s']:>8.2f}",
            f"  trials equal on both paths: {'yes' if trials['equal'] else 'NO'}; largest difference of a "
            f"matching response: {runs['largest']:.2e} of the full-scale response"]
