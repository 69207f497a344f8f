import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout.draw import Canvas, gap_pad, mcon, poly_pad, tap, transistor, via, via2, via3, well  # noqa: E402

# SIZES
# name: (kind, total w, l, fingers), as in circuits/comparator.spice
SIZES = {
    "XOI1": ("pfet_01v8", 0.42, 0.15, 1),
    "XOI2": ("nfet_01v8", 0.42, 0.15, 1),
    "XRG1": ("pfet_01v8", 0.42, 0.15, 1),
    "XRG2": ("pfet_01v8", 0.42, 0.15, 1),
    "XRG3": ("nfet_01v8", 0.42, 0.15, 1),
    "XRG4": ("nfet_01v8", 0.42, 0.15, 1),
    "XPH1": ("pfet_01v8", 0.42, 0.15, 1),
    "XDL": ("pfet_01v8", 0.42, 4.0, 1),
    "XPH4": ("pfet_01v8", 0.42, 0.15, 1),
    "XPH3": ("pfet_01v8", 0.42, 0.15, 1),
    "XPH5": ("nfet_01v8", 0.42, 0.15, 1),
    "XPH7": ("nfet_01v8", 0.42, 0.15, 1),
    "XPH8": ("nfet_01v8", 0.42, 0.15, 1),
    "XDP1": ("nfet_01v8", 0.84, 0.15, 1),
    "XDP2": ("nfet_01v8", 0.84, 0.15, 1),
    "XDN1": ("nfet_01v8", 0.84, 0.15, 1),
    "XDN2": ("nfet_01v8", 0.84, 0.15, 1),
    "XPI1": ("pfet_01v8", 0.42, 0.15, 1),
    "XPI2": ("nfet_01v8", 0.42, 0.15, 1),
    "XMTP": ("pfet_01v8", 0.42, 5.0, 1),
    "XMTS": ("pfet_01v8", 0.42, 0.15, 1),
    "XMTC": ("pfet_01v8", 0.42, 0.15, 1),
    "XMTO": ("pfet_01v8", 0.42, 0.15, 1),
    "XMP1": ("pfet_01v8_lvt", 4.0, 2.0, 4),
    "XMP2": ("pfet_01v8_lvt", 4.0, 2.0, 4),
    "XMN1": ("nfet_01v8", 3.0, 1.0, 4),
    "XMN2": ("nfet_01v8", 3.0, 1.0, 4),
    "XMTN": ("nfet_01v8", 0.42, 2.0, 1),
    "XMTS2": ("nfet_01v8", 0.42, 0.15, 1),
    "XRP": ("nfet_01v8", 0.42, 0.15, 1),
    "XRN": ("nfet_01v8", 0.42, 0.15, 1),
    "XPO": ("pfet_01v8", 0.42, 0.15, 1),
    "XPP": ("pfet_01v8", 0.42, 0.15, 1),
    "XPN": ("pfet_01v8", 0.42, 0.15, 1),
    "XLT": ("pfet_01v8", 0.42, 8.0, 1),
    "XLS": ("pfet_01v8", 0.42, 0.15, 1),
    "XLP1": ("pfet_01v8", 0.42, 1.0, 1),
    "XLP2": ("pfet_01v8", 0.42, 1.0, 1),
    "XLN1": ("nfet_01v8", 0.42, 0.15, 1),
    "XLN2": ("nfet_01v8", 0.42, 0.15, 1),
    "XLI1": ("nfet_01v8", 0.42, 0.6, 1),
    "XLI2": ("nfet_01v8", 0.42, 0.6, 1),
    "XLR1": ("nfet_01v8", 0.42, 0.15, 1),
    "XLR2": ("nfet_01v8", 0.42, 0.15, 1),
    "XOB1": ("pfet_01v8", 0.42, 0.15, 1),
    "XOB2": ("nfet_01v8", 0.42, 0.15, 1),
    "XOB3": ("pfet_01v8", 0.42, 2.0, 1),
    "XOB4": ("nfet_01v8", 0.42, 4.0, 1),
    "XOB5": ("pfet_01v8", 0.42, 0.15, 1),
    "XOB6": ("nfet_01v8", 0.42, 0.15, 1),
    "XOB7": ("pfet_01v8", 0.42, 2.0, 1),
    "XOB8": ("nfet_01v8", 0.42, 4.0, 1),
    "XSR1": ("pfet_01v8", 0.42, 0.15, 1),
    "XSR2": ("pfet_01v8", 0.42, 0.15, 1),
    "XSR3": ("nfet_01v8", 0.42, 0.15, 1),
    "XSR4": ("nfet_01v8", 0.42, 0.15, 1),
    "XSR5": ("pfet_01v8", 0.42, 0.15, 1),
    "XSR6": ("pfet_01v8", 0.42, 0.15, 1),
    "XSR7": ("nfet_01v8", 0.42, 0.15, 1),
    "XSR8": ("nfet_01v8", 0.42, 0.15, 1),
}

PORTS = ["inp", "inn", "clk", "oneway", "q", "vddp", "vdd", "vss"]


def gates(*names):
    """(device, drawn length in nm) for each name."""
    return [(name, int(round(SIZES[name][2] * 1000))) for name in names]


def finger_width(name):
    kind, w, l, fingers = SIZES[name]
    return int(round(w / fingers * 1000))


def hline(canvas, layer, x0, x1, y, width):
    canvas.box(layer, x0, y - width // 2, x1, y + width // 2)


def vline(canvas, layer, x, y0, y1, width):
    canvas.box(layer, x - width // 2, y0, x + width // 2, y1)


def li_to(canvas, x, y0, y1):
    vline(canvas, "li", x, min(y0, y1), max(y0, y1), 170)


def stack_via(canvas, x, y):
    """li up to met2."""
    mcon(canvas, x, y)
    via(canvas, x, y)


def bridge(canvas, lower, upper, index):
    """Poly of one gate carried from the lower diffusion to the upper one across their gap."""
    x0, x1 = lower.gates[index]
    canvas.box("poly", x0, lower.top, x1, upper.bottom)


def crossed_tracks(canvas, upper, lower, a_left, a_right, b_left, b_right):
    """Net a runs on the upper track left of the axis and the lower one right of it, over a met3
    jumper; net b runs on the lower track left and the upper one right, through a met1 jog on the
    axis."""
    left, right, jog = -415, 415, 0
    hline(canvas, "met1", a_left, left + 160, upper, 230)
    for x, y in ((left, upper), (right, lower)):
        via(canvas, x, y)
        via2(canvas, x, y)
    hline(canvas, "met3", left - 165, right + 165, upper, 330)
    vline(canvas, "met3", right, lower - 165, upper + 165, 330)
    hline(canvas, "met1", right - 160, a_right, lower, 230)
    hline(canvas, "met1", b_left, jog + 115, lower, 230)
    vline(canvas, "met1", jog, lower - 115, upper + 115, 230)
    hline(canvas, "met1", jog - 115, b_right, upper, 230)


def draw(canvas):
    c = canvas

    # COLUMNS
    # xp and xn run down the outer sides of the pairs, so the lines that cross the pairs near the
    # axis stay far from both alike.
    xp_x, xn_x = -7600, 7600
    inp_x, inn_x = -3100, 3100
    bundle = {"phase": -1360, "rstg": -860, "oneway": 1650, "clk": 0, "onewayb": 1205}
    rim = 8200

    # PMOS CROSS-QUAD
    # Rows a (upper) and b (lower) hold the halves A B and B A, so each device's centroid is the
    # quad's centre. The dummies share the diffusion and are tied to ps, which the well is on.
    pw = finger_width("XMP1")
    quad = [("dummy_p", 2000)]
    row_b = transistor(c, "pfet_01v8_lvt", -6985, 0, pw, quad + gates("XMP2", "XMP2", "XMP1", "XMP1") + quad,
                       ["ps", "ps", "xn", "ps", "xp", "ps", "ps"], pads="bottom")
    row_a = transistor(c, "pfet_01v8_lvt", -6985, 1800, pw, quad + gates("XMP1", "XMP1", "XMP2", "XMP2") + quad,
                       ["ps", "ps", "xp", "ps", "xn", "ps", "ps"], pads="top")
    r = row_a.regions
    pad_a = row_a.pads[0][1]
    pad_b = row_b.pads[0][1]

    # xp takes the upper track on the left and the lower one on the right, xn the other two, so
    # each node's wiring is the mirror image of the other's. They change sides at the axis, xp
    # over a met3 jumper and xn through a met1 jog.
    upper, lower = 1700, 1300
    li_to(c, r[2], upper - 85, 2300)
    li_to(c, r[2], 500, lower + 85)
    li_to(c, r[4], upper - 85, 2300)
    li_to(c, r[4], 500, lower + 85)
    for x in (r[2], r[4]):
        for y in (upper, lower):
            mcon(c, x, y, pad=False)
    crossed_tracks(c, upper, lower, xp_x - 160, r[4] + 145, r[2] - 145, xn_x + 160)
    via(c, xp_x, upper)
    via(c, xn_x, upper)

    # ps joins the rows, ties the dummies and their outer regions
    for x in (r[1], r[3], r[5]):
        li_to(c, x, 1000, 1800)
    for row, pad_y, edge in ((row_a, pad_a, 2800), (row_b, pad_b, 0)):
        for outer, inner in ((r[0], r[1]), (r[6], r[5])):
            li_to(c, outer, edge, pad_y)
            li_to(c, inner, edge, pad_y)
            hline(c, "li", min(outer, inner) - 85, max(outer, inner) + 85, pad_y, 170)

    # the three ps columns join above the quad
    ps_y = 3550
    for x in (r[1], r[3], r[5]):
        li_to(c, x, pad_a, ps_y + 85)
        mcon(c, x, ps_y, pad=False)
    hline(c, "met1", r[1] - 145, r[5] + 145, ps_y, 230)

    # well tap on the axis, under the tail's ps
    tap(c, "n", -205, 3070, 205, 3480)
    li_to(c, 0, 2800, 3300)
    well(c, -7165, -180, 7165, 2980)
    well(c, -420, 2980, 420, 3660)

    # inputs: straight above the quad, crossed below it
    gate_x = [row_a.gate_x(i) for i in range(6)]
    for x in gate_x[1:5]:
        mcon(c, x, pad_a, pad=False)
    hline(c, "met1", gate_x[1] - 145, gate_x[2] + 145, pad_a, 230)
    hline(c, "met1", gate_x[3] - 145, gate_x[4] + 145, pad_a, 230)
    via(c, inp_x, pad_a)
    via(c, inn_x, pad_a)

    # TOP BAND
    # Precharge at the ends under the preamp columns, the tail's switches on the axis over the
    # pair's tap, the long limiter above them, all in one vddp well.
    tail_y = 5110
    tail = transistor(c, "pfet_01v8", -1865, tail_y, 420, gates("XMTS", "XMTC", "XMTO"),
                      ["pt", None, None, "ps"], pads="bottom")
    li_to(c, 0, 3300, tail_y + 100)
    for name, index in (("phase", 0), ("rstg", 1)):
        stack_via(c, *tail.pads[index])
    x, y = tail.pads[2]
    stack_via(c, x, y)
    oneway_jog = 4300
    via(c, x, oneway_jog)
    vline(c, "met2", x, oneway_jog, y, 200)
    hline(c, "met1", x - 160, bundle["oneway"] + 160, oneway_jog, 230)
    via(c, bundle["oneway"], oneway_jog)

    precharge_p = transistor(c, "pfet_01v8", xp_x - 145, tail_y, 420, gates("XPP"), ["xp", "pre"], pads="top")
    precharge_n = transistor(c, "pfet_01v8", xn_x - 1010, tail_y, 420, gates("XPN"), ["pre", "xn"], pads="top")
    mode = transistor(c, "pfet_01v8", 700, tail_y, 420, gates("XPO"), ["pre", "vddp"], pads="bottom")
    stack_via(c, *mode.pads[0])
    pre_y = 5785
    for x in (precharge_p.regions[1], precharge_n.regions[0], mode.regions[0]):
        li_to(c, x, tail_y + 200, pre_y)
    hline(c, "li", precharge_p.regions[1] - 85, precharge_n.regions[0] + 85, pre_y, 170)
    clk_y_top = precharge_p.pads[0][1]
    for x, y in (precharge_p.pads[0], precharge_n.pads[0]):
        mcon(c, x, y, pad=False)
    hline(c, "met1", precharge_p.pads[0][0] - 145, precharge_n.pads[0][0] + 145, clk_y_top, 230)
    via(c, bundle["clk"], clk_y_top)
    via2(c, bundle["clk"], clk_y_top)
    via3(c, bundle["clk"], clk_y_top)
    c.box("met3", -190, clk_y_top - 190, 190, clk_y_top + 450)
    for x, y in ((xp_x, tail_y + 210), (xn_x, tail_y + 210)):
        stack_via(c, x, y)

    limiter_y = 6600
    limiter = transistor(c, "pfet_01v8", -7145, limiter_y, 420, gates("XMTP"), ["vddp", "pt"], pads="top")
    stack_via(c, limiter.regions[1], limiter_y + 210)
    stack_via(c, tail.regions[0], tail_y + 210)
    vline(c, "met2", tail.regions[0], tail_y + 50, limiter_y + 370, 320)
    c.box("met2", tail.regions[0], limiter_y + 50, limiter.regions[1], limiter_y + 370)

    rail_y = limiter_y + 420 + 900
    tap(c, "n", -7745, rail_y - 205, 7745, rail_y + 205, rail=True)
    li_to(c, limiter.regions[0], limiter_y + 200, rail_y)
    stack_via(c, mode.regions[1], tail_y + 210)
    via(c, mode.regions[1], rail_y)
    vline(c, "met2", mode.regions[1], tail_y + 50, rail_y + 160, 320)
    well(c, -7925, 4930, 7925, rail_y + 385)

    # XMTP's gate goes to a tap just outside the well, strapped to vss below (SUPPLY STRAPS)
    x, y = limiter.pads[0]
    vss_tap_y = rail_y + 385 + 130 + 205
    tap(c, "p", x - 205, vss_tap_y - 205, x + 205, vss_tap_y + 205)
    stack_via(c, x, y)
    stack_via(c, x, vss_tap_y)
    vline(c, "met2", x, y, vss_tap_y, 320)
    xmtp_tie = (x, vss_tap_y)

    # NMOS CROSS-QUAD
    # As the PMOS quad, with xn on the upper track here, so each node has one short and one
    # jogged stub in all. The dummies are strips of their own on vss, since ns is not the bulk.
    nw = finger_width("XMN1")
    row_c_y, row_d_y = -2450, -4000
    row_c = transistor(c, "nfet_01v8", -2705, row_c_y, nw, gates("XMN2", "XMN2", "XMN1", "XMN1"),
                       ["ns", "xn", "ns", "xp", "ns"], pads="top")
    row_d = transistor(c, "nfet_01v8", -2705, row_d_y, nw, gates("XMN1", "XMN1", "XMN2", "XMN2"),
                       ["ns", "xp", "ns", "xn", "ns"], pads="bottom")
    r = row_c.regions
    pad_c = row_c.pads[0][1]
    pad_d = row_d.pads[0][1]
    c_middle, d_middle = row_c_y + nw // 2, row_d_y + nw // 2
    d_top = row_d_y + nw
    upper, lower = d_top + 700, d_top + 300
    li_to(c, r[1], upper - 85, c_middle)
    li_to(c, r[1], d_middle, lower + 85)
    li_to(c, r[3], upper - 85, c_middle)
    li_to(c, r[3], d_middle, lower + 85)
    for x in (r[1], r[3]):
        for y in (upper, lower):
            mcon(c, x, y, pad=False)
    crossed_tracks(c, upper, lower, r[1] - 145, xn_x + 160, xp_x - 160, r[3] + 145)
    via(c, xn_x, lower)
    via(c, xp_x, lower)
    for x in (r[0], r[2], r[4]):
        li_to(c, x, d_middle, c_middle)
    ns_x = r[2]
    ns_y = -4755
    for x in (r[0], r[4]):
        li_to(c, x, d_middle, ns_y)
    hline(c, "li", r[0] - 85, r[4] + 85, ns_y, 170)

    # INPUT STRAPS
    # Between the quads the left gates are inn and the right ones inp. Each side gathers its gates on
    # li and crosses the axis on met1 to the other side's column, inn on the upper track and inp on
    # the lower, which continues to the edges as both pins.
    gate_b = [row_b.gate_x(i) for i in range(6)]
    gate_c = [row_c.gate_x(i) for i in range(4)]
    gate_d = [row_d.gate_x(i) for i in range(4)]
    inn_y, inp_y = -655, -1025
    for sign, y, b_gates, c_gates in ((-1, inn_y, gate_b[1:3], gate_c[:2]), (1, inp_y, gate_b[3:5], gate_c[2:])):
        for x in b_gates:
            li_to(c, x, pad_b, y)
        for x in c_gates:
            li_to(c, x, pad_c, y)
        xs = b_gates + c_gates
        hline(c, "li", min(xs) - 85, max(xs) + 85, y, 170)
        inner = sign * min(abs(x) for x in xs)
        mcon(c, inner, y, pad=False)
    hline(c, "met1", gate_c[1] - 145, inn_x + 160, inn_y, 230)
    hline(c, "met1", inp_x - 160, gate_c[2] + 145, inp_y, 230)
    via(c, inp_x, inp_y)
    via(c, inn_x, inn_y)
    for x in (inp_x, inn_x):
        vline(c, "met1", x, inp_y, inn_y, 320)
    hline(c, "met1", -rim, inp_x, inp_y, 230)
    hline(c, "met1", inn_x, rim, inp_y, 230)
    c.pin("inp", "met1", -rim, inp_y - 115, -rim + 400, inp_y + 115)
    c.pin("inn", "met1", rim - 400, inp_y - 115, rim, inp_y + 115)
    for x in gate_d:
        mcon(c, x, pad_d, pad=False)
    hline(c, "met1", inp_x - 160, gate_d[1] + 145, pad_d, 230)
    hline(c, "met1", gate_d[2] - 145, inn_x + 160, pad_d, 230)
    via(c, inp_x, pad_d)
    via(c, inn_x, pad_d)
    for x in (inp_x, inn_x):
        vline(c, "met2", x, pad_d - 160, 3135 + 160, 200)

    # dummies and their substrate taps
    for side in (-1, 1):
        for row_y, pads in ((row_c_y, "top"), (row_d_y, "bottom")):
            x0 = -4545 if side < 0 else 2975
            dummy = transistor(c, "nfet_01v8", x0, row_y, nw, [("dummy_n", 1000)], ["vss", "vss"], pads=pads)
            pad_y = dummy.pads[0][1]
            if pads == "top":
                dummy_pad_y = pad_y
            for x in dummy.regions:
                li_to(c, x, row_y + nw // 2, pad_y)
            hline(c, "li", dummy.regions[0] - 85, dummy.regions[1] + 85, pad_y, 170)
            outer = dummy.regions[0] if side < 0 else dummy.regions[1]
            hline(c, "li", min(outer, side * 5020), max(outer, side * 5020), row_y + nw // 2, 170)
        tap(c, "p", min(side * 4815, side * 5225), row_d_y, max(side * 4815, side * 5225), row_c_y + nw)
    # LOGIC
    # Standard-cell pairs under the NMOS quad: NMOS on top with their poly contacts above them,
    # PMOS below; drains join on li in the gap between them. The substrate tap strip carries the
    # row's met1 vss rail, clk runs over it on met3 and oneway above it on met1.
    vss_y = -5175
    clk_y, oneway_y = -4450, -4725
    n_y, p_y = -6605, -7825
    n_mid, p_mid = n_y + 210, p_y + 210
    n_bottom, p_top = n_y, p_y + 420
    track1, track2 = -6815, -7195
    vdd_y = -8700
    tap(c, "p", -7000, vss_y - 205, -300, vss_y + 205)
    tap(c, "p", 300, vss_y - 205, 7000, vss_y + 205)
    for x in range(-6840, 6841, 360):
        if abs(x) > 300:
            mcon(c, x, vss_y, pad=False)
    hline(c, "met1", -7000, 7000, vss_y, 300)
    for x in (-5020, 5020):
        li_to(c, x, row_d_y + 100, vss_y)
    tap(c, "n", -6300, vdd_y - 205, 6600, vdd_y + 205, rail=True)
    well(c, -6480, -7050, 6780, -11050)
    li_to(c, ns_x, d_middle, n_mid)

    def up(x):
        li_to(c, x, n_mid, vss_y)

    def down(x):
        li_to(c, x, p_mid, vdd_y)

    # phase inverter
    inv_n = transistor(c, "nfet_01v8", -5505, n_y, 420, gates("XPI2"), ["phase", "vss"], pads=None)
    inv_p = transistor(c, "pfet_01v8", -5505, p_y, 420, gates("XPI1"), ["phase", "vdd"], pads=None)
    bridge(c, inv_p, inv_n, 0)
    gap_pad(c, inv_n.gate_x(0), -7085)
    li_to(c, inv_n.regions[0], n_mid, p_mid)
    up(inv_n.regions[1])
    down(inv_p.regions[1])

    # phase latch
    ph_n = transistor(c, "nfet_01v8", -4225, n_y, 420, gates("XPH5", "XPH7", "XPH8"),
                      ["phaseb", "ph3", "vss", "ph3"], pads="top")
    ph_p = transistor(c, "pfet_01v8", -4225, p_y, 420, gates("XPH1", "XPH3", "XPH4", "XDL"),
                      ["vdd", "phaseb", "-", None, "vdd"], pads=None)
    for i in range(3):
        bridge(c, ph_p, ph_n, i)
    up(ph_n.regions[2])
    down(ph_p.regions[0])
    down(ph_p.regions[4])
    for x in (ph_n.regions[1], ph_n.regions[3]):
        li_to(c, x, n_mid, track1 - 85)
    hline(c, "li", ph_n.regions[1] - 85, ph_n.regions[3] + 85, track1, 170)
    li_to(c, ph_n.regions[0], n_mid, track2 - 85)
    li_to(c, ph_p.regions[1], p_mid, track2 + 85)
    hline(c, "li", inv_n.gate_x(0) - 85, ph_p.regions[1] + 85, track2, 170)

    # NMOS tail; XMTN's gate takes vdd from the rail below, XDL's gate vss from XMTN's source
    tail_n = transistor(c, "nfet_01v8", -145, n_y, 420, gates("XMTS2", "XMTN"), ["ns", None, "vss"],
                        pads="top")
    up(tail_n.regions[2])
    x, y = tail_n.pads[1]
    stack_via(c, x, y)
    via(c, x, vdd_y)
    vline(c, "met2", x, vdd_y, y, 200)
    xdl_x = -400
    c.box("poly", xdl_x - 135, p_top, xdl_x + 135, -7085)
    gap_pad(c, xdl_x, -7085)
    li_to(c, tail_n.regions[2], n_mid, -7085)
    hline(c, "li", xdl_x, tail_n.regions[2] + 85, -7085, 170)

    # rstg
    nor_n = transistor(c, "nfet_01v8", 3340, n_y, 420, gates("XRG3", "XRG4"), ["rstg", "vss", "rstg"], pads="top")
    nor_p = transistor(c, "pfet_01v8", 3340, p_y, 420, gates("XRG1", "XRG2"), ["vdd", "-", "rstg"], pads=None)
    for i in range(2):
        bridge(c, nor_p, nor_n, i)
    up(nor_n.regions[1])
    down(nor_p.regions[0])
    li_to(c, nor_n.regions[2], n_mid, p_mid)
    li_to(c, nor_n.regions[0], n_mid, track1)
    hline(c, "li", nor_n.regions[0] - 85, nor_n.regions[2] + 85, track1, 170)
    rstg_x = nor_n.regions[2]

    # preamp reset at the ends of the row, beside the preamp columns; rstg reaches their gates
    # through poly contacts in the gap
    reset_low = -6900
    reset_p = transistor(c, "nfet_01v8", -7630, n_y, 420, gates("XRP"), ["xp", "vss"], pads=None)
    reset_n = transistor(c, "nfet_01v8", 6620, n_y, 420, gates("XRN"), ["vss", "xn"], pads=None)
    for reset, drain, vss_region, column in ((reset_p, 0, 1, xp_x), (reset_n, 1, 0, xn_x)):
        up(reset.regions[vss_region])
        mcon(c, reset.regions[drain], n_mid)
        via(c, column, n_mid)
        hline(c, "met1", min(column, reset.regions[drain]) - 145, max(column, reset.regions[drain]) + 145, n_mid, 260)
        gx = reset.gate_x(0)
        c.box("poly", gx - 75, reset_low, gx + 75, n_y)
        gap_pad(c, gx, reset_low)
        stack_via(c, gx, reset_low)
        via2(c, gx, reset_low)

    # mode inverter
    mode_n = transistor(c, "nfet_01v8", 5340, n_y, 420, gates("XOI2"), ["onewayb", "vss"], pads="top")
    mode_p = transistor(c, "pfet_01v8", 5340, p_y, 420, gates("XOI1"), ["onewayb", "vdd"], pads=None)
    bridge(c, mode_p, mode_n, 0)
    up(mode_n.regions[1])
    down(mode_p.regions[1])
    li_to(c, mode_n.regions[0], n_mid, p_mid)
    onewayb_x = mode_n.regions[0]

    # inputs
    clk_pads = [ph_n.pads[0], nor_n.pads[0]]
    oneway_pads = [ph_n.pads[2], nor_n.pads[1], mode_n.pads[0]]
    for x, y in clk_pads:
        stack_via(c, x, y)
        vline(c, "met2", x, y, clk_y, 200)
        via2(c, x, clk_y)
        via3(c, x, clk_y)
        c.box("met3", x - 190, clk_y - 450, x + 190, clk_y + 190)
    hline(c, "met4", clk_pads[0][0] - 165, clk_pads[1][0] + 165, clk_y, 330)

    # XOI2 takes oneway from XRG4's pad on li; the other two rise to the oneway track.
    hline(c, "li", oneway_pads[1][0], oneway_pads[2][0], oneway_pads[1][1], 170)
    for x, y in oneway_pads[:2]:
        stack_via(c, x, y)
        vline(c, "met2", x, y, oneway_y, 200)
        via(c, x, oneway_y)
    oneway_drop = 5200
    hline(c, "met1", oneway_pads[0][0] - 160, oneway_drop + 160, oneway_y, 230)
    via(c, bundle["oneway"], oneway_y)
    via(c, oneway_drop, oneway_y)
    via2(c, oneway_drop, oneway_y)
    via3(c, oneway_drop, oneway_y)
    c.box("met3", oneway_drop - 190, oneway_y - 190, oneway_drop + 190, oneway_y + 450)

    # phase on met3 over the pads, from the inverter to XPH3/XPH7, XMTS2 and the tail
    pad_y = ph_n.pads[1][1]
    li_to(c, inv_n.regions[0], n_mid, pad_y)
    for x in (inv_n.regions[0], ph_n.pads[1][0], tail_n.pads[0][0]):
        stack_via(c, x, pad_y)
        via2(c, x, pad_y)
    hline(c, "met3", inv_n.regions[0] - 165, tail_n.pads[0][0] + 165, pad_y, 300)

    # phaseb leaves the gap on met1 and runs down the axis to the latch reset
    phaseb_track_end = ph_p.regions[1]
    mcon(c, phaseb_track_end, track2, pad=False)
    hline(c, "met1", phaseb_track_end - 145, 160, track2, 230)
    via(c, 0, track2)

    # LATCH TAIL
    # XLS and XLT share one strip under the rail; XLT's gate goes to a tap just outside the well,
    # strapped to vss below (SUPPLY STRAPS).
    xlt_y = -9595
    strip = transistor(c, "pfet_01v8", -5205, xlt_y, 420, gates("XLS", "XLT"), ["lt", None, "vdd"],
                       pads=["bottom", None])
    li_to(c, strip.regions[2], xlt_y + 210, vdd_y)
    x0, x1 = strip.gates[1]
    xlt_pad = poly_pad(c, 2865, 3135, xlt_y, -1)
    tap(c, "p", 6910, xlt_pad[1] - 205, 7320, xlt_pad[1] + 205)
    hline(c, "li", xlt_pad[0] - 85, 7115, xlt_pad[1], 170)
    phaseb_x = strip.gate_x(0)
    stack_via(c, *strip.pads[0])
    mcon(c, phaseb_x, track2, pad=False)
    via(c, phaseb_x, track2)
    vline(c, "met2", phaseb_x, strip.pads[0][1], track2, 200)

    # REGENERATIVE LATCH
    # The PMOS halves keep lt at their outer ends, so the crossing of the gates below them sees
    # only the latch nodes. Each gate's poly runs from its NMOS to its PMOS with a jog.
    lp_y, ln_y = -10870, -12490
    lt_y = -10330
    left = transistor(c, "pfet_01v8", -2145, lp_y, 420, gates("XLP1"), ["lt", "lp"], pads=None)
    right = transistor(c, "pfet_01v8", 575, lp_y, 420, gates("XLP2"), ["ln", "lt"], pads=None)
    core = transistor(c, "nfet_01v8", -2465, ln_y, 420,
                      gates("XLI1", "XLR1", "XLN1", "XLN2", "XLR2", "XLI2"),
                      ["lp", "vss", "lp", "vss", "ln", "vss", "ln"],
                      pads=["bottom", "bottom", None, None, "bottom", "bottom"])
    p_mid, n_mid_l = lp_y + 210, ln_y + 210
    for x in (strip.regions[0], left.regions[0], right.regions[1]):
        li_to(c, x, lt_y, p_mid if x != strip.regions[0] else xlt_y + 210)
        mcon(c, x, lt_y, pad=False)
    hline(c, "met1", strip.regions[0] - 145, -strip.regions[0] + 145, lt_y, 230)

    # drains: lp on the left, ln on the right, each straight down and along the lower track
    low_track = -11850
    for inner, outer in ((left.regions[1], core.regions[0]), (right.regions[0], core.regions[6])):
        li_to(c, inner, p_mid, n_mid_l)
        li_to(c, outer, n_mid_l, low_track)
        hline(c, "li", min(inner, outer) - 85, max(inner, outer) + 85, low_track, 170)

    # gates: ln to XLN1 and XLP1, lp to XLN2 and XLP2, crossing on met1 at two heights
    jog_low, jog_high = -11245, -11095
    for n_gate, p_device, side in ((2, left, -1), (3, right, 1)):
        gx0, gx1 = core.gates[n_gate]
        px0, px1 = p_device.gates[0]
        cx0, cx1 = (px1 - 150, px1) if side < 0 else (px0, px0 + 150)
        c.box("poly", gx0, ln_y + 420, gx1, jog_high)
        c.box("poly", min(gx0, cx0), jog_low, max(gx1, cx1), jog_high)
        c.box("poly", cx0, jog_low, cx1, lp_y)
    ln_pad_y, lp_pad_y = -11410, -11790
    ln_gate_x, lp_gate_x = core.gate_x(2), core.gate_x(3)
    gap_pad(c, ln_gate_x, ln_pad_y)
    gap_pad(c, lp_gate_x, lp_pad_y)
    mcon(c, ln_gate_x, ln_pad_y, pad=False)
    mcon(c, lp_gate_x, lp_pad_y, pad=False)
    mcon(c, right.regions[0], ln_pad_y, pad=False)
    mcon(c, left.regions[1], lp_pad_y, pad=False)
    hline(c, "met1", ln_gate_x - 145, right.regions[0] + 145, ln_pad_y, 230)
    hline(c, "met1", left.regions[1] - 145, lp_gate_x + 145, lp_pad_y, 230)

    # DETECTOR AND PREAMP RESET
    # Mirrored beside the latch, on the lines that bring xp and xn in from their columns.
    bottom_pad = core.pads[0][1]
    vss_low = -13700
    detector_p = transistor(c, "nfet_01v8", -4245, ln_y, 840, gates("XDP1", "XDP2"), ["ph3", None, "vss"], pads="bottom")
    detector_n = transistor(c, "nfet_01v8", 2735, ln_y, 840, gates("XDN2", "XDN1"), ["vss", None, "ph3"], pads="bottom")
    tap(c, "p", -7000, vss_low - 205, 7000, vss_low + 205, rail=True)
    for x in core.regions[1::2]:
        li_to(c, x, n_mid_l, vss_low)
    for x in (detector_p.regions[2], detector_n.regions[0]):
        li_to(c, x, ln_y + 210, vss_low)

    for sign, column, detector, latch_pad in (
            (-1, xp_x, detector_p, core.pads[0]), (1, xn_x, detector_n, core.pads[5])):
        gate_pads = [pad[0] for pad in detector.pads] + [latch_pad[0]]
        for x in gate_pads:
            mcon(c, x, bottom_pad, pad=False)
        far = min(gate_pads) if sign > 0 else max(gate_pads)
        hline(c, "met1", min(column, far) - 160, max(column, far) + 160, bottom_pad, 230)
        via(c, column, bottom_pad)

    # phaseb to the latch reset, from the axis
    reset_pads = [core.pads[1][0], core.pads[4][0]]
    for x in reset_pads:
        mcon(c, x, bottom_pad, pad=False)
    hline(c, "met1", reset_pads[0] - 145, reset_pads[1] + 145, bottom_pad, 230)
    via(c, 0, bottom_pad)
    vline(c, "met2", 0, bottom_pad, track2, 200)

    # ph3 from both detectors up to the phase latch, crossing the axis on met3 over the latch
    ph3_cross, rstg_cross = -9300, -10500
    for detector, index in ((detector_p, 0), (detector_n, 2)):
        x = detector.regions[index]
        stack_via(c, x, ln_y + 420)
        via2(c, x, ph3_cross)
    c.box("met3", detector_p.regions[0] - 165, ph3_cross - 150, detector_n.regions[2] + 165, ph3_cross + 150)
    x = detector_p.regions[0]
    vline(c, "met2", x, ln_y + 420, track1, 200)
    via(c, x, track1)
    mcon(c, ph_n.regions[1], track1, pad=False)
    hline(c, "met1", x - 160, ph_n.regions[1] + 145, track1, 230)
    x = detector_n.regions[2]
    vline(c, "met2", x, ln_y + 420, ph3_cross, 200)

    # preamp columns, from the precharge devices to the latch inputs
    for x in (xp_x, xn_x):
        vline(c, "met2", x, bottom_pad - 130, tail_y + 340, 260)

    # OUTPUT STAGES AND SR LATCH
    # Starved inverters on the outside, the two NAND gates of the SR latch on one strip between
    # them with vss on the axis; q and qb cross in the gap as lp and ln do in the latch.
    on_y, op_y = -15055, -16675
    on_mid, op_mid = on_y + 210, op_y + 210
    vdd_low = -17150
    # q leaves through a gap in this rail's met1; the tap's li carries vdd across the gap.
    q_exit = -800
    tap(c, "n", -7000, vdd_low - 205, 7000, vdd_low + 205)
    for x in range(-6840, 6841, 360):
        if abs(x - q_exit) > 650:
            mcon(c, x, vdd_low, pad=False)
    well(c, -7180, -15600, 7180, vdd_low - 385)
    inv_left_n = transistor(c, "nfet_01v8", -7070, on_y, 420, gates("XOB4", "XOB2"), ["vss", None, "lpb"],
                            pads=[None, "top"])
    inv_left_p = transistor(c, "pfet_01v8", -5070, op_y, 420, gates("XOB3", "XOB1"), ["vdd", None, "lpb"],
                            pads=None)
    inv_right_n = transistor(c, "nfet_01v8", 1855, on_y, 420, gates("XOB6", "XOB8"), ["lnb", None, "vss"],
                             pads=["top", None])
    inv_right_p = transistor(c, "pfet_01v8", 1855, op_y, 420, gates("XOB5", "XOB7"), ["lnb", None, "vdd"],
                             pads=None)
    nand_n = transistor(c, "nfet_01v8", -1585, on_y, 420, gates("XSR3", "XSR4", "XSR8", "XSR7"),
                        ["q", "-", "vss", "-", "qb"], pads=["top", None, None, "top"])
    nand_p = transistor(c, "pfet_01v8", -1585, op_y, 420, gates("XSR1", "XSR2", "XSR6", "XSR5"),
                        ["vdd", "q", "vdd", "qb", "vdd"], pads=None)
    for lower, upper, index_p, index_n in ((inv_left_p, inv_left_n, 1, 1), (inv_right_p, inv_right_n, 0, 0)):
        x0, x1 = upper.gates[index_n]
        c.box("poly", x0, lower.top, x1, upper.bottom)
    for i in range(4):
        bridge(c, nand_p, nand_n, i)

    for x in (inv_left_n.regions[0], nand_n.regions[2], inv_right_n.regions[2]):
        li_to(c, x, on_mid, vss_low)
    for x in (inv_left_p.regions[0], nand_p.regions[0], nand_p.regions[2], nand_p.regions[4],
              inv_right_p.regions[2]):
        li_to(c, x, op_mid, vdd_low)
    for x in (inv_left_n.regions[2], inv_right_n.regions[0]):
        li_to(c, x, on_mid, op_mid)

    # lp and ln come down from the latch to the inverters
    for region, pad in ((core.regions[0], inv_left_n.pads[1]), (core.regions[6], inv_right_n.pads[0])):
        stack_via(c, region, n_mid_l)
        stack_via(c, *pad)
        vline(c, "met2", region, pad[1], n_mid_l, 200)
        hline(c, "met2", min(region, pad[0]) - 100, max(region, pad[0]) + 100, pad[1], 200)

    # lpb and lnb to the NAND gates
    for drain, pad in ((inv_left_n.regions[2], nand_n.pads[0]), (inv_right_n.regions[0], nand_n.pads[3])):
        mcon(c, drain, on_mid, pad=False)
        mcon(c, *pad, pad=False)
        hline(c, "met1", min(drain, pad[0]) - 145, max(drain, pad[0]) + 145, on_mid, 230)
        vline(c, "met1", pad[0], on_mid, pad[1] + 145, 230)

    # q and qb
    q_y, qb_y, join_y = -15400, -15800, -15650
    for n_drain, p_drain, gate, y, in ((nand_n.regions[0], nand_p.regions[1], 2, q_y),
                                       (nand_n.regions[4], nand_p.regions[3], 1, qb_y)):
        li_to(c, n_drain, on_mid, join_y)
        li_to(c, p_drain, op_mid, min(join_y, y) if y > join_y else join_y)
        li_to(c, p_drain, join_y, y)
        hline(c, "li", min(n_drain, p_drain) - 85, max(n_drain, p_drain) + 85, join_y, 170)
        gx = nand_n.gate_x(gate)
        gap_pad(c, gx, y)
        mcon(c, gx, y, pad=False)
        mcon(c, p_drain, y, pad=False)
        hline(c, "met1", min(gx, p_drain) - 145, max(gx, p_drain) + 145, y, 230)
    q_label = (nand_p.regions[1] // 2, q_y)

    # limiter gates: XOB4 and XOB8 on vdd, XOB3 and XOB7 on vss, tied across the gap
    for sign, n_dev, p_dev, n_gate, p_gate, vss_region, vdd_region in (
            (-1, inv_left_n, inv_left_p, 0, 0, inv_left_n.regions[0], inv_left_p.regions[0]),
            (1, inv_right_n, inv_right_p, 1, 1, inv_right_n.regions[2], inv_right_p.regions[2])):
        tie_vdd, tie_vss = sign * 6000, sign * 3500
        c.box("poly", tie_vdd - 135, -15400, tie_vdd + 135, on_y)
        gap_pad(c, tie_vdd, -15400)
        li_to(c, vdd_region, op_mid, -15400)
        hline(c, "li", min(tie_vdd, vdd_region) - 85, max(tie_vdd, vdd_region) + 85, -15400, 170)
        c.box("poly", tie_vss - 135, op_y + 420, tie_vss + 135, -15850)
        gap_pad(c, tie_vss, -15850)
        mcon(c, tie_vss, -15850, pad=False)
        li_to(c, vss_region, on_mid, -15850)
        mcon(c, vss_region, -15850, pad=False)
        hline(c, "met1", min(tie_vss, vss_region) - 145, max(tie_vss, vss_region) + 145, -15850, 230)

    # SUPPLY STRAPS
    # Two met2 straps join the logic rail, the latch's vss rail, the NMOS quad's taps and the
    # limiter ties, so the logic's return current does not pass through the quad's body taps.
    # vdd rails are tied on the left.
    strap_top = dummy_pad_y
    quad_tap_y = -2300
    for x in (-6300, 6300):
        via(c, x, vss_y)
        via(c, x, vss_low)
        vline(c, "met2", x, vss_low, strap_top, 260)
        tap_x = 5020 if x > 0 else -5020
        mcon(c, tap_x, quad_tap_y, pad=False)
        hline(c, "met1", min(x, tap_x) - 160, max(x, tap_x) + 160, quad_tap_y, 230)
        via(c, x, quad_tap_y)
    # Limiter gates on vss in metal. A gate tied only through the substrate would follow its
    # bounce, and LVS cannot see the difference. XLT's tie lands on the right strap. XMTP's runs
    # down on met3 and across on met2 to the left strap, and a mirrored line to the right strap
    # keeps the preamp and latch tracks' coupling to vss the same on both sides.
    stack_via(c, 6300, xlt_pad[1])
    tie_x, tie_y = xmtp_tie
    via2(c, tie_x, tie_y)
    for x in (tie_x, -tie_x):
        via2(c, x, strap_top)
        vline(c, "met3", x, strap_top, tie_y, 300)
        strap = -6300 if x < 0 else 6300
        hline(c, "met2", min(x, strap) - 130, max(x, strap) + 130, strap_top, 260)

    via(c, -5800, vdd_y)
    via(c, -5800, vdd_low)
    vline(c, "met2", -5800, vdd_low, vdd_y, 260)

    # BUNDLE
    # phase, rstg, oneway, clk and onewayb rise from the logic to the tail and precharge, clk on
    # met4 up the axis over the centres of both crossings.
    tail_pad_y = tail.pads[0][1]
    via2(c, bundle["phase"], tail_pad_y)
    vline(c, "met3", bundle["phase"], pad_y, tail_pad_y, 300)
    vline(c, "met2", bundle["oneway"], oneway_y, oneway_jog, 200)
    vline(c, "met4", bundle["clk"], clk_y, clk_y_top, 330)
    # rstg crosses the logic on met3 and rises at XMTC's own x, between phase and oneway
    stack_via(c, nor_n.regions[0], track1)
    via2(c, nor_n.regions[0], track1)
    rstg_up = tail.pads[1][0]
    hline(c, "met3", reset_p.gate_x(0) - 165, reset_n.gate_x(0) + 165, -6860, 300)
    via2(c, rstg_up, track1)
    vline(c, "met2", rstg_up, track1, tail_pad_y, 200)
    # onewayb crosses to the bundle on met3 over the pads, so it rises where xp and xn are alike.
    stack_via(c, onewayb_x, -7005)
    onewayb_y = -5400
    vline(c, "met2", onewayb_x, -7005, onewayb_y, 200)
    via2(c, onewayb_x, onewayb_y)
    hline(c, "met3", bundle["onewayb"] - 165, onewayb_x + 165, onewayb_y, 300)
    via2(c, bundle["onewayb"], onewayb_y)
    vline(c, "met2", bundle["onewayb"], onewayb_y, tail_pad_y, 200)

    # LABELS
    labels = [
        ("inp", inp_x, 0, "met2"), ("inn", inn_x, 0, "met2"), ("clk", 2000, clk_y_top, "met1"),
        ("oneway", 1000, oneway_y, "met1"), ("q", q_label[0], q_label[1], "met1"),
        ("vddp", 0, rail_y, "met1"), ("vdd", 0, vdd_y, "met1"), ("vss", 0, vss_low, "met1"),
        ("xp", xp_x, 0, "met2"), ("xn", xn_x, 0, "met2"), ("ps", 0, 4000, "li"), ("ns", 0, -5500, "li"),
        ("phase", bundle["phase"], 0, "met3"), ("phaseb", 0, -9000, "met2"), ("rstg", bundle["rstg"], 0, "met2"),
        ("onewayb", bundle["onewayb"], 0, "met2"), ("ph3", detector_p.regions[0], -8000, "met2"),
        ("lt", 0, lt_y, "met1"), ("lp", left.regions[1], p_mid, "li"), ("ln", right.regions[0], p_mid, "li"),
        ("lpb", inv_left_n.regions[2], -15200, "li"), ("lnb", inv_right_n.regions[0], -15200, "li"),
        ("qb", (nand_p.regions[3] + nand_n.gate_x(1)) // 2, qb_y, "met1"),
        ("pre", 0, pre_y, "li"),
    ]
    for net, x, y, layer in labels:
        c.label(net, x, y, layer)

    # PINS AND BOUNDARY
    # The supplies run across the cell as met1 straps with a pin at each end. inp and inn leave
    # at the side edges, which face the arrays; q, clk and oneway leave at the SR latch's end,
    # which faces the controller.
    bottom = vdd_low - 450
    for net, y, width in (("vddp", rail_y, 370), ("vss", vss_low, 370), ("vdd", vdd_low, 370)):
        if net == "vdd":
            hline(c, "met1", -rim, q_exit - 500, y, width)
            hline(c, "met1", q_exit + 500, rim, y, width)
        else:
            hline(c, "met1", -rim, rim, y, width)
        for x0 in (-rim, rim - 400):
            c.pin(net, "met1", x0, y - width // 2, x0 + 400, y + width // 2)
    vline(c, "met1", q_exit, bottom, q_y + 115, 230)
    c.pin("q", "met1", q_exit - 115, bottom, q_exit + 115, bottom + 400)
    for net, x, y in (("clk", bundle["clk"], clk_y), ("oneway", oneway_drop, oneway_y)):
        vline(c, "met4", x, bottom, y, 330)
        c.pin(net, "met4", x - 165, bottom, x + 165, bottom + 400)
    top = c.cell.bbox().top
    c.box("boundary", -rim, bottom, rim, top)
    return row_a


def check_fingers(canvas):
    for name, (kind, w, l, fingers) in SIZES.items():
        drawn = canvas.fingers.get(name, 0)
        if drawn != fingers:
            raise SystemExit(f"{name}: {drawn} fingers drawn, {fingers} in the table")


def main():
    parser = argparse.ArgumentParser(description="Draw the comparator to GDS.")
    parser.add_argument("gds", nargs="?", default="build/gds/comparator.gds")
    parser.add_argument("--partial", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()
    canvas = Canvas("comparator")
    draw(canvas)
    if not args.partial:
        check_fingers(canvas)
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    canvas.write(args.gds)
    box = canvas.cell.dbbox()
    print(f"{args.gds}: {box.width():.2f} um x {box.height():.2f} um")


if __name__ == "__main__":
    main()
