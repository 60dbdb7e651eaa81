# ------------------------------------------------------------------------------
# ppf3.py  polyphase filter layout
# ------------------------------------------------------------------------------
import itertools
from dataclasses import dataclass, field

from pegsize import netlist
from pegsize.kits import sky130
from pegsize.layout.shapes import STUB_WIDTH, VIA, stub, via
from pegsize.layout.magic import Cell, Instance, Label, LayoutError, Rect, snap

STAGES = netlist.STAGES
BRANCHES = netlist.BRANCHES
COLUMNS = 4
COLUMN_OFFSET = (0, 3, 1, 2)
SLOTS = 9
WIDTHS = {model: width for width, model in sky130.RESISTOR_MODELS.items()}

# ------------------------------------------------------------------------------
# Rules and pitches (um)
# ------------------------------------------------------------------------------
TRACK_WIDTH  = 0.4
TRACK_GAP    = 0.8
TRACK_PITCH  = TRACK_WIDTH + TRACK_GAP
TRACK_LOW    = 1.6
TRACK_HIGH   = 1.0
TRACK_END    = 0.6
LANDING      = 0.6
CAP_GAP      = 3.0
FENCE        = 0.4
BANK_GAP     = 1.6
STRAP_INSET  = 1.2
OVERLAP      = 0.5
TOP_STRAP    = 0.6
TIE_SPAN     = 1.6
RING_GAP     = 0.4
JUMPER       = 2.0
JUMPER_OVERLAP = 0.1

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
        if model == sky130.CAPACITOR:
            stage, branch = positions[nodes[0]]
            capacitors.append(Capacitor(name, stage, branch, nodes[0], nodes[1],
                                        float(sizes["w"]), float(sizes["l"])))
        elif model in WIDTHS:
            stage, branch = positions[nodes[1]]
            resistors.append(Resistor(name, model, stage, branch, tuple(nodes), float(sizes["l"])))
        else:
            raise LayoutError(f"{name}: no layout for model {model}")
    if len(capacitors) != STAGES * BRANCHES:
        raise LayoutError(f"expected {STAGES * BRANCHES} capacitors, found {len(capacitors)}")
    return resistors, capacitors


# ------------------------------------------------------------------------------
# Capacitor array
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


def channel_nets(channel):
    if channel == 0:
        return ["INP", "INN"]
    return [netlist.ppf_node(channel, column_branch(channel, column)) for column in range(COLUMNS)]


def input_columns():
    """Columns of the first-stage plates on each input, the strapped one first."""
    columns = {}
    for column in sorted(range(COLUMNS), key=lambda column: abs(column - (COLUMNS - 1) / 2)):
        columns.setdefault(netlist.ppf_node(0, column_branch(1, column) - 1), []).append(column)
    for net, group in columns.items():
        if len(group) != 2 or abs(group[0] - group[1]) != 1 or (group[0] < 2) != (group[1] < 2):
            raise LayoutError(f"the plates on {net} are not side by side")
    return columns


def net_columns(channel):
    """Capacitor columns that each net of a channel reaches through a plate strap."""
    if channel == 0:
        return {net: group[:1] for net, group in input_columns().items()}
    return {netlist.ppf_node(channel, column_branch(channel, column)): [column] for column in range(COLUMNS)}


# ------------------------------------------------------------------------------
# Resistor banks
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Bank:
    """One stage of resistors in rows of SLOTS, bottom row first, None for a dummy."""
    stage: int
    model: str
    width: float
    length: float
    rows: tuple

    @property
    def pitch(self):
        return self.width + RES_SPACING

    @property
    def body_half(self):
        return (self.length - RES_DELTA) / 2

    @property
    def ring_half_width(self):
        core = (SLOTS - 1) * self.pitch + self.width
        return core / 2 + RES_RING

    @property
    def ring_half_height(self):
        return self.body_half + RES_HEAD + RES_RING

    @property
    def row_pitch(self):
        return 2 * (self.ring_half_height + RING_HALF) + RING_GAP

    @property
    def outer_half_width(self):
        return self.ring_half_width + RING_HALF + self.pitch * (len(self.rows) - 1) / 2

    @property
    def outer_half_height(self):
        return self.ring_half_height + RING_HALF + self.row_pitch * (len(self.rows) - 1) / 2

    def row_x(self, row):
        """Centre of a row, which a folded bank shifts by half a pitch each way."""
        return ((len(self.rows) - 1) / 2 - row) * self.pitch

    def row_y(self, row):
        return (row - (len(self.rows) - 1) / 2) * self.row_pitch

    def slot_x(self, row, index):
        return self.row_x(row) + (index - (SLOTS - 1) / 2) * self.pitch

    def units(self):
        for row, order in enumerate(self.rows):
            for index, res in enumerate(order):
                yield row, index, res


def unit_slots():
    return list(range(1, SLOTS, 2))


def bank_rows(units, depth, sequence):
    """Rows of a bank from one branch sequence over the unit slots of a row.

    Every second slot holds a dummy, so each branch sees the same neighbours. The lower row of a
    folded bank holds the sequence reversed, which puts every branch on the bank centre and every
    unit under a dummy of the other row.
    """
    rows = []
    for row in range(depth):
        order = [None] * SLOTS
        branches = sequence if row == depth - 1 else sequence[::-1]
        for slot, branch in zip(unit_slots(), branches):
            order[slot] = units[branch][depth - 1 - row]
        rows.append(tuple(order))
    return tuple(rows)


def stage_units(resistors, stage):
    units = {}
    for res in resistors:
        if res.stage == stage:
            units.setdefault(res.branch, []).append(res)
    if sorted(units) != list(range(BRANCHES)):
        raise LayoutError(f"stage {stage} lacks a branch")
    depths = {len(group) for group in units.values()}
    if len(depths) != 1 or depths.pop() not in (1, 2):
        raise LayoutError(f"stage {stage} needs one or two units in every branch")
    return units


def make_bank(resistors, stage, sequence):
    members = [res for res in resistors if res.stage == stage]
    if not members:
        raise LayoutError(f"no resistor in stage {stage}")
    kinds = {(res.model, res.length) for res in members}
    if len(kinds) != 1:
        raise LayoutError(f"stage {stage} mixes resistor sizes {sorted(kinds)}")
    model, length = kinds.pop()
    units = stage_units(resistors, stage)
    depth = len(units[0])
    return Bank(stage, model, members[0].width, length, bank_rows(units, depth, sequence))


def make_banks(resistors, sequences=None):
    sequences = sequences or [tuple(range(BRANCHES))] * STAGES
    return [make_bank(resistors, stage, sequences[stage - 1]) for stage in range(1, STAGES + 1)]


# ------------------------------------------------------------------------------
# Placement search
# ------------------------------------------------------------------------------
def bank_ends(bank):
    """x of every low and high end of each branch, relative to the bank centre."""
    low, high = {}, {}
    for row, index, res in bank.units():
        if res is not None:
            x = bank.slot_x(row, index)
            low.setdefault(res.nodes[0], []).append(x)
            high.setdefault(res.nodes[1], []).append(x)
    return low, high


def channel_spans(channel, strap_x, below, above):
    spans = {}
    for net, columns in net_columns(channel).items():
        points = [strap_x[column] for column in columns]
        if below is not None:
            points += below[1].get(net, [])
        if above is not None:
            points += above[0].get(net, [])
        spans[net] = (min(points), max(points))
    return spans


def channel_cost(spans):
    return len(spans) * max(x1 - x0 for x0, x1 in spans.values())


def choose_sequences(resistors, strap_x):
    """Branch sequence of each bank that gives the shortest padded tracks.

    Every track of a channel is padded to its longest one, so the cost of a channel is its
    longest track times its track count. The cost is a chain over the banks, so the best
    sequence of each bank is found by dynamic programming over the permutations.
    """
    sequences = list(itertools.permutations(range(BRANCHES)))
    ends = [{sequence: bank_ends(make_bank(resistors, stage, sequence)) for sequence in sequences}
            for stage in range(1, STAGES + 1)]

    best = {sequence: (channel_cost(channel_spans(0, strap_x, None, ends[0][sequence])), (sequence,))
            for sequence in sequences}
    for stage in range(2, STAGES + 1):
        step = {}
        for sequence in sequences:
            options = []
            for previous, (cost, path) in best.items():
                spans = channel_spans(stage - 1, strap_x, ends[stage - 2][previous], ends[stage - 1][sequence])
                options.append((cost + channel_cost(spans), path + (sequence,)))
            step[sequence] = min(options)
        best = step
    final = [(cost + channel_cost(channel_spans(STAGES, strap_x, ends[-1][sequence], None)), path)
             for sequence, (cost, path) in best.items()]
    return min(final)[1]


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
@dataclass
class Track:
    net: str
    y: float
    x0: float
    x1: float


@dataclass
class Channel:
    index: int
    bottom: float
    top: float
    nets: list
    tracks: list = field(default_factory=list)

    def track(self, net):
        matches = [track for track in self.tracks if track.net == net]
        if not matches:
            raise LayoutError(f"net {net} has no track in channel {self.index}")
        return matches[0]

    @property
    def shields(self):
        return [track for track in self.tracks if track.net == "VSS"]

    @property
    def signals(self):
        return [track for track in self.tracks if track.net != "VSS"]


@dataclass
class Floorplan:
    column_left: list
    column_width: float
    bank_x: float
    width: float
    row_y: list
    row_height: list
    channels: list
    strap_x: list
    height: float
    banks: list


def column_geometry(capacitors, banks_width):
    cap_width = max(cap.width for cap in capacitors)
    column_width = cap_width + CAP_LEFT + CAP_RIGHT + CAP_GAP
    bank_width = banks_width + 2 * BANK_GAP
    column_left = [0.0, column_width, 2 * column_width + bank_width, 3 * column_width + bank_width]
    strap_x = []
    for column, left in enumerate(column_left):
        if column < 2:
            strap_x.append(left + column_width - CAP_GAP / 2 - CAP_RIGHT - STRAP_INSET)
        else:
            strap_x.append(left + CAP_GAP / 2 + CAP_RIGHT + STRAP_INSET)
    return column_left, column_width, 2 * column_width + bank_width / 2, 4 * column_width + bank_width, strap_x


def plan(resistors, capacitors):
    probe = make_banks(resistors)
    banks_width = 2 * max(bank.outer_half_width for bank in probe)
    column_left, column_width, bank_x, width, strap_x = column_geometry(capacitors, banks_width)

    relative = [x - bank_x for x in strap_x]
    sequences = choose_sequences(resistors, relative)
    banks = make_banks(resistors, sequences)
    cap_length = max(cap.length for cap in capacitors)
    row_height = [max(cap_length + 2 * CAP_LEFT, 2 * bank.outer_half_height) for bank in banks]

    # channel heights first, rows between them
    channels, row_y = [], []
    y = 0.0
    for index in range(STAGES + 1):
        nets = channel_nets(index)
        height = TRACK_LOW + (2 * len(nets) + 1) * TRACK_PITCH - TRACK_GAP + TRACK_HIGH
        channels.append(Channel(index, y, y + height, nets))
        y += height
        if index < STAGES:
            row_y.append(y + row_height[index] / 2)
            y += row_height[index]
    floor = Floorplan(column_left, column_width, bank_x, width, row_y, row_height, channels,
                      strap_x, y, banks)
    for channel in channels:
        route_channel(floor, channel)
    return floor


# ------------------------------------------------------------------------------
# Channel routing
# ------------------------------------------------------------------------------
def bank_stubs(floor, bank):
    """Vertical stubs of one bank as (net, x, side) with side 'up' or 'down'."""
    stubs = []
    for row, index, res in bank.units():
        if res is None:
            continue
        x = floor.bank_x + bank.slot_x(row, index)
        stubs.append((res.nodes[1], x, "up"))
        stubs.append((res.nodes[0], x, "down"))
    return stubs


def channel_connections(floor, channel):
    """Points where each net enters a channel: from below, from above, or straight through."""
    below, above, through = {}, {}, {}
    if channel.index > 0:
        for net, x, side in bank_stubs(floor, floor.banks[channel.index - 1]):
            if side == "up":
                below.setdefault(net, []).append(x)
    if channel.index < STAGES:
        for net, x, side in bank_stubs(floor, floor.banks[channel.index]):
            if side == "down":
                above.setdefault(net, []).append(x)
    for net, columns in net_columns(channel.index).items():
        for column in columns:
            through.setdefault(net, []).append(floor.strap_x[column])
    return below, above, through


def crossings(order, spans, below, above, through):
    position = {net: index for index, net in enumerate(order)}
    count = 0
    for net in order:
        for other in order:
            if other == net:
                continue
            x0, x1 = spans[other]
            hits = [x for x in below.get(net, []) if position[other] < position[net]]
            hits += [x for x in above.get(net, []) if position[other] > position[net]]
            hits += through.get(net, [])
            count += sum(1 for x in hits if x0 <= x <= x1)
    return count


def route_channel(floor, channel):
    below, above, through = channel_connections(floor, channel)
    spans = {}
    for net in channel.nets:
        points = below.get(net, []) + above.get(net, []) + through.get(net, [])
        spans[net] = (min(points), max(points))

    def track_y(index):
        return channel.bottom + TRACK_LOW + (2 * index + 1) * TRACK_PITCH

    # Every track is padded to the longest wire of the channel at its outer end, where no
    # other net enters, so the padding adds no crossing.
    def padded(order):
        totals = {}
        for index, net in enumerate(order):
            y = track_y(index)
            vertical = len(below.get(net, [])) * (y - channel.bottom) + len(above.get(net, [])) * (channel.top - y)
            totals[net] = spans[net][1] - spans[net][0] + vertical
        longest = max(totals.values())
        margin = 3 * TRACK_END
        result = {}
        for net, (x0, x1) in spans.items():
            pad = longest - totals[net]
            if (x0 + x1) / 2 < floor.bank_x:
                outer = min(pad, x0 - margin)
                result[net] = (x0 - outer, x1 + pad - outer)
            else:
                outer = min(pad, floor.width - margin - x1)
                result[net] = (x0 - pad + outer, x1 + outer)
        return result, longest

    def score(order):
        extents, longest = padded(order)
        return crossings(order, extents, below, above, through), len(order) * longest, order

    order = min(score(order) for order in itertools.permutations(channel.nets))[2]
    extents, _ = padded(order)
    tracks = [Track(net, track_y(index), extents[net][0] - TRACK_END, extents[net][1] + TRACK_END)
              for index, net in enumerate(order)]

    # shields between and around the tracks, tied at both ends by a metal1 bar
    x0 = min(track.x0 for track in tracks) - 2 * TRACK_END
    x1 = max(track.x1 for track in tracks) + 2 * TRACK_END
    channel.tracks = []
    for index in range(2 * len(order) + 1):
        y = channel.bottom + TRACK_LOW + index * TRACK_PITCH
        if index % 2:
            channel.tracks.append(tracks[index // 2])
        elif channel.index == 0 and index == 0:
            channel.tracks.append(Track("VSS", y, 0.0, floor.width))
        else:
            channel.tracks.append(Track("VSS", y, x0, x1))


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def draw(devices):
    resistors, capacitors = split_devices(devices)
    grid = cap_grid(capacitors)
    check_straps(capacitors, grid)
    floor = plan(resistors, capacitors)
    cell = Cell("ppf3")

    for bank in floor.banks:
        draw_bank(cell, floor, bank)
    for cap in capacitors:
        draw_capacitor(cell, floor, cap, *grid[cap.name])
    draw_jumpers(cell, floor, capacitors, grid)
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


def draw_bank(cell, floor, bank):
    row = bank.stage - 1
    cy = floor.row_y[row]
    above, below = floor.channels[bank.stage], floor.channels[bank.stage - 1]
    params = {"w": bank.width, "l": bank.length, "nx": SLOTS, "guard": 1,
              "viagl": 100, "viagr": 100}
    suffixes = [""] if len(bank.rows) == 1 else [chr(ord("a") + index) for index in range(len(bank.rows))]
    for index, suffix in enumerate(suffixes):
        cell.instances.append(Instance(f"XB{bank.stage}{suffix}", bank.model, params,
                                       floor.bank_x + bank.row_x(index), cy + bank.row_y(index)))

    # Wires leave a bank upward on metal1 and downward on metal3, so the stubs of two banks
    # never meet in the channel between them. A unit of a folded bank that faces the other
    # row crosses it on metal3 over a dummy.
    for unit_row, index, res in bank.units():
        x = floor.bank_x + bank.slot_x(unit_row, index)
        y = cy + bank.row_y(unit_row)
        if res is None:
            draw_dummy_ties(cell, bank, x, y)
            continue
        low_net, high_net = res.nodes[:2]

        # output end up
        top = above.track(high_net).y
        if unit_row == len(bank.rows) - 1:
            stub(cell, "metal1", x, y + bank.body_half + RES_PAD_LOW, top + VIA)
            via(cell, "via1", x, top)
        else:
            pad = y + bank.body_half + RES_PAD_HIGH - VIA
            via(cell, "via1", x, pad)
            via(cell, "via2", x, pad)
            stub(cell, "metal3", x, pad, top + VIA)
            via(cell, "via2", x, top)

        # input end down on metal3
        bottom = below.track(low_net).y
        pad = y - bank.body_half - RES_PAD_HIGH
        via(cell, "via1", x, pad)
        via(cell, "via2", x, pad)
        stub(cell, "metal3", x, pad + VIA, bottom)
        via(cell, "via2", x, bottom)

    # rings of a folded bank joined on local interconnect
    for index in range(len(bank.rows) - 1):
        gap_low = cy + bank.row_y(index) + bank.ring_half_height + RING_HALF
        gap_high = cy + bank.row_y(index + 1) - bank.ring_half_height - RING_HALF
        reach = bank.ring_half_width - bank.pitch / 2
        cell.paint("locali", floor.bank_x - reach, gap_low - RING_HALF, floor.bank_x + reach,
                   gap_high + RING_HALF)

    # guard ring sides to the nearest shield of each channel
    for side in (-1, 1):
        top_row, bottom_row = len(bank.rows) - 1, 0
        x = floor.bank_x + bank.row_x(top_row) + side * bank.ring_half_width
        ring_top = cy + bank.row_y(top_row) + bank.ring_half_height
        shield = above.shields[0].y
        stub(cell, "metal1", x, ring_top - 2 * VIA, shield + VIA)
        via(cell, "via1", x, shield)

        x = floor.bank_x + bank.row_x(bottom_row) + side * bank.ring_half_width
        ring_low = cy + bank.row_y(bottom_row) - bank.ring_half_height + VIA
        shield = below.shields[-1].y
        via(cell, "via1", x, ring_low)
        via(cell, "via2", x, ring_low)
        stub(cell, "metal3", x, ring_low + VIA, shield)
        via(cell, "via2", x, shield)


def draw_dummy_ties(cell, bank, x, y):
    """Both heads of a dummy to the guard ring on local interconnect."""
    head = bank.body_half + RES_HEAD
    ring = bank.ring_half_height
    for sign in (-1, 1):
        inner, outer = y + sign * (head - 0.3), y + sign * ring
        cell.paint("locali", x - TIE_SPAN / 2, min(inner, outer), x + TIE_SPAN / 2, max(inner, outer))


def cap_origin(floor, cap, column):
    """Centre of a capacitor, which hugs the side of its column that faces the banks."""
    left = floor.column_left[column]
    plate_half = cap_half_width(cap.width)
    if column >= 2:
        return left + CAP_GAP / 2 + plate_half
    return left + floor.column_width - CAP_GAP / 2 - plate_half


def draw_capacitor(cell, floor, cap, column, row):
    cy = floor.row_y[row]
    params = {"w": cap.width, "l": cap.length}
    cell.instances.append(Instance(cap.name, "sky130_fd_pr__cap_mim_m3_1", params,
                                   cap_origin(floor, cap, column), cy, column >= 2))

    x = floor.strap_x[column]
    plate_top = cy + cap.length / 2 - TOP_INSET
    plate_bottom = cy - cap.length / 2 - CAP_LEFT
    above, below = floor.channels[row + 1], floor.channels[row]

    # top plate up through metal4 and a landing via
    landing = cy + cap.length / 2 + CAPM_SPACE
    cell.paint("metal4", x - TOP_STRAP / 2, plate_top - 2 * OVERLAP, x + TOP_STRAP / 2, landing + LANDING)
    via(cell, "via3", x, landing, LANDING)
    stub(cell, "metal3", x, landing, floor.height if row == STAGES - 1 else above.top)
    via(cell, "via2", x, above.track(cap.top).y)

    # bottom plate down on metal3, unless a jumper joins it to the strapped plate of its input
    if row == 0 and column not in net_columns(0)[cap.bottom]:
        return
    stub(cell, "metal3", x, 0.0 if row == 0 else below.top, plate_bottom + OVERLAP)
    via(cell, "via2", x, below.track(cap.bottom).y)


def draw_jumpers(cell, floor, capacitors, grid):
    """Bottom plates of the two first-stage capacitors on each input, joined on metal3."""
    first = {grid[cap.name][0]: cap for cap in capacitors if grid[cap.name][1] == 0}
    for group in input_columns().values():
        left, right = sorted(group)
        x0 = cap_origin(floor, first[left], left) + cap_half_width(first[left].width)
        x1 = cap_origin(floor, first[right], right) - cap_half_width(first[right].width)
        cy = floor.row_y[0]
        cell.paint("metal3", x0 - JUMPER_OVERLAP, cy - JUMPER / 2, x1 + JUMPER_OVERLAP, cy + JUMPER / 2)


def draw_tracks(cell, floor):
    for channel in floor.channels:
        for track in channel.tracks:
            cell.paint("metal2", track.x0, track.y, track.x1, track.y + TRACK_WIDTH)
        shields = channel.shields
        for x in (shields[1].x0 + TRACK_END, shields[1].x1 - TRACK_END):
            stub(cell, "metal1", x, shields[0].y, shields[-1].y + VIA)
            for shield in shields:
                via(cell, "via1", x, shield.y)


def draw_fences(cell, floor):
    """Grounded metal3 and metal4 walls between the two capacitor columns of each side.

    The first row needs none, because both plates there share a bottom net and a jumper.
    """
    for x in (floor.column_width, floor.width - floor.column_width):
        for row in range(1, STAGES):
            low = floor.channels[row].shields[-1].y
            high = floor.channels[row + 1].shields[0].y
            for layer in ("metal3", "metal4"):
                cell.paint(layer, x - FENCE / 2, low, x + FENCE / 2, high + TRACK_WIDTH)
            for y in (low, high):
                via(cell, "via2", x, y)
                via(cell, "via3", x, y)


def draw_ports(cell, floor, capacitors, grid):
    edge = {}
    for cap in sorted(capacitors, key=lambda item: grid[item.name]):
        column, row = grid[cap.name]
        if row == 0 and column in net_columns(0)[cap.bottom]:
            edge.setdefault(cap.bottom, Rect("metal3", floor.strap_x[column] - STUB_WIDTH / 2, 0.0,
                                             floor.strap_x[column] + STUB_WIDTH / 2, VIA))
        if row == STAGES - 1:
            edge.setdefault(cap.top, Rect("metal3", floor.strap_x[column] - STUB_WIDTH / 2,
                                          snap(floor.height - VIA),
                                          floor.strap_x[column] + STUB_WIDTH / 2, snap(floor.height)))
    vss_y = floor.channels[0].shields[0].y
    edge["VSS"] = Rect("metal2", 0.0, snap(vss_y), VIA, snap(vss_y + TRACK_WIDTH))
    for index, port in enumerate(netlist.PORTS, 1):
        if port not in edge:
            raise LayoutError(f"port {port} reaches no edge")
        cell.labels.append(Label(port, edge[port].layer, edge[port], index))
