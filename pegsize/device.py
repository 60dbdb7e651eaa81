# ------------------------------------------------------------------------------
# device.py  transistors drawn in table-width fingers
# ------------------------------------------------------------------------------
from scipy.optimize import brentq


class DeviceError(ValueError):
    pass


class Transistor:
    """A device of `fingers` fingers of the table's own width at length `l` um.

    Voltages are magnitudes for the p device, as the tables keep them. Below
    the table's first VGS the current is taken as zero, and VDS and VSB are
    held inside their grids, so that a solver can pass through cut-off and deep
    triode without leaving the table. A point that a prediction keeps must lie
    inside the grid, which `inside` tells."""

    def __init__(self, table, kind, l, fingers):
        if kind not in ("nfet", "pfet"):
            raise DeviceError(f"device kind must be nfet or pfet, not {kind!r}")
        if int(fingers) != fingers or fingers < 1:
            raise DeviceError(f"finger count must be a whole number of at least 1, not {fingers}")
        self.table, self.kind, self.l, self.fingers = table, kind, float(l), int(fingers)
        self.finger_um = float(table.meta["width_um"])
        axes = table.axes
        self.vgs_range = (float(axes["vgs"][0]), float(axes["vgs"][-1]))
        self.vds_range = (float(axes["vds"][0]), float(axes["vds"][-1]))
        self.vsb_range = (float(axes["vsb"][0]), float(axes["vsb"][-1]))

    @property
    def width(self):
        return self.fingers * self.finger_um

    def _bias(self, vgs, vds, vsb):
        vds = min(max(vds, self.vds_range[0]), self.vds_range[1])
        return min(vgs, self.vgs_range[1]), vds, min(max(vsb, self.vsb_range[0]), self.vsb_range[1])

    def inside(self, vgs, vds, vsb):
        return (self.vgs_range[0] <= vgs <= self.vgs_range[1] and self.vds_range[0] <= vds <= self.vds_range[1]
                and self.vsb_range[0] <= vsb <= self.vsb_range[1])

    def current(self, vgs, vds, vsb=0.0):
        if vgs <= self.vgs_range[0]:
            return 0.0
        vgs, vds, vsb = self._bias(vgs, vds, vsb)
        return self.width * self.table.at(self.kind, "id", self.l, vgs, vds, vsb)

    def vgs_for(self, current, vds, vsb=0.0, diode=False):
        """VGS that carries `current`; with diode set, VDS follows VGS."""
        if not current > 0:
            raise DeviceError(f"drain current must be positive, not {current:g}")

        def excess(vgs):
            return self.current(vgs, vgs if diode else vds, vsb) - current

        low, high = self.vgs_range[0] + 1e-6, self.vgs_range[1]
        if excess(high) < 0:
            raise DeviceError(f"{self.kind} of {self.fingers} x {self.finger_um:g} um at L {self.l:g} um "
                              f"cannot carry {current * 1e3:.3f} mA inside the table")
        return brentq(excess, low, high, xtol=1e-7)

    def point(self, vgs, vds, vsb=0.0):
        """Small-signal values of the whole device at a bias point."""
        vgs_t, vds_t, vsb_t = self._bias(max(vgs, self.vgs_range[0]), vds, vsb)
        values = self.table.small_signal(self.kind, self.width, self.l, vgs_t, vds_t, vsb_t)
        values["id"] = self.current(vgs, vds, vsb)
        values.update({"vgs": vgs, "vds": vds, "vsb": vsb, "vov": vgs - values["vth"],
                       "inside": self.inside(vgs, vds, vsb)})
        return values
