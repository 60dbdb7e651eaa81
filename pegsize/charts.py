# ------------------------------------------------------------------------------
# charts.py  gm/ID design charts from the tables
# ------------------------------------------------------------------------------
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from pegsize.tables import DEVICES  # noqa: E402

LENGTHS = 5
GM_ID_LOWEST = 3.0
ID_W_LOWEST  = 1e-9
PANELS = (("ft", "ft (GHz)", 1e-9, True), ("gm_gds", "gm/gds", 1.0, True),
          ("id", "ID/W (uA/um)", 1e6, True))


def curves(table, device, l, vds, vsb=0.0):
    """gm/ID and the charted quantities on the falling side of the gm/ID peak."""
    gm_id = table.curve(device, "gm_id", l, vds, vsb)
    start = int(np.argmax(gm_id))
    keep = slice(start, None)
    found = {"gm_id": gm_id[keep]}
    for name, _, _, _ in PANELS:
        found[name] = table.curve(device, name, l, vds, vsb)[keep]
    chosen = (found["gm_id"] >= GM_ID_LOWEST) & (found["id"] >= ID_W_LOWEST)
    return {name: values[chosen] for name, values in found.items()}


def draw(table, folder):
    """One PNG for the kit and corner of `table`: a row per device, a panel per quantity."""
    folder = Path(folder)
    lengths = table.axes["l"]
    picked = lengths[np.unique(np.round(np.linspace(0, lengths.size - 1, LENGTHS)).astype(int))]
    vds = table.axes["vds"][np.argmin(np.abs(table.axes["vds"] - table.meta["corner"]["vdd"] / 2))]

    figure, axes = plt.subplots(len(DEVICES), len(PANELS), figsize=(13, 7.5), squeeze=False)
    for row, device in enumerate(DEVICES):
        for column, (name, label, scale, logarithmic) in enumerate(PANELS):
            axis = axes[row][column]
            for length in picked:
                found = curves(table, device, length, vds)
                axis.plot(found["gm_id"], found[name] * scale, label=f"L = {length:g} um")
            if logarithmic:
                axis.set_yscale("log")
            axis.set_xlabel("gm/ID (1/V)")
            axis.set_ylabel(label)
            axis.set_title(f"{table.meta['devices'][device]}", fontsize=9)
            axis.grid(True, which="both", alpha=0.3)
    axes[0][0].legend(fontsize=8)
    figure.suptitle(f"{table.kit} at {table.corner}, VDS = {vds:.3g} V, VSB = 0, "
                    f"W = {table.meta['width_um']:g} um per finger")
    figure.tight_layout()

    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{table.kit}_{table.corner}.png"
    figure.savefig(target, dpi=110)
    plt.close(figure)
    return [target]
