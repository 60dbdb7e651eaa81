# ------------------------------------------------------------------------------
# lookup.py  interpolation in the gm/ID tables
# ------------------------------------------------------------------------------
import bisect
import json
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import interp1d

from pegsize.tables import AXES, DEVICES, QUANTITIES, SCALED

# Quantities that grow exponentially with VGS and VSB in weak inversion are
# blended geometrically along those axes wherever both neighbours are positive.
# Along L every quantity is blended geometrically with weights in log L, which
# is exact for the power laws of L (ID as 1/L, ft as 1/L^2, cgg as L).
GEOMETRIC = ("id", "gm", "gds", "gmb")
EDGE = 1e-9

# The sizer's solvers ask for the same point about four times over (a current,
# then the small-signal values of the solution found), so at() keeps what it
# found, up to this many points a table, and starts afresh when full.
KEPT_POINTS = 500_000

# Ratios are formed after the blend, so that gm/ID, ID/W and gm agree off grid
RATIOS = {"gm_id": ("gm", "id", 1.0), "gm_gds": ("gm", "gds", 1.0),
          "ft": ("gm", "cgg", 2 * np.pi)}


class LookupTableError(ValueError):
    pass


def path(kit, corner, build=Path("build")):
    return Path(build) / "tables" / kit / f"{corner}.npz"


def load(kit, corner, build=Path("build")):
    table = Table(path(kit, corner, build))
    if (table.kit, table.corner) != (kit, corner):
        raise LookupTableError(f"{table.source} holds {table.kit} at {table.corner}, "
                               f"not {kit} at {corner}")
    return table


def _blend(low, high, weight, geometric):
    linear = (1 - weight) * low + weight * high
    if not geometric or weight == 0 or weight == 1:
        return linear
    positive = (low > 0) & (high > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        product = np.exp((1 - weight) * np.log(np.where(positive, low, 1.0))
                         + weight * np.log(np.where(positive, high, 1.0)))
    return np.where(positive, product, linear)


def _scalar_blend(low, high, weight, geometric):
    if not geometric or weight == 0 or weight == 1 or low <= 0 or high <= 0:
        return (1 - weight) * low + weight * high
    return math.exp((1 - weight) * math.log(low) + weight * math.log(high))


class Table:
    """One kit and corner. Widths are in um, and the scaled quantities per um."""

    def __init__(self, source):
        self.source = Path(source)
        if not self.source.is_file():
            raise LookupTableError(f"no table at {self.source}; make tables builds it")
        try:
            with np.load(self.source, allow_pickle=False) as stored:
                arrays = {name: stored[name] for name in stored.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise LookupTableError(f"{self.source} is garbled: {error}") from error

        missing = [name for name in AXES + ("meta",) if name not in arrays]
        missing += [f"{device}.{name}" for device in DEVICES for name in QUANTITIES
                    if f"{device}.{name}" not in arrays]
        if missing:
            raise LookupTableError(f"{self.source} is garbled: it lacks {', '.join(missing)}")
        try:
            self.meta = json.loads(str(arrays["meta"]))
        except json.JSONDecodeError as error:
            raise LookupTableError(f"{self.source} is garbled: unreadable meta") from error

        self.axes = {name: np.asarray(arrays[name], float) for name in AXES}
        for name, axis in self.axes.items():
            if axis.ndim != 1 or axis.size < 2 or np.any(np.diff(axis) <= 0) or not np.all(np.isfinite(axis)):
                raise LookupTableError(f"{self.source} is garbled: axis {name} does not rise strictly")
        self.grids = {name: [float(value) for value in axis] for name, axis in self.axes.items()}
        shape = tuple(self.axes[name].size for name in AXES)
        self.data = {}
        for device in DEVICES:
            for name in QUANTITIES:
                values = np.asarray(arrays[f"{device}.{name}"], float)
                if values.shape != shape:
                    raise LookupTableError(f"{self.source} is garbled: {device}.{name} has shape "
                                      f"{values.shape}, not {shape}")
                if not np.all(np.isfinite(values)):
                    raise LookupTableError(f"{self.source} is garbled: {device}.{name} is not finite")
                values.flags.writeable = False
                self.data[device, name] = values
        self.kit = self.meta.get("kit")
        self.corner = self.meta.get("corner", {}).get("name")

        # flat views for at(), which reads plain floats from them by the million
        self._flat = {key: memoryview(np.ascontiguousarray(values).ravel()) for key, values in self.data.items()}
        self._strides = (shape[1] * shape[2] * shape[3], shape[2] * shape[3], shape[3])
        self._lengths = {}
        self._kept = {}
        self._bounds = {name: (grid, grid[0] - EDGE, grid[-1] + EDGE, len(grid) - 2)
                        for name, grid in self.grids.items()}

    # --------------------------------------------------------------------------
    # Interpolation
    # --------------------------------------------------------------------------
    def _place(self, axis, value):
        # plain floats here, because the sizer's solvers call this by the hundred thousand
        grid = self.grids[axis]
        value = float(value)
        if not grid[0] - EDGE <= value <= grid[-1] + EDGE:
            raise LookupTableError(f"{axis} = {value:g} is outside the table ({grid[0]:g} to {grid[-1]:g}) "
                                   f"of {self.kit} at {self.corner}")
        index = min(max(bisect.bisect_left(grid, value) - 1, 0), len(grid) - 2)
        low, high = grid[index], grid[index + 1]
        if axis == "l":
            value, low, high = math.log(max(value, low)), math.log(low), math.log(high)
        weight = min(max((value - low) / (high - low), 0.0), 1.0)
        return index, weight

    def _check(self, device, quantity):
        if device not in DEVICES:
            raise LookupTableError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
        if quantity not in QUANTITIES:
            raise LookupTableError(f"unknown quantity {quantity!r}")

    def curve(self, device, quantity, l, vds, vsb=0.0):
        """The quantity over the VGS axis at one L, VDS and VSB."""
        self._check(device, quantity)
        if quantity in RATIOS:
            top, bottom, scale = RATIOS[quantity]
            return self.curve(device, top, l, vds, vsb) / (scale * self.curve(device, bottom, l, vds, vsb))
        values = self.data[device, quantity]
        geometric = quantity in GEOMETRIC
        (il, wl), (ib, wb), (iv, wv) = (self._place("l", l), self._place("vsb", vsb),
                                        self._place("vds", vds))
        lengths = []
        for dl in (0, 1):
            drain = 0
            for dv, fv in ((0, 1 - wv), (1, wv)):
                if fv:
                    drain = drain + fv * _blend(values[il + dl, ib, iv + dv],
                                                values[il + dl, ib + 1, iv + dv], wb, geometric)
            lengths.append(drain)
        return _blend(lengths[0], lengths[1], wl, True)

    def _place_length(self, l):
        found = self._lengths.get(l)
        if found is None:
            found = self._lengths[l] = self._place("l", l)
        return found

    def _fast_place(self, axis, value):
        """_place of the VGS, VDS and VSB axes with the same results, on the
        bounds kept by __init__."""
        grid, lowest, highest, last = self._bounds[axis]
        value = float(value)
        if not lowest <= value <= highest:
            return self._place(axis, value)
        index = bisect.bisect_left(grid, value) - 1
        if index < 0:
            index = 0
        elif index > last:
            index = last
        low = grid[index]
        weight = (value - low) / (grid[index + 1] - low)
        if weight < 0.0:
            weight = 0.0
        elif weight > 1.0:
            weight = 1.0
        return index, weight

    def at(self, device, quantity, l, vgs, vds, vsb=0.0):
        """One quantity at a bias point (per um for the scaled ones).

        The same blend as at_reference, in the same order of operations, so that
        both give the same float; this one reads the flat views and keeps each
        length's place, since the sizer's solvers call it by the million."""
        key = (device, quantity, l, vgs, vds, vsb)
        found = self._kept.get(key)
        if found is not None:
            return found
        if len(self._kept) >= KEPT_POINTS:
            self._kept.clear()
        if quantity in RATIOS:
            self._check(device, quantity)
            top, bottom, scale = RATIOS[quantity]
            found = (self.at(device, top, l, vgs, vds, vsb)
                     / (scale * self.at(device, bottom, l, vgs, vds, vsb)))
        else:
            found = self._interpolate(device, quantity, l, vgs, vds, vsb)
        self._kept[key] = found
        return found

    def _interpolate(self, device, quantity, l, vgs, vds, vsb):
        values = self._flat.get((device, quantity))
        if values is None:
            self._check(device, quantity)
        geometric = quantity in GEOMETRIC
        il, wl = self._place_length(l)
        place = self._fast_place
        ib, wb = place("vsb", vsb)
        iv, wv = place("vds", vds)
        ig, wg = place("vgs", vgs)
        step_l, step_b, step_v = self._strides
        log, exp = math.log, math.exp
        rest_b = 1 - wb
        plain_b = not geometric or wb == 0 or wb == 1
        near, far = 1 - wv, wv

        def drain(base):
            # the two VDS neighbours, each blended along VSB
            total = 0.0
            for weight, index in ((near, base), (far, base + step_v)):
                if weight:
                    low, high = values[index], values[index + step_b]
                    if plain_b or low <= 0 or high <= 0:
                        total += weight * (rest_b * low + wb * high)
                    else:
                        total += weight * exp(rest_b * log(low) + wb * log(high))
            return total

        def blend(low, high, weight, geometric_here):
            if not geometric_here or weight == 0 or weight == 1 or low <= 0 or high <= 0:
                return (1 - weight) * low + weight * high
            return exp((1 - weight) * log(low) + weight * log(high))

        base = il * step_l + ib * step_b + iv * step_v + ig
        columns = [blend(drain(base + dg), drain(base + step_l + dg), wl, True) for dg in (0, 1)]
        return blend(columns[0], columns[1], wg, geometric)

    def at_reference(self, device, quantity, l, vgs, vds, vsb=0.0):
        """at() as first written, on the arrays themselves; kept as the reference of
        the faster at() and as the old path of the sizer benchmark."""
        if quantity in RATIOS:
            self._check(device, quantity)
            top, bottom, scale = RATIOS[quantity]
            return (self.at_reference(device, top, l, vgs, vds, vsb)
                    / (scale * self.at_reference(device, bottom, l, vgs, vds, vsb)))
        self._check(device, quantity)
        values = self.data[device, quantity]
        geometric = quantity in GEOMETRIC
        (il, wl), (ib, wb), (iv, wv), (ig, wg) = (self._place("l", l), self._place("vsb", vsb),
                                                  self._place("vds", vds), self._place("vgs", vgs))

        # the blend of curve() and then along VGS, on plain floats
        columns = []
        for dg in (0, 1):
            lengths = []
            for dl in (0, 1):
                drain = 0.0
                for dv, fv in ((0, 1 - wv), (1, wv)):
                    if fv:
                        drain += fv * _scalar_blend(float(values[il + dl, ib, iv + dv, ig + dg]),
                                                    float(values[il + dl, ib + 1, iv + dv, ig + dg]),
                                                    wb, geometric)
                lengths.append(drain)
            columns.append(_scalar_blend(lengths[0], lengths[1], wl, True))
        return _scalar_blend(columns[0], columns[1], wg, geometric)

    # --------------------------------------------------------------------------
    # gm/ID questions
    # --------------------------------------------------------------------------
    def vgs(self, device, gm_id, l, vds, vsb=0.0):
        """VGS at which the device falls through `gm_id`, searched from the top of the
        axis down, so that a hump of gm/ID far below threshold is passed over."""
        curve = self.curve(device, "gm_id", l, vds, vsb)
        vgs = self.axes["vgs"]
        above = np.nonzero(curve >= gm_id)[0]
        if above.size == 0 or curve[-1] > gm_id:
            raise LookupTableError(f"gm/ID = {gm_id:g} is outside the table ({curve[-1]:.3g} to "
                                   f"{curve.max():.3g}) of {device} at L {l:g} um, VDS {vds:g} V, "
                                   f"VSB {vsb:g} V, {self.kit} at {self.corner}")
        top = int(above[-1])
        if top == vgs.size - 1:
            return float(vgs[top])
        return float(interp1d(curve[top:top + 2][::-1], vgs[top:top + 2][::-1])(gm_id))

    def at_gm_id(self, device, quantity, gm_id, l, vds, vsb=0.0):
        return self.at(device, quantity, l, self.vgs(device, gm_id, l, vds, vsb), vds, vsb)

    def id_w(self, device, gm_id, l, vds, vsb=0.0):
        return self.at_gm_id(device, "id", gm_id, l, vds, vsb)

    def ft(self, device, gm_id, l, vds, vsb=0.0):
        return self.at_gm_id(device, "ft", gm_id, l, vds, vsb)

    def gm_gds(self, device, gm_id, l, vds, vsb=0.0):
        return self.at_gm_id(device, "gm_gds", gm_id, l, vds, vsb)

    def width_for_id(self, device, current, gm_id, l, vds, vsb=0.0):
        """Total width in um that carries `current` at `gm_id`, to be drawn in
        fingers of the table's own width (meta width_um)."""
        if not current > 0:
            raise LookupTableError(f"drain current must be positive, not {current:g}")
        return current / self.id_w(device, gm_id, l, vds, vsb)

    def width_for_gm(self, device, gm, gm_id, l, vds, vsb=0.0):
        """Width in um that gives transconductance `gm` at `gm_id`."""
        if not gm > 0:
            raise LookupTableError(f"transconductance must be positive, not {gm:g}")
        return gm / (gm_id * self.id_w(device, gm_id, l, vds, vsb))

    def small_signal(self, device, w, l, vgs, vds, vsb=0.0):
        """Every quantity of a device of width `w` um at a bias point."""
        if not w > 0:
            raise LookupTableError(f"width must be positive, not {w:g}")
        values = {name: self.at(device, name, l, vgs, vds, vsb) for name in QUANTITIES}
        for name in SCALED:
            values[name] *= w
        return values
