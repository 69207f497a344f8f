from dataclasses import dataclass, field

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
}

# RULES (nm)
CONTACT = 170            # licon and mcon
VIA = 150
STUB_PITCH = 360         # li1 stubs side by side, mcons on one track 190 apart
CONTACT_TO_GATE = 140    # stub centre to gate edge, 55 spacing and half a contact
END_DIFF = 250           # diffusion beyond the last gate
CONTACT_IN_DIFF = 60
CONTACT_STEP = 340
POLY_PAST_DIFF = 130
PAD_PITCH = 480          # two minimum poly pads side by side
OPEN_REGION = 350
LVT_EDGE = 180
LVT_TO_GATE = 430        # lvtn edge to a standard-Vt gate along the diffusion
PAD_LOW = 250            # poly contact above the diffusion
PAD_TOP = 500
TAP_HEIGHT = 410
TAP_GAP = 340
TRACK_WIDTH = 260
TRACK_PITCH = 400
TRACK_END = 160
TRACK_GAP = 300
COLUMN_PITCH = 400
COLUMN_WIDTH = 260
GUARD = 2                # free columns on each side of a quiet net's column
SEGMENT_GAP = 2000
ROW_CLEARANCE = 1700     # diffusion top to the next row's tap, so wells stay 1.27 um apart
WELL_EDGE = 180
IMPLANT_EDGE = 125


def nm(value_um):
    return int(round(value_um * 1000))


def snap(value):
    """Nearest multiple of 5 nm, the manufacturing grid."""
    return 5 * int(round(value / 5))


@dataclass
class Gate:
    device: str
    net: str
    kind: str
    length: int
    x0: int = 0
    tied: int = None         # end region that the gate is tied to in li1, as a dummy's gate is

    @property
    def centre(self):
        return self.x0 + self.length // 2


@dataclass
class Stack:
    """One diffusion strip: nets of the regions, and the gates between them."""
    regions: list
    gates: list
    width: int
    x0: int = 0
    x1: int = 0
    stubs: list = field(default_factory=list)   # (x, net, region or gate index, is_gate)


@dataclass
class Segment:
    polarity: str            # "n" or "p"
    bulk: str
    stacks: list
    margin: int = 0          # tap and rail drawn this far past the devices, room for a riser
    tap: bool = True         # without a tap, the well joins the segment on its left
    x0: int = 0
    x1: int = 0


@dataclass
class Row:
    segments: list
    axis: tuple = None       # (segment, first stack, last stack) centred on x = 0
    base: int = 0            # bottom of the tap strips
    diff_bottom: int = 0
    pad_top: int = 0
    tracks: dict = field(default_factory=dict)   # net -> list of (track, x0, x1)
    track_count: int = 0
    channel_base: int = 0
    channel_top: int = 0


def stack_from_spec(spec, sizes):
    """spec alternates region nets and (device, gate net) pairs, beginning and ending with a region."""
    regions = spec[0::2]
    gates = []
    widths = set()
    for device, net in spec[1::2]:
        kind, w, l, fingers = sizes[device]
        gates.append(Gate(device, net, kind, nm(l)))
        widths.add(nm(w / fingers))
    if len(widths) != 1:
        raise ValueError(f"one width per stack: {spec}")
    return Stack(list(regions), gates, widths.pop())


def contact_offset(length):
    return max(CONTACT_TO_GATE, STUB_PITCH - length // 2)


def is_lvt(gate):
    return gate.kind.endswith("_lvt")


def all_lvt(segment):
    """An all-LVT segment, such as the input pair with its dummies, gets one lvtn shape."""
    return all(is_lvt(gate) for stack in segment.stacks for gate in stack.gates)


# PLACEMENT

def place_stack(stack, x, contacted):
    """Lay the regions and gates of a stack out from x; returns the right edge of the diffusion."""
    stack.x0 = x
    stack.stubs = []
    gates = stack.gates
    first = contact_offset(gates[0].length)
    left = max(first + CONTACT // 2 + CONTACT_IN_DIFF, END_DIFF)
    cursor = x + left
    stack.stubs.append((cursor - first, stack.regions[0], 0, False))
    for index, gate in enumerate(gates):
        gate.x0 = cursor
        stack.stubs.append((gate.centre, gate.net, index, True))
        cursor += gate.length
        region = index + 1
        if region == len(gates):
            offset = contact_offset(gate.length)
            stack.stubs.append((cursor + offset, stack.regions[region], region, False))
            cursor += max(offset + CONTACT // 2 + CONTACT_IN_DIFF, END_DIFF)
        elif contacted[region]:
            offset = contact_offset(gate.length)
            stack.stubs.append((cursor + offset, stack.regions[region], region, False))
            cursor += offset + contact_offset(gates[region].length)
        else:
            following = gates[region]
            width = max(OPEN_REGION, PAD_PITCH - (gate.length + following.length) // 2)
            if is_lvt(gate) != is_lvt(following):
                width = max(width, LVT_EDGE + LVT_TO_GATE)
            cursor += width
    stack.x1 = cursor
    if stack.regions[0] == gates[0].net:
        gates[0].tied = 0
    elif stack.regions[-1] == gates[-1].net:
        gates[-1].tied = len(gates)
    return cursor


def region_contacts(rows):
    """A region needs a contact unless its net appears nowhere else (a node inside a series stack)."""
    uses = {}
    for row in rows:
        for segment in row.segments:
            for stack in segment.stacks:
                for net in stack.regions:
                    uses[net] = uses.get(net, 0) + 1
                for gate in stack.gates:
                    uses[gate.net] = uses.get(gate.net, 0) + 2
    result = {}
    for row in rows:
        for segment in row.segments:
            for stack in segment.stacks:
                flags = [True] * len(stack.regions)
                for index in range(1, len(stack.regions) - 1):
                    flags[index] = uses[stack.regions[index]] > 1
                result[id(stack)] = flags
    return result


def place_rows(rows, stack_gap=270):
    contacts = region_contacts(rows)
    for row in rows:
        x = 0
        for number, segment in enumerate(row.segments):
            if number:
                x += SEGMENT_GAP
            segment.x0 = x
            x += segment.margin
            for index, stack in enumerate(segment.stacks):
                if index:
                    x += stack_gap
                x = place_stack(stack, x, contacts[id(stack)])
            x += segment.margin
            segment.x1 = x
        if row.axis is not None:
            segment_index, first, last = row.axis
            segment = row.segments[segment_index]
            centre = (segment.stacks[first].x0 + segment.stacks[last].x1) // 2
        else:
            centre = x // 2
        shift = -centre
        shift -= shift % 5
        for segment in row.segments:
            segment.x0 += shift
            segment.x1 += shift
            for stack in segment.stacks:
                stack.x0 += shift
                stack.x1 += shift
                for gate in stack.gates:
                    gate.x0 += shift
                stack.stubs = [(sx + shift, net, i, g) for sx, net, i, g in stack.stubs]


def up_stubs(row):
    """li1 stubs that rise into the row's channel: every gate, and regions off the bulk net."""
    stubs = []
    for segment in row.segments:
        for stack in segment.stacks:
            for x, net, index, is_gate in stack.stubs:
                if is_gate and stack.gates[index].tied is not None:
                    continue
                if is_gate or net != segment.bulk:
                    stubs.append((x, net, stack, index, is_gate))
    return stubs


def rails(rows):
    """(row index, net, x0, x1) of the met1 rail over each segment's tap."""
    return [(r, segment.bulk, segment.x0, segment.x1)
            for r, row in enumerate(rows) for segment in row.segments if segment.tap]


# COLUMNS AND TRACKS

class Columns:
    def __init__(self):
        self.used = {}     # column -> list of (low level, high level)
        self.guards = {}   # columns kept clear beside quiet nets, which may touch at the end levels

    def free(self, column, low, high):
        return (all(high < a or low > b for a, b in self.used.get(column, []))
                and all(high <= a or low >= b for a, b in self.guards.get(column, [])))

    def clear(self, column, low, high):
        return all(high <= a or low >= b for a, b in self.used.get(column, []) + self.guards.get(column, []))

    def take(self, column, low, high):
        self.used.setdefault(column, []).append((low, high))

    def guard(self, column, low, high):
        self.guards.setdefault(column, []).append((low, high))


def nearest_column(columns, target, low, high, allowed=None, mirror=False, guard=False):
    start = int(round(target / COLUMN_PITCH))
    for step in range(0, 400):
        for column in ((start + step, start - step) if step else (start,)):
            if allowed and not allowed[0] <= column * COLUMN_PITCH <= allowed[1]:
                continue
            if mirror and column == 0:
                continue
            if not columns.free(column, low, high):
                continue
            if mirror and not columns.free(-column, low, high):
                continue
            if guard:
                near = [c for step in range(1, GUARD + 1)
                        for c in (column - step, column + step, -column - step, -column + step)]
                if not all(columns.clear(c, low, high) for c in near if c not in (column, -column)):
                    continue
            return column
    raise RuntimeError("no free met2 column")


def plan_wiring(rows, pairs, quiet=(), centre=(), fixed=None):
    """Choose met2 columns for nets that join several rows, then fill each channel with tracks."""
    presence = {}     # net -> {row: [x]}
    for r, row in enumerate(rows):
        for x, net, *_ in up_stubs(row):
            presence.setdefault(net, {}).setdefault(r, []).append(x)
    rail_list = rails(rows)
    rail_nets = {}
    for r, net, x0, x1 in rail_list:
        rail_nets.setdefault(net, []).append((r, x0, x1))

    partner = {}
    for a, b in pairs:
        partner[a] = b
        partner[b] = a

    nets = sorted(set(presence) | set(rail_nets))
    verticals = {}    # net -> [column, low level, high level]
    risers = []       # (net, row, column)
    columns = Columns()

    def levels(net):
        found = [2 * r + 1 for r in presence.get(net, {})]
        found += [2 * r for r, _, _ in rail_nets.get(net, [])]
        return min(found), max(found)

    def pieces(net):
        return len(presence.get(net, {})) + len(rail_nets.get(net, []))

    def target(net):
        xs = [x for group in presence.get(net, {}).values() for x in group]
        spans = rail_nets.get(net, [])
        if spans:
            low = max(x0 for _, x0, _ in spans)
            high = min(x1 for _, _, x1 in spans)
            if low + 600 < high:
                return (low + high) / 2
            xs += [(x0 + x1) / 2 for _, x0, x1 in spans]
        return sum(xs) / len(xs)

    done = set()
    for net, column in (fixed or {}).items():
        low, high = levels(net)
        columns.take(column, low, high)
        verticals[net] = [column, low, high]
        done.add(net)
    for net in centre:
        low, high = levels(net)
        columns.take(0, low, high)
        for step in range(1, GUARD + 1):
            columns.guard(-step, low, high)
            columns.guard(step, low, high)
        verticals[net] = [0, low, high]
        done.add(net)
    for net in sorted(nets, key=lambda n: (n not in partner, n not in quiet, -pieces(n), n)):
        if net in done or pieces(net) < 2:
            continue
        if net in partner:
            other = partner[net]
            low = min(levels(net)[0], levels(other)[0])
            high = max(levels(net)[1], levels(other)[1])
            goal = (target(net) - target(other)) / 2
            column = nearest_column(columns, goal, low, high, mirror=True, guard=net in quiet)
            if goal < 0 < column or goal > 0 > column:
                column = -column
            for name, col in ((net, column), (other, -column)):
                columns.take(col, low, high)
                if name in quiet:
                    for step in range(1, GUARD + 1):
                        columns.guard(col - step, low, high)
                        columns.guard(col + step, low, high)
                verticals[name] = [col, low, high]
                done.add(name)
        else:
            low, high = levels(net)
            column = nearest_column(columns, target(net), low, high)
            columns.take(column, low, high)
            verticals[net] = [column, low, high]
            done.add(net)

    direct = {}
    for net, (column, low, high) in verticals.items():
        x = column * COLUMN_PITCH
        for r, x0, x1 in rail_nets.get(net, []):
            if x0 + 300 <= x <= x1 - 300:
                direct.setdefault(net, set()).add(r)
            else:
                riser = nearest_column(columns, x, 2 * r, 2 * r + 1, allowed=(x0 + 300, x1 - 300))
                columns.take(riser, 2 * r, 2 * r + 1)
                risers.append((net, r, riser))
                presence.setdefault(net, {}).setdefault(r, []).append(riser * COLUMN_PITCH)

    crossings = {}
    for r, row in enumerate(rows):
        spans = {}
        for net, by_row in presence.items():
            if r not in by_row:
                continue
            xs = list(by_row[r])
            if net in verticals:
                xs.append(verticals[net][0] * COLUMN_PITCH)
            x0 = min(xs) - TRACK_END
            x1 = max(xs) + TRACK_END
            if x1 - x0 < 420:
                middle = (x0 + x1) // 2
                x0, x1 = middle - 210, middle + 210
            spans[net] = (x0, x1)
        row.tracks = pack_tracks(spans, partner, quiet, crossings)
        row.track_count = 1 + max([t for group in row.tracks.values() for t, _, _ in group], default=0)
    return verticals, direct, risers, presence


def pack_tracks(spans, partner, quiet, crossings):
    """Left-edge packing; the two nets of a pair share a track, so their wiring mirrors."""
    def apart(a, b):
        return spans[a][1] + TRACK_GAP <= spans[b][0] or spans[b][1] + TRACK_GAP <= spans[a][0]

    items = []
    seen = set()
    for net in sorted(spans, key=lambda n: spans[n][0]):
        if net in seen:
            continue
        other = partner.get(net)
        left = spans[net][0]
        if other in spans:
            seen.add(other)
            if apart(net, other):
                items.append((0, left, [net, other]))
            else:
                # A crossing pair, as in the second row of a cross-quad, takes two tracks. Which
                # net lies lower alternates from row to row, so both see the same neighbours.
                key = tuple(sorted((net, other)))
                lower, upper = key if crossings.get(key, 0) % 2 == 0 else key[::-1]
                crossings[key] = crossings.get(key, 0) + 1
                items.append((0, left, [lower]))
                items.append((0, left + 1, [upper]))
        else:
            items.append((1, left, [net]))
        seen.add(net)
    items.sort(key=lambda item: item[:2])

    occupied = []
    result = {}

    def overlaps(span, other):
        return not (span[1] + TRACK_GAP <= other[0] or span[0] >= other[1] + TRACK_GAP)

    def fits(net, track):
        span = spans[net]
        for a, b, owner in occupied[track]:
            if overlaps(span, (a, b)):
                return False
        for near in (track - 1, track + 1):
            if near < 0 or near >= len(occupied):
                continue
            for a, b, owner in occupied[near]:
                if owner in (partner.get(net), net):
                    continue
                if (net in quiet or owner in quiet) and overlaps(span, (a, b)):
                    return False
        return True

    for _, _, group in items:
        track = 0
        while True:
            while len(occupied) <= track + 1:
                occupied.append([])
            if all(fits(n, track) for n in group):
                break
            track += 1
        for n in group:
            occupied[track].append((*spans[n], n))
            result[n] = [(track, *spans[n])]
    return result


def stack_rows(rows):
    y = 0
    for row in rows:
        row.base = y
        row.diff_bottom = y + TAP_HEIGHT + TAP_GAP
        tops = [row.diff_bottom + stack.width for segment in row.segments for stack in segment.stacks]
        row.pad_top = max(tops) + PAD_TOP
        row.channel_base = row.pad_top + 300
        row.channel_top = row.channel_base + max(row.track_count - 1, 0) * TRACK_PITCH + TRACK_WIDTH // 2 + 300
        y = max(row.channel_top, max(tops) + ROW_CLEARANCE)


def track_y(row, track):
    return row.channel_base + track * TRACK_PITCH


# DRAWING

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x - half + size, y - half + size)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(x, y)))


def contact_rows(bottom, top):
    """Centres of contacts in a span, edges CONTACT_IN_DIFF inside."""
    room = top - bottom - 2 * CONTACT_IN_DIFF
    count = max(1, (room - CONTACT) // CONTACT_STEP + 1)
    used = (count - 1) * CONTACT_STEP
    first = snap((bottom + top) / 2 - used / 2)
    return [first + i * CONTACT_STEP for i in range(count)]


def draw_stack(canvas, row, segment, stack, track_of):
    bottom = row.diff_bottom
    top = bottom + stack.width
    canvas.box("diff", stack.x0, bottom, stack.x1, top)
    contacts = contact_rows(bottom, top)

    for gate in stack.gates:
        x0, x1 = gate.x0, gate.x0 + gate.length
        middle = gate.centre
        canvas.box("poly", x0, bottom - POLY_PAST_DIFF, x1, top + PAD_TOP)
        if gate.length < 270:
            canvas.box("poly", middle - 135, top + PAD_LOW - 80, middle + 135, top + PAD_TOP)
        canvas.box("licon", middle - 85, top + PAD_LOW, middle + 85, top + PAD_LOW + CONTACT)
        canvas.box("npc", min(x0, middle - 185), top + PAD_LOW - 100, max(x1, middle + 185),
                   top + PAD_LOW + CONTACT + 100)
        if is_lvt(gate) and not all_lvt(segment):
            canvas.box("lvtn", x0 - LVT_EDGE, bottom - LVT_EDGE, x1 + LVT_EDGE, top + LVT_EDGE)

    pad_low, pad_high = top + PAD_LOW - 80, top + PAD_LOW + CONTACT + 80
    tied_regions = {gate.tied: gate for gate in stack.gates if gate.tied is not None}
    region_x = {index: x for x, net, index, is_gate in stack.stubs if not is_gate}
    for x, net, index, is_gate in stack.stubs:
        if is_gate and stack.gates[index].tied is not None:
            canvas.box("li", min(x, region_x[stack.gates[index].tied]) - 85, pad_low,
                       max(x, region_x[stack.gates[index].tied]) + 85, pad_high)
            continue
        if is_gate:
            y0 = top + PAD_LOW - 80
            y1 = track_of(net, x)
        else:
            for y in contacts:
                canvas.square("licon", x, y, CONTACT)
            if net == segment.bulk:
                y0 = row.base + TAP_HEIGHT - 40
                y1 = pad_high if index in tied_regions else contacts[-1] + CONTACT // 2 + 80
            else:
                y0 = contacts[0] - CONTACT // 2 - 80
                y1 = track_of(net, x)
        if y1 is not None:
            canvas.box("li", x - 85, y0, x + 85, y1)


def draw_tap(canvas, row, segment):
    y0 = row.base
    x0, x1 = segment.x0, segment.x1
    canvas.box("tap", x0, y0, x1, y0 + TAP_HEIGHT)
    y = y0 + TAP_HEIGHT // 2
    count = (x1 - x0 - 240 - CONTACT) // CONTACT_STEP + 1
    start = snap((x0 + x1) / 2 - (count - 1) * CONTACT_STEP / 2)
    for i in range(count):
        canvas.square("licon", start + i * CONTACT_STEP, y, CONTACT)
    canvas.box("li", x0 + 40, y - 165, x1 - 40, y + 165)
    count = (x1 - x0 - 240 - CONTACT) // 360 + 1
    start = snap((x0 + x1) / 2 - (count - 1) * 360 / 2)
    for i in range(count):
        canvas.square("mcon", start + i * 360, y, CONTACT)
    canvas.box("met1", x0 + 20, y - 185, x1 - 20, y + 185)
    draw_implants(canvas, row, segment)
    return y


def draw_implants(canvas, row, segment):
    y0 = row.base
    x0, x1 = segment.x0, segment.x1
    middle = y0 + TAP_HEIGHT + TAP_GAP // 2
    tap_implant, diff_implant = ("psdm", "nsdm") if segment.polarity == "n" else ("nsdm", "psdm")
    diff_top = row.diff_bottom + max(stack.width for stack in segment.stacks)
    if segment.tap:
        canvas.box(tap_implant, x0 - IMPLANT_EDGE, y0 - IMPLANT_EDGE, x1 + IMPLANT_EDGE, middle)
    canvas.box(diff_implant, x0 - IMPLANT_EDGE, middle, x1 + IMPLANT_EDGE, diff_top + IMPLANT_EDGE)


def draw(rows, pairs, ports, name, quiet=(), centre=(), fixed=None):
    place_rows(rows)
    verticals, direct, risers, presence = plan_wiring(rows, pairs, quiet, centre, fixed)
    stack_rows(rows)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)

    wells = []
    lvt = []
    rail_y = {}
    for r, row in enumerate(rows):
        def track_of(net, x, row=row):
            for track, x0, x1 in row.tracks.get(net, []):
                if x0 <= x <= x1:
                    return track_y(row, track) + CONTACT // 2
            return None

        for number, segment in enumerate(row.segments):
            if segment.tap:
                rail_y[(r, segment.bulk)] = draw_tap(canvas, row, segment)
            else:
                draw_implants(canvas, row, segment)
            diff_top = row.diff_bottom + max(stack.width for stack in segment.stacks)
            for stack in segment.stacks:
                draw_stack(canvas, row, segment, stack, track_of)
            if segment.polarity == "p":
                left = segment.x0 if segment.tap else row.segments[number - 1].x1
                wells.append([segment.bulk, left - WELL_EDGE, row.base - WELL_EDGE,
                              segment.x1 + WELL_EDGE, diff_top + WELL_EDGE])
                if all_lvt(segment):
                    lvt.append([segment.x0 - LVT_EDGE, row.diff_bottom - LVT_EDGE,
                                segment.x1 + LVT_EDGE, diff_top + LVT_EDGE])

        # tracks and stub contacts
        for net, group in row.tracks.items():
            for track, x0, x1 in group:
                y = track_y(row, track)
                canvas.box("met1", x0, y - TRACK_WIDTH // 2, x1, y + TRACK_WIDTH // 2)
        for x, net, stack, index, is_gate in up_stubs(row):
            y = track_of(net, x)
            canvas.square("mcon", x, y - CONTACT // 2, CONTACT)

    # met2 columns and rail risers
    for net, (column, low, high) in verticals.items():
        x = column * COLUMN_PITCH
        ys = []
        for r, row in enumerate(rows):
            if r in presence.get(net, {}):
                for track, x0, x1 in row.tracks[net]:
                    if x0 <= x <= x1:
                        ys.append(track_y(row, track))
            if r in direct.get(net, set()):
                ys.append(rail_y[(r, net)])
        for y in ys:
            canvas.square("via", x, y, VIA)
        canvas.box("met2", x - COLUMN_WIDTH // 2, min(ys) - 200, x + COLUMN_WIDTH // 2, max(ys) + 200)
    for net, r, column in risers:
        x = column * COLUMN_PITCH
        row = rows[r]
        y_rail = rail_y[(r, net)]
        y_track = None
        for track, x0, x1 in row.tracks[net]:
            if x0 <= x <= x1:
                y_track = track_y(row, track)
        canvas.square("via", x, y_rail, VIA)
        canvas.square("via", x, y_track, VIA)
        canvas.box("met2", x - COLUMN_WIDTH // 2, y_rail - 200, x + COLUMN_WIDTH // 2, y_track + 200)

    # wells of one net that come close are drawn as one
    merged = True
    while merged:
        merged = False
        for i in range(len(wells)):
            for j in range(i + 1, len(wells)):
                a, b = wells[i], wells[j]
                if a[0] != b[0]:
                    continue
                gap_x = max(a[1], b[1]) - min(a[3], b[3])
                gap_y = max(a[2], b[2]) - min(a[4], b[4])
                if max(gap_x, gap_y) < 1500:
                    wells[i] = [a[0], min(a[1], b[1]), min(a[2], b[2]), max(a[3], b[3]), max(a[4], b[4])]
                    del wells[j]
                    merged = True
                    break
            if merged:
                break
    for _, *corners in wells:
        canvas.box("nwell", *corners)
    if lvt:
        canvas.box("lvtn", min(b[0] for b in lvt), min(b[1] for b in lvt),
                   max(b[2] for b in lvt), max(b[3] for b in lvt))

    # npc pieces closer than its spacing are merged
    npc = db.Region(cell.begin_shapes_rec(canvas.index["npc"]))
    npc = npc.sized(140).sized(-140)
    cell.shapes(canvas.index["npc"]).clear()
    cell.shapes(canvas.index["npc"]).insert(npc)

    # labels on met1
    for port in ports:
        spot = None
        for r, row in enumerate(rows):
            for track, x0, x1 in row.tracks.get(port, []):
                spot = ((x0 + x1) // 2, track_y(row, track))
            for segment in row.segments:
                if segment.bulk == port and spot is None:
                    spot = ((segment.x0 + segment.x1) // 2, rail_y[(r, port)])
        if spot is None:
            raise RuntimeError(f"port {port} has no met1")
        canvas.label("met1_label", port, *spot)

    return layout, cell
