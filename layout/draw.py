from dataclasses import dataclass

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
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "capm": (89, 44),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met1_pin": (68, 16),
    "met2_pin": (69, 16),
    "met3_pin": (70, 16),
    "met4_pin": (71, 16),
    "boundary": (235, 4),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
}

# RULES (nm)
CONTACT = 170            # licon and mcon
VIA = 150
CONTACT_STEP = 340
CONTACT_IN_DIFF = 60
END_DIFF = 250           # diffusion beyond the last gate
STUB_PITCH = 360         # region contact to the neighbouring gate pad, li side by side
CONTACT_TO_GATE = 140
OPEN_REGION = 350        # uncontacted node inside a series stack
PAD_PITCH = 480          # two minimum poly pads side by side
POLY_PAST_DIFF = 130
PAD_LOW = 250            # poly contact this far outside the diffusion
PAD_TOP = 500
TAP_HEIGHT = 410
LVT_EDGE = 180
IMPLANT_EDGE = 125
WELL_EDGE = 180


def snap(value):
    """Nearest multiple of 5 nm, the manufacturing grid."""
    return 5 * int(round(value / 5))


def contact_offset(length):
    return max(CONTACT_TO_GATE, STUB_PITCH - length // 2)


@dataclass
class Device:
    regions: list            # x of each region's contacts, None where the region is not contacted
    gates: list              # (x0, x1) of each gate
    bottom: int
    top: int
    pads: list               # (x, y) of each gate's poly contact, or None

    def gate_x(self, index):
        return (self.gates[index][0] + self.gates[index][1]) // 2


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.fingers = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x - half + size, y - half + size)

    def label(self, net, x, y, layer="met1"):
        self.cell.shapes(self.index[layer + "_label"]).insert(db.Text(net, db.Trans(x, y)))

    def pin(self, net, layer, x0, y0, x1, y1):
        """Pin shape and its label on a metal layer."""
        self.box(layer + "_pin", x0, y0, x1, y1)
        self.label(net, (x0 + x1) // 2, (y0 + y1) // 2, layer)

    def close_gaps(self, layer, gap, keep_out=None):
        """Merge pieces of a layer closer than its spacing rule; keep_out is a layer it must not grow into."""
        region = db.Region(self.cell.shapes(self.index[layer])).merged()
        grown = region.sized(gap // 2).sized(-(gap // 2))
        if keep_out is not None:
            other = db.Region(self.cell.shapes(self.index[keep_out])).merged()
            grown = (grown - other) | region
        shapes = self.cell.shapes(self.index[layer])
        shapes.clear()
        shapes.insert(grown.merged())

    def write(self, path):
        self.close_gaps("npc", 280)
        self.close_gaps("lvtn", 380)
        self.close_gaps("nsdm", 380, "psdm")
        self.close_gaps("psdm", 380, "nsdm")
        self.layout.write(path)


def contact_rows(bottom, top):
    room = top - bottom - 2 * CONTACT_IN_DIFF
    count = max(1, (room - CONTACT) // CONTACT_STEP + 1)
    used = (count - 1) * CONTACT_STEP
    first = snap((bottom + top) / 2 - used / 2)
    return [first + i * CONTACT_STEP for i in range(count)]


def poly_pad(canvas, x0, x1, edge, side):
    """Poly contact beyond a diffusion edge; side is +1 above it, -1 below it."""
    middle = (x0 + x1) // 2

    def band(left, right, a, b):
        canvas.box(layer, left, edge + side * a, right, edge + side * b)

    layer = "poly"
    if x1 - x0 < 270:
        band(x0, x1, 0, PAD_TOP)
        band(middle - 135, middle + 135, PAD_LOW - 80, PAD_TOP)
        npc_x0, npc_x1 = min(x0, middle - 185), max(x1, middle + 185)
    else:
        band(middle - 135, middle + 135, 0, PAD_TOP)
        npc_x0, npc_x1 = middle - 185, middle + 185
    layer = "licon"
    band(middle - 85, middle + 85, PAD_LOW, PAD_LOW + CONTACT)
    layer = "npc"
    band(npc_x0, npc_x1, PAD_LOW - 100, PAD_LOW + CONTACT + 100)
    layer = "li"
    band(middle - 85, middle + 85, PAD_LOW - 80, PAD_LOW + CONTACT + 80)
    return middle, edge + side * (PAD_LOW + CONTACT // 2)


def gap_pad(canvas, x, y):
    """Poly contact centred on (x, y) on a gate that crosses a gap between two diffusions."""
    canvas.box("poly", x - 135, y - 165, x + 135, y + 165)
    canvas.square("licon", x, y, CONTACT)
    canvas.box("npc", x - 185, y - 185, x + 185, y + 185)
    canvas.box("li", x - 85, y - 165, x + 85, y + 165)


def transistor(canvas, kind, x, y, width, gates, regions, pads="top"):
    """One diffusion strip from x, bottom at y: gates are (device, length), regions the nets between
    them (None for a node inside a series stack, "-" for one as wide as a contacted region), pads
    "top", "bottom" or None for each gate."""
    if isinstance(pads, str) or pads is None:
        pads = [pads] * len(gates)
    top = y + width
    xs = []
    spans = []
    cursor = x
    for index, (device, length) in enumerate(gates):
        canvas.fingers[device] = canvas.fingers.get(device, 0) + 1
        if index == 0:
            offset = contact_offset(length)
            cursor += max(offset + CONTACT // 2 + CONTACT_IN_DIFF, END_DIFF)
            xs.append(cursor - offset)
        spans.append((cursor, cursor + length))
        cursor += length
        if index + 1 == len(gates):
            offset = contact_offset(length)
            xs.append(cursor + offset)
            cursor += max(offset + CONTACT // 2 + CONTACT_IN_DIFF, END_DIFF)
        elif regions[index + 1] == "-":
            cursor += contact_offset(length) + contact_offset(gates[index + 1][1])
            xs.append(None)
        elif regions[index + 1] is None:
            following = gates[index + 1][1]
            cursor += max(OPEN_REGION, PAD_PITCH - (length + following) // 2)
            xs.append(None)
        else:
            offset = contact_offset(length)
            xs.append(cursor + offset)
            cursor += offset + contact_offset(gates[index + 1][1])

    canvas.box("diff", x, y, cursor, top)
    implant = "nsdm" if kind.startswith("nfet") else "psdm"
    canvas.box(implant, x - IMPLANT_EDGE, y - IMPLANT_EDGE, cursor + IMPLANT_EDGE, top + IMPLANT_EDGE)
    if kind.endswith("_lvt"):
        canvas.box("lvtn", x - LVT_EDGE, y - LVT_EDGE, cursor + LVT_EDGE, top + LVT_EDGE)

    contacts = contact_rows(y, top)
    for region_x in xs:
        if region_x is None:
            continue
        for contact_y in contacts:
            canvas.square("licon", region_x, contact_y, CONTACT)
        canvas.box("li", region_x - 85, contacts[0] - 165, region_x + 85, contacts[-1] + 165)

    pad_spots = []
    for (x0, x1), side in zip(spans, pads):
        canvas.box("poly", x0, y - POLY_PAST_DIFF, x1, top + POLY_PAST_DIFF)
        if side == "top":
            pad_spots.append(poly_pad(canvas, x0, x1, top, +1))
        elif side == "bottom":
            pad_spots.append(poly_pad(canvas, x0, x1, y, -1))
        else:
            pad_spots.append(None)
    return Device(xs, spans, y, top, pad_spots)


def mcon(canvas, x, y, pad=True):
    canvas.square("mcon", x, y, CONTACT)
    canvas.square("li", x, y, CONTACT)
    if pad:
        canvas.square("met1", x, y, 290)


def via(canvas, x, y):
    canvas.square("via", x, y, VIA)
    canvas.box("met1", x - 160, y - 130, x + 160, y + 130)
    canvas.box("met2", x - 160, y - 130, x + 160, y + 130)


def via2(canvas, x, y):
    canvas.square("via2", x, y, 200)
    canvas.box("met2", x - 185, y - 145, x + 185, y + 145)
    canvas.square("met3", x, y, 330)


def via3(canvas, x, y, landing=380):
    canvas.square("via3", x, y, 200)
    canvas.square("met3", x, y, landing)
    canvas.square("met4", x, y, 330)


def tap(canvas, kind, x0, y0, x1, y1, rail=False):
    """Tap from (x0, y0) to (x1, y1) with contacts along its longer side, li over them, and a met1
    rail over a horizontal one when asked."""
    canvas.box("tap", x0, y0, x1, y1)
    horizontal = x1 - x0 >= y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    middle_x, middle_y = (x0 + x1) // 2, (y0 + y1) // 2
    count = max(1, (length - 240 - CONTACT) // CONTACT_STEP + 1)
    offsets = [snap(-(count - 1) * CONTACT_STEP / 2 + i * CONTACT_STEP) for i in range(count)]
    for offset in offsets:
        if horizontal:
            canvas.square("licon", middle_x + offset, middle_y, CONTACT)
        else:
            canvas.square("licon", middle_x, middle_y + offset, CONTACT)
    if horizontal:
        canvas.box("li", x0 + 40, middle_y - 165, x1 - 40, middle_y + 165)
    else:
        canvas.box("li", middle_x - 165, y0 + 40, middle_x + 165, y1 - 40)
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box(implant, x0 - IMPLANT_EDGE, y0 - IMPLANT_EDGE, x1 + IMPLANT_EDGE, y1 + IMPLANT_EDGE)
    if rail and horizontal:
        count = max(1, (length - 240 - CONTACT) // 360 + 1)
        start = snap(middle_x - (count - 1) * 360 / 2)
        for i in range(count):
            canvas.square("mcon", start + i * 360, middle_y, CONTACT)
        canvas.box("met1", x0 + 20, middle_y - 185, x1 - 20, middle_y + 185)


def well(canvas, x0, y0, x1, y1):
    canvas.box("nwell", x0, y0, x1, y1)
