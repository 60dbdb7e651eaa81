# ------------------------------------------------------------------------------
# rows.py  transistor rows of one-finger kit devices
# ------------------------------------------------------------------------------
from dataclasses import dataclass, field

from pegsize.layout import shapes
from pegsize.layout.magic import Instance, LayoutError, snap

# ------------------------------------------------------------------------------
# Geometry of the kit generators with the gate contact below (um), measured on
# their output for w 3 and 5 um, l 0.15 to 0.5 um
# ------------------------------------------------------------------------------
DIFF_OFFSET   = {"n": 0.155, "p": 0.18}
DIFF_BEYOND   = 0.29
COLUMN_INSET  = 0.03
COLUMN_WIDTH  = 0.23
COLUMN_WIDEN  = 0.15
PAD_TOP       = {"n": 0.16, "p": 0.205}
PAD_HEIGHT    = 0.23
PAD_HALF      = 0.145
POLY_BELOW    = 0.05

# ------------------------------------------------------------------------------
# Row rules (um)
# ------------------------------------------------------------------------------
DIFF_GAP      = 0.42
PITCH_STEP    = 0.05
ABOVE_GAP     = 0.5
TRACK_GAP     = 0.3
TRACK_WIDTH   = 0.4
TAP_GAP       = 0.25
BELOW_GAP     = 0.4
TIE_CLEARANCE = 0.55
WELL_MARGIN   = 0.4
WELL_SIDE     = 0.6
TRACK_REACH   = 0.3
SPINE_ENCLOSE = 0.06

GENERATORS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
KINDS = {model: kind for kind, model in GENERATORS.items()}


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Slot:
    """One finger, or a dummy when `device` is None; the source column is on the
    right when `source_right` is set."""
    device: str
    drain: str
    gate: str
    source: str
    source_right: bool = False


@dataclass
class Row:
    name: str
    model: str
    w: float
    l: float
    rail: str
    slots: list
    above: list
    below: list
    widths: dict = field(default_factory=dict)
    widened: tuple = ()
    y: float = 0.0
    pitch: float = 0.0

    def __post_init__(self):
        if self.model not in KINDS:
            raise LayoutError(f"row {self.name}: no generator for {self.model}")
        if not self.pitch:
            least = 2 * (self.l / 2 + DIFF_BEYOND) + DIFF_GAP
            self.pitch = round(-(-least // PITCH_STEP) * PITCH_STEP, 3)
        nets = {net for slot in self.slots for net in (slot.drain, slot.source)}
        missing = nets - set(self.above)
        if missing:
            raise LayoutError(f"row {self.name}: no track above for {', '.join(sorted(missing))}")
        gates = {slot.gate for slot in self.slots if slot.device is not None}
        missing = gates - set(self.below)
        if missing:
            raise LayoutError(f"row {self.name}: no track below for {', '.join(sorted(missing))}")

    @property
    def kind(self):
        return KINDS[self.model]

    def width_of(self, net):
        return self.widths.get(net, TRACK_WIDTH)

    def slot_x(self, index):
        return snap((index - (len(self.slots) - 1) / 2) * self.pitch)

    @property
    def half_width(self):
        return len(self.slots) * self.pitch / 2

    # vertical levels relative to the device origin
    @property
    def diff_bottom(self):
        return -self.w / 2 + DIFF_OFFSET[self.kind]

    @property
    def diff_top(self):
        return self.w / 2 + DIFF_OFFSET[self.kind]

    @property
    def pad_bottom(self):
        return self.diff_bottom - PAD_TOP[self.kind] - PAD_HEIGHT

    @property
    def tap_y(self):
        return self.pad_bottom - POLY_BELOW - TAP_GAP - shapes.TAP_HALF

    def above_tracks(self):
        """Bottom and top of every track above the devices, nearest first."""
        tracks, y = {}, self.diff_top + ABOVE_GAP
        for net in self.above:
            tracks[net] = (y, y + self.width_of(net))
            y += self.width_of(net) + TRACK_GAP
        return tracks

    def below_tracks(self):
        tracks, y = {}, self.tap_y - shapes.TAP_HALF - BELOW_GAP
        for net in self.below:
            tracks[net] = (y - self.width_of(net), y)
            y -= self.width_of(net) + TRACK_GAP
        return tracks

    @property
    def top(self):
        return max(high for _, high in self.above_tracks().values())

    @property
    def bottom(self):
        return min(low for low, _ in self.below_tracks().values())

    @property
    def column_offset(self):
        """Distance of a finger's source and drain columns from its centre."""
        return self.l / 2 + COLUMN_INSET + COLUMN_WIDTH / 2

    def column(self, index, side, widened):
        """Centre, metal1 extent and via extent in x of the column of finger `index` on
        `side` (-1 left, 1 right). A column that carries a supply's current is widened
        away from the gate over the generator's own column, so that the current meets
        less metal1; the others keep the generator's width, which keeps them far from
        the next finger. The via of a narrow column stays within 0.015 um of it,
        because the finger's other column passes 0.21 um from its inner edge."""
        x = self.slot_x(index) + side * self.column_offset
        inner = x - side * COLUMN_WIDTH / 2
        outer = x + side * (COLUMN_WIDTH / 2 + (COLUMN_WIDEN if widened else 0.0))
        metal = (min(inner, outer), max(inner, outer))
        half = shapes.VIA_CUT["via1"] / 2
        return x, metal, metal if widened else (x - half, x + half)

    def tie_x(self):
        """x of the tap ties, one beyond each end of the row."""
        reach = self.half_width + TIE_CLEARANCE
        return (-reach, reach)


def cross_coupled(first, second, fingers):
    """Rows of a quad, devices (A1, A2) and (B1, B2): A1 B1 B2 A2 in the lower row and
    the reverse above, so every device's fingers share one centroid, and the row reads
    the same when mirrored with the 1 and 2 devices swapped."""
    if fingers % 2:
        raise LayoutError(f"a quad needs an even finger count, not {fingers}")
    half = fingers // 2
    lower = [first[0]] * half + [second[0]] * half + [second[1]] * half + [first[1]] * half
    return [lower, lower[::-1]]


def interdigitated(first, second, fingers, rows):
    """Rows of a pair in the order A B B A repeated, which reads the same from either end."""
    per_row, left = divmod(fingers, rows)
    if left or per_row % 2:
        raise LayoutError(f"{fingers} fingers of each device do not split evenly over {rows} rows")
    unit = [first, second, second, first]
    order = (unit * per_row)[:2 * per_row]
    if order != order[::-1]:
        raise LayoutError(f"{per_row} fingers of each device in a row give no symmetric order")
    return [list(order) for _ in range(rows)]


def balanced(device, fingers, rows):
    """Rows of one device, the finger counts differing by one at most."""
    base, extra = divmod(fingers, rows)
    return [[device] * (base + (1 if index >= rows - extra else 0)) for index in range(rows)]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def spans(row, spines):
    """x extent of each track: the row's ends and the spines of its net that reach it."""
    reach = row.half_width + TIE_CLEARANCE + shapes.TIE_WIDTH
    tracks = {**row.above_tracks(), **row.below_tracks()}
    extent = {}
    for net, (low, high) in tracks.items():
        points = [-reach, reach]
        for spine in spines:
            if spine.net == net and spine.reaches(row.y + low, row.y + high):
                points += [spine.x - spine.width / 2, spine.x + spine.width / 2]
        extent[net] = (min(points) - TRACK_REACH, max(points) + TRACK_REACH)
    return extent


def draw_row(cell, row, spines):
    """Instances, source and drain columns, gate stubs, dummy ties, tap and tracks of a row."""
    y0 = row.y
    generator = GENERATORS[row.kind]
    params = {"w": row.w, "l": row.l, "nf": 1, "m": 1, "guard": 0, "glc": 0, "grc": 0, "gtc": 1,
              "gbc": 0, "topc": 0, "botc": 1, "full_metal": 1, "viasrc": 100, "viadrn": 100,
              "viagate": 100}
    above, below = row.above_tracks(), row.below_tracks()
    column = row.column_offset
    pad_half = max(PAD_HALF, row.l / 2 - 0.02)

    for index, slot in enumerate(row.slots):
        x = row.slot_x(index)
        name = f"{slot.device or 'DUMMY'}_{row.name}_{index}"
        cell.instances.append(Instance(name, generator, params, x, y0))
        left, right = (slot.drain, slot.source) if slot.source_right else (slot.source, slot.drain)

        if slot.device is None:
            # gate, source and drain joined below the diffusion, the outer column up to the rail
            cell.paint("metal1", x - column - COLUMN_WIDTH / 2, y0 + row.pad_bottom,
                       x + column + COLUMN_WIDTH / 2, y0 + row.diff_bottom + 0.1, row.rail)
            _column(cell, row, index, 1 if slot.source_right else -1, above[row.rail], row.rail, False)
            continue
        _column(cell, row, index, -1, above[left], left, left in row.widened)
        _column(cell, row, index, 1, above[right], right, right in row.widened)

        # gate down to its track
        low, high = below[slot.gate]
        shapes.stub(cell, "metal1", x, y0 + low, y0 + row.pad_bottom + PAD_HEIGHT, 2 * pad_half, slot.gate)
        shapes.via_area(cell, "via1", x - 0.2, y0 + low, x + 0.2, y0 + high, slot.gate)

    # substrate or well tap, tied at both ends to its net's track above
    tap_net = row.rail
    tap_kind = "p" if row.kind == "n" else "n"
    ties = row.tie_x()
    shapes.tap_strip(cell, tap_kind, ties[0] - shapes.TIE_WIDTH, ties[1] + shapes.TIE_WIDTH, y0 + row.tap_y, tap_net)
    for x in ties:
        low, high = above[tap_net]
        shapes.tap_tie(cell, x, y0 + row.tap_y, y0 + high, tap_net)
        shapes.via_area(cell, "via1", x - 0.2, y0 + low, x + 0.2, y0 + high, tap_net)

    # tracks
    extent = spans(row, spines)
    for net, (low, high) in list(above.items()) + list(below.items()):
        x0, x1 = extent[net]
        cell.paint("metal2", x0, y0 + low, x1, y0 + high, net)


def _column(cell, row, index, side, track, net, widened):
    """Source or drain column from the bottom of the diffusion up to its track."""
    low, high = track
    _, (x0, x1), (via0, via1) = row.column(index, side, widened)
    cell.paint("metal1", x0, row.y + row.diff_top - 0.1, x1, row.y + high, net)
    if widened:
        cell.paint("metal1", x0, row.y + row.diff_bottom, x1, row.y + row.diff_top, net)
    shapes.via_area(cell, "via1", via0, row.y + low, via1, row.y + high, net, enclose_x=0.0)


def well(cell, rows, net=None):
    """One n-well over a group of p rows, so that the rows' wells do not leave gaps."""
    x0 = min(-row.half_width - TIE_CLEARANCE - shapes.TIE_WIDTH for row in rows) - WELL_SIDE
    x1 = -x0
    y0 = min(row.y + row.tap_y - shapes.TAP_HALF for row in rows) - WELL_MARGIN
    y1 = max(row.y + row.diff_top for row in rows) + WELL_MARGIN
    cell.paint("nwell", x0, y0, x1, y1, net)
    return x0, y0, x1, y1


# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Spine:
    """A vertical metal3 wire of one net, joined by via2 to every track of the net it crosses."""
    net: str
    x: float
    y0: float
    y1: float
    width: float = 0.4

    def reaches(self, low, high):
        """Whether the spine spans a track from `low` to `high`, to within rounding."""
        return self.y0 - 1e-6 <= low and high <= self.y1 + 1e-6


def draw_spines(cell, spines, rows):
    for spine in spines:
        cell.paint("metal3", spine.x - spine.width / 2, spine.y0, spine.x + spine.width / 2, spine.y1, spine.net)
        for row in rows:
            tracks = {**row.above_tracks(), **row.below_tracks()}
            if spine.net not in tracks:
                continue
            low, high = tracks[spine.net]
            if not spine.reaches(row.y + low, row.y + high):
                continue
            shapes.via_area(cell, "via2", spine.x - spine.width / 2, row.y + low,
                          spine.x + spine.width / 2, row.y + high, spine.net,
                                  enclose_x=SPINE_ENCLOSE, enclose_y=SPINE_ENCLOSE)


def check_reach(rows, spines):
    """Refuse a track that no spine of its net reaches, which would leave it open."""
    for row in rows:
        for net, (low, high) in {**row.above_tracks(), **row.below_tracks()}.items():
            if not any(spine.net == net and spine.reaches(row.y + low, row.y + high) for spine in spines):
                raise LayoutError(f"no spine of {net} reaches its track in row {row.name}")


def check_spines(spines, gap=0.3):
    """Refuse two spines of different nets closer than the metal3 spacing."""
    for index, one in enumerate(spines):
        for other in spines[index + 1:]:
            if one.net == other.net:
                continue
            apart_x = abs(one.x - other.x) - (one.width + other.width) / 2
            overlap_y = min(one.y1, other.y1) - max(one.y0, other.y0)
            if apart_x < gap and overlap_y > -gap:
                raise LayoutError(f"spines of {one.net} at {one.x:g} and {other.net} at {other.x:g} "
                                  "come too close")
