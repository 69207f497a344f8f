import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout.draw import Canvas, mcon, tap, transistor, via, via2, via3, well  # noqa: E402

# SIZES
# name: (kind, total w, l, fingers), as in circuits/sampler.spice
SIZES = {
    "XMN": ("nfet_01v8", 2.0, 0.18, 2),
    "XMP": ("pfet_01v8", 2.0, 0.5, 1),
    "XIN": ("nfet_01v8", 0.42, 0.15, 1),
    "XIP": ("pfet_01v8", 0.84, 0.15, 1),
    "XMCH": ("pfet_01v8", 4.5, 0.15, 3),
    "XMBG": ("nfet_01v8", 0.42, 0.5, 1),
    "XMJ": ("pfet_01v8", 0.42, 0.15, 1),
    "XMJP": ("pfet_01v8", 0.42, 0.15, 1),
    "XMJN1": ("nfet_01v8", 0.42, 0.15, 1),
    "XMJN2": ("nfet_01v8", 0.42, 0.15, 1),
    "XMBOT": ("nfet_01v8", 1.0, 0.15, 1),
    "XMGD1": ("nfet_01v8", 0.84, 0.15, 1),
    "XMGD2": ("nfet_01v8", 0.84, 0.15, 1),
    "XMR": ("pfet_01v8", 0.42, 4.0, 1),
    "XMGS1": ("nfet_01v8", 1.0, 0.15, 1),
    "XMGS2": ("nfet_01v8", 1.0, 0.15, 1),
    "XDP": ("pfet_01v8", 0.42, 0.15, 1),
    "XDL": ("pfet_01v8", 0.42, 2.0, 1),
    "XDN": ("nfet_01v8", 0.42, 0.15, 1),
    "XDC": ("pfet_01v8", 2.0, 2.0, 1),
    "XHP1": ("pfet_01v8", 0.84, 0.15, 1),
    "XHP2": ("pfet_01v8", 0.42, 0.15, 1),
    "XHN1": ("nfet_01v8", 0.42, 0.15, 1),
    "XHN2": ("nfet_01v8", 0.42, 0.15, 1),
}

# MIM capacitors: name: (top plate, bottom plate, side in um)
CAPACITORS = {"XCB": ("ct", "cb", 18.0), "XCR": ("gs", "vss", 3.0)}

TRACK_PITCH = 560
STRIP_GAP = 600          # diffusion to diffusion between strips of one well
WELL_GAP = 1700          # diffusion to diffusion across two wells on different nets


def gates(*names):
    """(device, drawn length in nm) for each name."""
    return [(name, int(round(SIZES[name][2] * 1000))) for name in names]


def finger_width(name):
    kind, w, l, fingers = SIZES[name]
    return int(round(w / fingers * 1000))


def hline(canvas, layer, x0, x1, y, width):
    canvas.box(layer, min(x0, x1), y - width // 2, max(x0, x1), y + width // 2)


def vline(canvas, layer, x, y0, y1, width):
    canvas.box(layer, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))


def li_to(canvas, x, y0, y1):
    vline(canvas, "li", x, y0, y1, 170)


def strip(canvas, kind, x, top, names, regions, width=None):
    """A diffusion strip whose top edge is at top, gate pads above it; returns the device and
    its right diffusion edge."""
    width = width or finger_width(names[0])
    device = transistor(canvas, kind, x, top - width, width, gates(*names), regions, pads="top")
    return device, device.regions[-1] + 145


def centred_tap(canvas, kind, x0, y0, x1, y1, rail=True):
    """A tap whose contacts land on the grid: its middle on a multiple of 5 nm."""
    tap(canvas, kind, x0, y0, x1 - (x0 + x1) % 10, y1, rail=rail)


def landing(canvas, x, y, up=False):
    """met2 to met3, and on to met4 when asked, on a met3 pad large enough for both vias."""
    via2(canvas, x, y)
    canvas.square("met3", x, y, 500)
    if up:
        via3(canvas, x, y, landing=330)


def mim(canvas, x, y, side):
    """cap_mim_m3_1 with its capm corner at (x, y): met3 bottom plate, met4 top plate on a grid of
    via3."""
    size = int(round(side * 1000))
    canvas.box("capm", x, y, x + size, y + size)
    canvas.box("met3", x - 200, y - 200, x + size + 200, y + size + 200)
    canvas.box("met4", x + 100, y + 100, x + size - 100, y + size - 100)
    count = max(1, (size - 800) // 1600 + 1)
    step = (size - 800) // max(1, count - 1) if count > 1 else 0
    for i in range(count):
        for j in range(count):
            cx = x + 400 + i * step if count > 1 else x + size // 2
            cy = y + 400 + j * step if count > 1 else y + size // 2
            canvas.square("via3", cx, cy, 200)


class Channel:
    """Horizontal met1 tracks at chosen heights, one a net, reached by li columns from below."""

    def __init__(self, canvas, order, base):
        self.canvas = canvas
        self.y = {net: base + i * TRACK_PITCH for i, net in enumerate(order)}
        self.span = {net: [] for net in order}

    def rise(self, net, x, y):
        c = self.canvas
        track = self.y[net]
        li_to(c, x, y, track + 85)
        mcon(c, x, track)
        self.span[net].append(x)

    def region(self, net, device, index):
        self.rise(net, device.regions[index], (device.bottom + device.top) // 2)

    def pad(self, net, device, index):
        x, y = device.pads[index]
        self.rise(net, x, y)

    def drop(self, net, x):
        """A met2 column lands here on the net's track."""
        via(self.canvas, x, self.y[net])
        self.span[net].append(x)

    def reach(self, net, x):
        self.span[net].append(x)

    def draw(self):
        for net, xs in self.span.items():
            if len(xs) > 1:
                hline(self.canvas, "met1", min(xs) - 160, max(xs) + 160, self.y[net], 230)

    @property
    def top(self):
        return max(self.y.values())


def column(canvas, x, y0, y1):
    vline(canvas, "met2", x, y0, y1, 200)


def draw(canvas):
    c = canvas

    # NMOS ROW
    # Tops aligned so that every gate pad faces the first channel; the vss regions drop to the
    # substrate tap along the bottom edge.
    rail_y = 405
    row_a = 3000
    x = 0
    a1, x = strip(c, "nfet_01v8", x, row_a, ["XIN"], ["smpb", "vss"])
    a0, x = strip(c, "nfet_01v8", x + STRIP_GAP, row_a, ["XMGD2", "XMGD1"], ["vss", None, "g"])
    a2, x = strip(c, "nfet_01v8", x + STRIP_GAP, row_a, ["XDN", "XHN2", "XHN1"], ["late", "vss", None, "hs"])
    a3, x = strip(c, "nfet_01v8", x + STRIP_GAP, row_a, ["XMBG", "XMJN1", "XMJN2"], ["vss", "cb", "jg", "cb"])
    a4, x = strip(c, "nfet_01v8", x + STRIP_GAP, row_a, ["XMBOT"], ["vin", "cb"])
    a5, x = strip(c, "nfet_01v8", x + STRIP_GAP, row_a, ["XMGS2", "XMGS1"], ["vss", None, "gs"])
    a6, x = strip(c, "nfet_01v8", x + STRIP_GAP, row_a, ["XMN", "XMN"], ["vin", "top", "vin"])
    for device, index in ((a1, 1), (a0, 0), (a2, 1), (a3, 0), (a5, 0)):
        li_to(c, device.regions[index], rail_y, (device.bottom + device.top) // 2)

    # PMOS ROW
    # Three wells side by side: vdd under the logic, ct under the bootstrap loop, and the switch's
    # own PMOS on vdd beside the NMOS switch. Each well's tap runs along its bottom edge.
    tap_y = 9800
    row_b = 12500
    x = 0
    b1, x = strip(c, "pfet_01v8", x, row_b, ["XIP", "XHP1"], ["smpb", "vdd", "hs"])
    b2, x = strip(c, "pfet_01v8", x + STRIP_GAP, row_b, ["XMJP", "XHP2"], ["jg", "vdd", "hs"])
    b3, x = strip(c, "pfet_01v8", x + STRIP_GAP, row_b, ["XDP", "XDL"], ["late", None, "vdd"])
    b4, x = strip(c, "pfet_01v8", x + STRIP_GAP, row_b, ["XDC"], ["vdd", "vdd"])
    vdd_end = x
    c2, x = strip(c, "pfet_01v8", x + WELL_GAP, row_b, ["XMR", "XMJ"], ["gs", "g", "ct"])
    c1, x = strip(c, "pfet_01v8", x + STRIP_GAP, row_b, ["XMCH"] * 3, ["ct", "vdd", "ct", "vdd"])
    ct_end = x
    d1, x = strip(c, "pfet_01v8", x + WELL_GAP, row_b, ["XMP"], ["vin", "top"])
    row_b_end = x

    # TAPS AND WELLS
    left, right = -2000, 25000
    centred_tap(c, "p", left + 200, 200, right - 200, 610)
    centred_tap(c, "n", 0, tap_y, vdd_end, tap_y + 410)
    centred_tap(c, "n", c2.regions[0] - 145, tap_y, ct_end, tap_y + 410)
    centred_tap(c, "n", d1.regions[0] - 145, tap_y, row_b_end, tap_y + 410)
    well(c, -180, tap_y - 180, vdd_end + 180, row_b + 180)
    well(c, c2.regions[0] - 325, tap_y - 180, ct_end + 180, row_b + 180)
    well(c, d1.regions[0] - 325, tap_y - 180, row_b_end + 180, row_b + 180)
    well_mid = tap_y + 205
    for device, index in ((b1, 1), (b2, 1), (b3, 2), (b4, 0), (b4, 1), (c2, 2), (c1, 0), (c1, 2)):
        li_to(c, device.regions[index], well_mid, (device.bottom + device.top) // 2)

    # FIRST CHANNEL
    # The NMOS row's nets, lowest first. g and late are held only by small devices for part of
    # the cycle, so each lies between quiet tracks. top is kept off vin, which moves in hold.
    one = Channel(c, ["top", "smpb", "smp", "hs", "jg", "cb", "late", "vdd", "g", "gs", "vin"], 3900)
    one.region("smpb", a1, 0)
    one.pad("smp", a1, 0)
    one.pad("smpb", a0, 0)
    one.pad("vdd", a0, 1)
    one.region("g", a0, 2)
    one.region("late", a2, 0)
    one.pad("smpb", a2, 0)
    one.pad("late", a2, 1)
    one.pad("smp", a2, 2)
    one.region("hs", a2, 3)
    one.pad("hs", a3, 0)
    one.region("cb", a3, 1)
    one.pad("g", a3, 1)
    one.region("jg", a3, 2)
    one.pad("smp", a3, 2)
    one.region("cb", a3, 3)
    one.region("vin", a4, 0)
    one.pad("g", a4, 0)
    one.region("cb", a4, 1)
    one.pad("hs", a5, 0)
    one.pad("vdd", a5, 1)
    one.region("gs", a5, 2)
    one.region("vin", a6, 0)
    one.pad("gs", a6, 0)
    one.region("top", a6, 1)
    one.pad("gs", a6, 1)
    one.region("vin", a6, 2)

    # SECOND CHANNEL
    # The PMOS row's nets, lowest first, with the same neighbours for g and late.
    two = Channel(c, ["top", "smp", "smpb", "hs", "jg", "cb", "vss", "late", "vdd", "g", "gs", "vin"], 13400)
    two.region("smpb", b1, 0)
    two.pad("smp", b1, 0)
    two.pad("smp", b1, 1)
    two.region("hs", b1, 2)
    two.region("jg", b2, 0)
    two.pad("smp", b2, 0)
    two.pad("late", b2, 1)
    two.region("hs", b2, 2)
    two.region("late", b3, 0)
    two.pad("smpb", b3, 0)
    two.pad("vss", b3, 1)
    two.pad("late", b4, 0)
    two.region("gs", c2, 0)
    two.pad("cb", c2, 0)
    two.region("g", c2, 1)
    two.pad("jg", c2, 1)
    for index in range(3):
        two.pad("g", c1, index)
    two.region("vdd", c1, 1)
    two.region("vdd", c1, 3)
    two.region("vin", d1, 0)
    two.pad("smpb", d1, 0)
    two.region("top", d1, 1)

    # COLUMNS
    # met2 between the channels, each at its own x, landing on its net's track in each.
    between = {"smpb": 2400, "late": 3600, "hs": 4800, "jg": 6000, "g": 8400, "cb": 9900,
               "gs": 12000, "vin": 14700, "top": 24400}
    for net, x in between.items():
        one.drop(net, x)
        two.drop(net, x)
        column(c, x, one.y[net], two.y[net])

    # smp and vdd come up from the bottom edge
    pins_x = {"vdd": -1400, "smp": -800}
    for net, x in pins_x.items():
        one.drop(net, x)
    column(c, pins_x["smp"], 0, two.y["smp"])
    two.drop("smp", pins_x["smp"])
    column(c, pins_x["vdd"], 0, well_mid)
    via(c, pins_x["vdd"], well_mid)
    hline(c, "met1", pins_x["vdd"] - 160, 200, well_mid, 370)

    # vdd of the second channel from the logic well's tap, and the switch PMOS's own well
    vdd_up = 11500
    via(c, vdd_up, well_mid)
    hline(c, "met1", vdd_end - 200, vdd_up + 160, well_mid, 370)
    column(c, vdd_up, well_mid, two.y["vdd"])
    two.drop("vdd", vdd_up)
    switch_well = d1.pads[0][0]
    via(c, switch_well, well_mid)
    column(c, switch_well, well_mid, two.y["vdd"])
    two.drop("vdd", switch_well)

    # vss from the substrate tap to XDL's gate and XCR's bottom plate
    vss_up = 18400
    via(c, vss_up, rail_y)
    column(c, vss_up, rail_y, two.y["vss"])
    two.drop("vss", vss_up)

    # vin and top reach their edges on the first channel's tracks
    one.reach("vin", left + 160)
    one.reach("top", right - 160)
    one.draw()
    two.draw()

    # CAPACITORS
    # XCR lies over the ct well beside the gs column, XCB above the second channel. Metal3 of
    # another net keeps 1.2 um from a bottom plate, so the plates are reached on met4 tabs and
    # the landings stand off.
    xcr_x, xcr_y = 14000, 10000
    mim(c, xcr_x, xcr_y, CAPACITORS["XCR"][2])
    xcr_mid = xcr_y + 1500
    landing(c, between["gs"], xcr_mid, up=True)
    hline(c, "met4", between["gs"] - 250, xcr_x + 400, xcr_mid, 330)
    via2(c, vss_up, xcr_mid)
    hline(c, "met3", xcr_x + 3000, vss_up + 165, xcr_mid, 330)

    xcb_x, xcb_y = 0, 20600
    mim(c, xcb_x, xcb_y, CAPACITORS["XCB"][2])
    cb_landing = 19950
    via2(c, between["cb"], cb_landing)
    vline(c, "met3", between["cb"], cb_landing - 165, xcb_y, 330)
    column(c, between["cb"], two.y["cb"], cb_landing)
    ct_up, ct_landing = 17600, 18900
    via(c, ct_up, well_mid)
    column(c, ct_up, well_mid, ct_landing)
    landing(c, ct_up, ct_landing, up=True)
    vline(c, "met4", ct_up, ct_landing - 250, xcb_y + 400, 330)

    # PINS AND LABELS
    top_edge = xcb_y + 18000 + 400
    c.box("boundary", left, 0, right, top_edge)
    pins = [("vin", "met1", left, one.y["vin"] - 115, left + 400, one.y["vin"] + 115),
            ("top", "met1", right - 400, one.y["top"] - 115, right, one.y["top"] + 115),
            ("smp", "met2", pins_x["smp"] - 100, 0, pins_x["smp"] + 100, 400),
            ("vdd", "met2", pins_x["vdd"] - 100, 0, pins_x["vdd"] + 100, 400),
            ("vss", "met1", 0, 0, 600, 400)]
    for net, layer, x0, y0, x1, y1 in pins:
        c.box(layer, x0, y0, x1, y1)
        c.box(layer + "_pin", x0, y0, x1, y1)
        c.label(net, (x0 + x1) // 2, (y0 + y1) // 2, layer)
    for net in ("g", "gs", "cb", "jg", "hs", "late", "smpb"):
        c.label(net, between[net], one.y[net], "met1")
    c.label("ct", ct_up, well_mid, "met1")


def check_fingers(canvas):
    for name, (kind, w, l, fingers) in SIZES.items():
        drawn = canvas.fingers.get(name, 0)
        if drawn != fingers:
            raise SystemExit(f"{name}: {drawn} fingers drawn, {fingers} in the table")


def main():
    parser = argparse.ArgumentParser(description="Draw the sampler to GDS.")
    parser.add_argument("gds", nargs="?", default="build/gds/sampler.gds")
    args = parser.parse_args()
    canvas = Canvas("sampler")
    draw(canvas)
    check_fingers(canvas)
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    canvas.write(args.gds)
    box = canvas.cell.dbbox()
    print(f"{args.gds}: {box.width():.2f} um x {box.height():.2f} um")


if __name__ == "__main__":
    main()
