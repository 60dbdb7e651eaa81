# ------------------------------------------------------------------------------
# ppf3.py  polyphase filter layout
# ------------------------------------------------------------------------------
from dataclasses import dataclass

from pegsize import netlist
from pegsize.layout.magic import Cell, Instance, Label, LayoutError, Rect, snap

STAGES = netlist.STAGES
BRANCHES = netlist.BRANCHES
COLUMNS = 4
COLUMN_OFFSET = (0, 1, 3, 2)
WIDTHS = {model: width for width, model in netlist.RESISTOR.items()}

# ------------------------------------------------------------------------------
# Rules and pitches (um)
# ------------------------------------------------------------------------------
TRACK_WIDTH  = 0.4
TRACK_GAP    = 0.8
TRACK_PITCH  = TRACK_WIDTH + TRACK_GAP
TRACK_LOW    = 1.6
TRACK_HIGH   = 1.0
TRACK_END    = 0.6
STUB_WIDTH   = 0.4
VIA          = 0.4
LANDING      = 0.6
VIA_CUT      = {"via1": 0.26, "via2": 0.28, "via3": 0.32}
VIA_METALS   = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"),
                "via3": ("metal3", "metal4")}
CAP_GAP      = 4.0
FENCE        = 0.4
BANK_GAP     = 1.6
STRAP_INSET  = 1.2
OVERLAP      = 0.5
TOP_STRAP    = 0.6

# capm.11 wants 1.34 um from a MIM to metal3 of other nets, which a top plate's landing is
CAPM_SPACE   = 1.5

# geometry of the kit generators, measured on their output
RES_SPACING  = 0.48
RES_DELTA    = 0.16
RES_HEAD     = 2.16
RES_RING     = 0.48 + 0.085
RING_HALF    = 0.085
RES_PAD_LOW  = 0.3
RES_PAD_HIGH = 1.9
CAP_LEFT     = 0.2
CAP_RIGHT    = 1.66
TOP_INSET    = 0.195


# ------------------------------------------------------------------------------
# Device list
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    stage: int
    branch: int
    nodes: tuple
    length: float

    @property
    def width(self):
        return WIDTHS[self.model]


@dataclass(frozen=True)
class Capacitor:
    name: str
    stage: int
    branch: int
    top: str
    bottom: str
    width: float
    length: float


def node_positions():
    positions = {}
    for stage in range(STAGES + 1):
        for branch in range(BRANCHES):
            positions.setdefault(netlist.ppf_node(stage, branch), (stage, branch))
    return positions


def split_devices(devices):
    positions = node_positions()
    resistors, capacitors = [], []
    for name, model, nodes, sizes in devices:
        if model == netlist.CAPACITOR:
            stage, branch = positions[nodes[0]]
            capacitors.append(Capacitor(name, stage, branch, nodes[0], nodes[1],
                                        float(sizes["w"]), float(sizes["l"])))
        elif model in netlist.RESISTOR.values():
            stage, branch = positions[nodes[1]]
            resistors.append(Resistor(name, model, stage, branch, tuple(nodes), float(sizes["l"])))
        else:
            raise LayoutError(f"{name}: no layout for model {model}")
    if len(capacitors) != STAGES * BRANCHES:
        raise LayoutError(f"expected {STAGES * BRANCHES} capacitors, found {len(capacitors)}")
    return resistors, capacitors


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
def column_branch(stage, column):
    return (COLUMN_OFFSET[column] + stage - 1) % BRANCHES


def cap_grid(capacitors):
    """Column and row of every capacitor, one row per stage."""
    grid = {}
    for cap in capacitors:
        column = next(c for c in range(COLUMNS) if column_branch(cap.stage, c) == cap.branch)
        grid[cap.name] = (column, cap.stage - 1)
    return grid


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def bank_order(resistors, stage):
    """Resistors of one stage left to right, None for a dummy."""
    units = {}
    for res in resistors:
        if res.stage == stage:
            units.setdefault(res.branch, []).append(res)
    slots = [column_branch(stage, column) for column in range(COLUMNS)]
    depth = max(len(group) for group in units.values())
    order = [None]
    for unit in range(depth):
        sweep = slots if unit % 2 == 0 else slots[::-1]
        for branch in sweep:
            if unit >= len(units.get(branch, [])):
                continue
            # Pads of neighbouring resistors couple, so a dummy separates every two branches
            # and each branch sees the same neighbours.
            if order[-1] is not None and order[-1].branch != branch:
                order.append(None)
            order.append(units[branch][unit])
    return order + [None]


@dataclass(frozen=True)
class Bank:
    stage: int
    model: str
    width: float
    length: float
    order: tuple

    @property
    def pitch(self):
        return self.width + RES_SPACING

    @property
    def body_half(self):
        return (self.length - RES_DELTA) / 2

    @property
    def ring_half_width(self):
        core = (len(self.order) - 1) * self.pitch + self.width
        return core / 2 + RES_RING

    @property
    def ring_half_height(self):
        return self.body_half + RES_HEAD + RES_RING

    @property
    def outer_half_width(self):
        return self.ring_half_width + RING_HALF

    @property
    def outer_half_height(self):
        return self.ring_half_height + RING_HALF

    def device_x(self, index):
        return (index - (len(self.order) - 1) / 2) * self.pitch


def make_banks(resistors):
    banks = []
    for stage in range(1, STAGES + 1):
        members = [res for res in resistors if res.stage == stage]
        if not members:
            raise LayoutError(f"no resistor in stage {stage}")
        kinds = {(res.model, res.length) for res in members}
        if len(kinds) != 1:
            raise LayoutError(f"stage {stage} mixes resistor sizes {sorted(kinds)}")
        model, length = kinds.pop()
        banks.append(Bank(stage, model, members[0].width, length,
                          tuple(bank_order(resistors, stage))))
    return banks


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
@dataclass
class Floorplan:
    column_left: list
    bank_x: float
    width: float
    row_y: list
    row_height: list
    channel_y: list
    tracks: list
    strap_x: list
    height: float


def channel_nets(channel):
    if channel == 0:
        return ["INP", "INN"]
    return [netlist.ppf_node(channel, column_branch(channel, column)) for column in range(COLUMNS)]


def plan(banks, capacitors):
    cap_width = max(cap.width for cap in capacitors)
    cap_length = max(cap.length for cap in capacitors)
    column_width = cap_width + CAP_LEFT + CAP_RIGHT + CAP_GAP
    bank_width = 2 * max(bank.outer_half_width for bank in banks) + 2 * BANK_GAP
    row_height = [max(cap_length + 2 * CAP_LEFT, 2 * bank.outer_half_height) for bank in banks]

    column_left = [0.0, column_width, 2 * column_width + bank_width, 3 * column_width + bank_width]
    bank_x = 2 * column_width + bank_width / 2
    width = 4 * column_width + bank_width
    strap_x = []
    for column, left in enumerate(column_left):
        if column < 2:
            inner = left + column_width - CAP_GAP / 2 - CAP_RIGHT
            strap_x.append(inner - STRAP_INSET)
        else:
            inner = left + CAP_GAP / 2 + CAP_RIGHT
            strap_x.append(inner + STRAP_INSET)

    tracks, channel_y, row_y = [], [], []
    y = 0.0
    for channel in range(STAGES + 1):
        names = ["VSS"]
        for net in channel_nets(channel):
            names += [net, "VSS"]
        channel_y.append(y)
        tracks.append([(name, y + TRACK_LOW + index * TRACK_PITCH) for index, name in enumerate(names)])
        y += TRACK_LOW + len(names) * TRACK_PITCH - TRACK_GAP + TRACK_HIGH
        if channel < STAGES:
            row_y.append(y + row_height[channel] / 2)
            y += row_height[channel]
    return Floorplan(column_left, bank_x, width, row_y, row_height, channel_y, tracks, strap_x, y)


def track_y(floor, channel, net, end="low"):
    matches = [y for name, y in floor.tracks[channel] if name == net]
    if not matches:
        raise LayoutError(f"net {net} has no track in channel {channel}")
    if net == "VSS":
        return matches[0] if end == "low" else matches[-1]
    return matches[0]


def signal_tracks(floor, channel):
    return [y for name, y in floor.tracks[channel] if name != "VSS"]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def draw(devices):
    resistors, capacitors = split_devices(devices)
    banks = make_banks(resistors)
    grid = cap_grid(capacitors)
    floor = plan(banks, capacitors)
    cell = Cell("ppf3")
    check_straps(capacitors, grid)

    for bank in banks:
        draw_bank(cell, floor, bank)
    for cap in capacitors:
        draw_capacitor(cell, floor, cap, *grid[cap.name])
    draw_tracks(cell, floor)
    draw_fences(cell, floor)
    draw_ports(cell, floor, capacitors, grid)
    return cell, floor


def check_straps(capacitors, grid):
    at = {grid[cap.name]: cap for cap in capacitors}
    for (column, row), cap in at.items():
        above = at.get((column, row + 1))
        if above is not None and above.bottom != cap.top:
            raise LayoutError(f"{cap.name} and {above.name} share a strap but not a net")


def cap_half_width(width):
    """Half width of a MIM generator cell, whose origin is the centre of its metal3."""
    return width / 2 + (CAP_LEFT + CAP_RIGHT) / 2


def stub(cell, layer, x, y0, y1):
    cell.paint(layer, x - STUB_WIDTH / 2, min(y0, y1), x + STUB_WIDTH / 2, max(y0, y1))


def via(cell, layer, x, y, size=VIA):
    """Cut of `layer` centred in a square of metal `size` wide whose lower edge is at y."""
    below, above = VIA_METALS[layer]
    centre = y + size / 2
    for metal in (below, above):
        cell.paint(metal, x - size / 2, y, x + size / 2, y + size)
    cut = VIA_CUT[layer] / 2
    cell.paint(layer, x - cut, centre - cut, x + cut, centre + cut)


def draw_bank(cell, floor, bank):
    row = bank.stage - 1
    cy = floor.row_y[row]
    params = {"w": bank.width, "l": bank.length, "nx": len(bank.order), "guard": 1,
              "viagl": 100, "viagr": 100}
    cell.instances.append(Instance(f"XB{bank.stage}", bank.model, params, floor.bank_x, cy))

    # Wires leave a row upward on metal1 and downward on metal3, so the stubs of two banks
    # never meet in the channel between them.
    above, below = bank.stage, bank.stage - 1
    for index, res in enumerate(bank.order):
        x = floor.bank_x + bank.device_x(index)
        low_net, high_net = ("VSS", "VSS") if res is None else res.nodes[:2]

        # output end up on metal1
        top = track_y(floor, above, high_net, "low")
        reach = top
        if above == STAGES and res is not None:
            # Edge channels have no second bank to even out the stubs, so every stub runs to
            # the farthest signal track.
            reach = max(signal_tracks(floor, above))
        stub(cell, "metal1", x, cy + bank.body_half + RES_PAD_LOW, reach + VIA)
        via(cell, "via1", x, top)

        # input end down on metal3
        bottom = track_y(floor, below, low_net, "high")
        reach = bottom
        if below == 0 and res is not None:
            reach = min(signal_tracks(floor, below))
        pad = cy - bank.body_half - RES_PAD_HIGH
        via(cell, "via1", x, pad)
        via(cell, "via2", x, pad)
        stub(cell, "metal3", x, pad + VIA, reach)
        via(cell, "via2", x, bottom)

    # guard ring to the shields
    for side in (-1, 1):
        x = floor.bank_x + side * bank.ring_half_width
        shields = [y for name, y in floor.tracks[above] if name == "VSS"]
        stub(cell, "metal1", x, cy + bank.ring_half_height - 2 * VIA, shields[-1] + VIA)
        for y in shields:
            via(cell, "via1", x, y)
        shields = [y for name, y in floor.tracks[below] if name == "VSS"]
        ring_low = cy - bank.ring_half_height + VIA
        via(cell, "via1", x, ring_low)
        via(cell, "via2", x, ring_low)
        stub(cell, "metal3", x, ring_low + VIA, shields[0])
        for y in shields:
            via(cell, "via2", x, y)


def draw_capacitor(cell, floor, cap, column, row):
    cy = floor.row_y[row]
    mirror = column >= 2
    left = floor.column_left[column]
    plate_half = cap_half_width(cap.width)
    if mirror:
        origin = left + CAP_GAP / 2 + plate_half
    else:
        origin = left + floor.column_left[1] - CAP_GAP / 2 - plate_half
    params = {"w": cap.width, "l": cap.length}
    cell.instances.append(Instance(cap.name, "sky130_fd_pr__cap_mim_m3_1", params, origin, cy, mirror))

    x = floor.strap_x[column]
    plate_top = cy + cap.length / 2 - TOP_INSET
    plate_bottom = cy - cap.length / 2 - CAP_LEFT

    # top plate up through metal4 and a landing via
    channel = row + 1
    landing = cy + cap.length / 2 + CAPM_SPACE
    cell.paint("metal4", x - TOP_STRAP / 2, plate_top - 2 * OVERLAP, x + TOP_STRAP / 2, landing + LANDING)
    via(cell, "via3", x, landing, LANDING)
    if channel == STAGES:
        stub(cell, "metal3", x, landing, floor.height)
    else:
        upper = floor.row_y[channel] - floor.row_height[channel] / 2
        stub(cell, "metal3", x, landing, upper)
    via(cell, "via2", x, track_y(floor, channel, cap.top))

    # bottom plate down on metal3
    row_bottom = 0.0 if row == 0 else floor.row_y[row] - floor.row_height[row] / 2
    stub(cell, "metal3", x, row_bottom, plate_bottom + OVERLAP)
    via(cell, "via2", x, track_y(floor, row, cap.bottom))


def draw_tracks(cell, floor):
    x0 = min(floor.strap_x) - TRACK_END
    x1 = max(floor.strap_x) + TRACK_END
    for channel, tracks in enumerate(floor.tracks):
        for index, (name, y) in enumerate(tracks):
            if channel == 0 and index == 0:
                cell.paint("metal2", 0.0, y, floor.width, y + TRACK_WIDTH)
            else:
                cell.paint("metal2", x0, y, x1, y + TRACK_WIDTH)


def draw_fences(cell, floor):
    """Grounded metal3 and metal4 walls on both sides of every capacitor column."""
    column_width = floor.column_left[1]
    edges = sorted({left for left in floor.column_left} |
                   {left + column_width for left in floor.column_left})
    x0 = min(floor.strap_x) - TRACK_END
    x1 = max(floor.strap_x) + TRACK_END
    bottom = floor.tracks[0][0][1]
    top = floor.tracks[-1][-1][1] + TRACK_WIDTH
    for edge in edges:
        x = min(max(edge, FENCE / 2), floor.width - FENCE / 2)
        for layer in ("metal3", "metal4"):
            cell.paint(layer, x - FENCE / 2, bottom, x + FENCE / 2, top)
        for channel, tracks in enumerate(floor.tracks):
            for index, (name, y) in enumerate(tracks):
                full = channel == 0 and index == 0
                if name == "VSS" and (full or x0 <= x - FENCE / 2 and x + FENCE / 2 <= x1):
                    via(cell, "via2", x, y)
                    via(cell, "via3", x, y)


def draw_ports(cell, floor, capacitors, grid):
    edge = {}
    for cap in sorted(capacitors, key=lambda item: grid[item.name]):
        column, row = grid[cap.name]
        if row == 0:
            edge.setdefault(cap.bottom, Rect("metal3", floor.strap_x[column] - STUB_WIDTH / 2, 0.0,
                                             floor.strap_x[column] + STUB_WIDTH / 2, VIA))
        if row == STAGES - 1:
            edge.setdefault(cap.top, Rect("metal3", floor.strap_x[column] - STUB_WIDTH / 2,
                                          snap(floor.height - VIA),
                                          floor.strap_x[column] + STUB_WIDTH / 2, snap(floor.height)))
    vss_y = floor.tracks[0][0][1]
    edge["VSS"] = Rect("metal2", 0.0, snap(vss_y), VIA, snap(vss_y + TRACK_WIDTH))
    for index, port in enumerate(netlist.PORTS, 1):
        if port not in edge:
            raise LayoutError(f"port {port} reaches no edge")
        cell.labels.append(Label(port, edge[port].layer, edge[port], index))
