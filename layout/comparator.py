import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout.draw import Row, Segment, draw, stack_from_spec  # noqa: E402

# SIZES
# name: (kind, total w, l, fingers), as in circuits/comparator.spice. The input pairs are drawn as
# two halves of two fingers each. The dummies are not in the netlist: every terminal is on the rail
# or the bulk, so LVS drops them.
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
    "dummy_p": ("pfet_01v8_lvt", 1.0, 2.0, 1),
    "dummy_n": ("nfet_01v8", 0.75, 1.0, 1),
}

PORTS = ["inp", "inn", "clk", "oneway", "q", "vddp", "vdd", "vss"]

# Nets wired as mirror images of each other
PAIRS = [("xp", "xn"), ("lp", "ln"), ("inp", "inn"), ("lpb", "lnb")]

# Nets kept a free track and two free columns away from other wiring
QUIET = {"xp", "xn", "lp", "ln"}

# The pair's source runs up the axis, so it sees both halves alike
CENTRE = ["ps"]

# The vddp column stays over the precharge tap, so the tail row's channel keeps its order
FIXED = {"vddp": -15}


def rows():
    def stacks(*specs):
        return [stack_from_spec(spec, SIZES) for spec in specs]

    # CROSS-QUADS
    # Each half of an input device is two fingers around its own drain. Row a holds the halves
    # A B, row b the halves B A, so each device's centroid is the centre of the quad.
    pmos_a = ["ps", ("dummy_p", "ps"), "ps", ("XMP1", "inp"), "xp", ("XMP1", "inp"), "ps",
              ("XMP2", "inn"), "xn", ("XMP2", "inn"), "ps", ("dummy_p", "ps"), "ps"]
    pmos_b = ["ps", ("dummy_p", "ps"), "ps", ("XMP2", "inn"), "xn", ("XMP2", "inn"), "ps",
              ("XMP1", "inp"), "xp", ("XMP1", "inp"), "ps", ("dummy_p", "ps"), "ps"]
    nmos_a = ["ns", ("XMN1", "inp"), "xp", ("XMN1", "inp"), "ns", ("XMN2", "inn"), "xn",
              ("XMN2", "inn"), "ns"]
    nmos_b = ["ns", ("XMN2", "inn"), "xn", ("XMN2", "inn"), "ns", ("XMN1", "inp"), "xp",
              ("XMN1", "inp"), "ns"]
    dummy_n = ["vss", ("dummy_n", "vss"), "vss"]

    return [
        Row([Segment("p", "ps", stacks(pmos_a))], axis=(0, 0, 0)),
        Row([Segment("p", "ps", stacks(pmos_b))], axis=(0, 0, 0)),
        # oneway precharge
        # The tap and the mode switch sit out to the left, where the vddp column lands, so no vddp
        # wiring lies under xp, xn or ps. Their fall after the hand-over would draw on vddp. The
        # well of the pair reaches past both preamp columns, so they see it alike.
        Row([
            Segment("p", "vddp", stacks(["vddp", ("XPO", "onewayb"), "pre"]), margin=600),
            Segment("p", "vddp", stacks(["xp", ("XPP", "clk"), "pre", ("XPN", "clk"), "xn"]),
                    margin=1400, tap=False),
        ], axis=(1, 0, 0)),
        Row([Segment("n", "vss", stacks(dummy_n, nmos_a, dummy_n))], axis=(0, 1, 1)),
        Row([Segment("n", "vss", stacks(dummy_n, nmos_b, dummy_n))], axis=(0, 1, 1)),
        # detector, preamp reset, regenerative latch, NMOS tail, phase and reset logic
        Row([Segment("n", "vss", stacks(
            ["ns", ("XMTS2", "phase"), "nt", ("XMTN", "vdd"), "vss"],
            ["phase", ("XPI2", "phaseb"), "vss"],
            ["phaseb", ("XPH5", "clk"), "ph3", ("XPH7", "phase"), "vss", ("XPH8", "oneway"), "ph3"],
            ["rstg", ("XRG3", "clk"), "vss", ("XRG4", "oneway"), "rstg"],
            ["ph3", ("XDP1", "xp"), "dp1", ("XDP2", "xp"), "vss"],
            ["xp", ("XRP", "rstg"), "vss"],
            ["lp", ("XLR1", "phaseb"), "vss", ("XLI1", "xp"), "lp", ("XLN1", "ln"), "vss",
             ("XLN2", "lp"), "ln", ("XLI2", "xn"), "vss", ("XLR2", "phaseb"), "ln"],
            ["vss", ("XRN", "rstg"), "xn"],
            ["vss", ("XDN2", "xn"), "dn1", ("XDN1", "xn"), "ph3"],
        ))], axis=(0, 4, 8)),
        # PMOS tail in its own well, reset and phase logic, latch PMOS
        Row([
            Segment("p", "vddp", stacks(
                ["vddp", ("XMTP", "vss"), "pt", ("XMTS", "phase"), "pt2", ("XMTC", "rstg"), "pt3",
                 ("XMTO", "oneway"), "ps"],
            )),
            Segment("p", "vdd", stacks(
                ["vdd", ("XRG1", "clk"), "rstg1", ("XRG2", "oneway"), "rstg"],
                ["phase", ("XPI1", "phaseb"), "vdd"],
                ["vdd", ("XPH1", "clk"), "phaseb", ("XPH3", "phase"), "ph2", ("XPH4", "oneway"), "dlim"],
                ["lp", ("XLP1", "ln"), "lt", ("XLP2", "lp"), "ln"],
                ["dlim", ("XDL", "vss"), "vdd"],
            )),
        ], axis=(1, 3, 3)),
        # output stages, ready gate, output latch, mode inverter and the latch tail
        Row([Segment("p", "vdd", stacks(
            ["vdd", ("XLT", "vss"), "ls", ("XLS", "phaseb"), "lt"],
            ["q", ("XSR1", "lpb"), "vdd", ("XSR2", "qb"), "q"],
            ["vdd", ("XOB3", "vss"), "obp1", ("XOB1", "lp"), "lpb"],
            ["lnb", ("XOB5", "ln"), "obn1", ("XOB7", "vss"), "vdd"],
            ["qb", ("XSR5", "lnb"), "vdd", ("XSR6", "q"), "qb"],
            ["onewayb", ("XOI1", "oneway"), "vdd"],
        ))], axis=(0, 2, 4)),
        Row([Segment("n", "vss", stacks(
            ["vss", ("XOB4", "vdd"), "obp2", ("XOB2", "lp"), "lpb"],
            ["q", ("XSR3", "lpb"), "sr1", ("XSR4", "qb"), "vss", ("XSR8", "q"), "sr2", ("XSR7", "lnb"), "qb"],
            ["lnb", ("XOB6", "ln"), "obn2", ("XOB8", "vdd"), "vss"],
            ["onewayb", ("XOI2", "oneway"), "vss"],
        ))], axis=(0, 1, 3)),
    ]


def check_fingers(rows):
    drawn = {}
    for row in rows:
        for segment in row.segments:
            for stack in segment.stacks:
                for gate in stack.gates:
                    drawn[gate.device] = drawn.get(gate.device, 0) + 1
    for name, (kind, w, l, fingers) in SIZES.items():
        if name.startswith("dummy"):
            continue
        if drawn.get(name, 0) != fingers:
            raise SystemExit(f"{name}: {drawn.get(name, 0)} fingers drawn, {fingers} in the table")


def main():
    parser = argparse.ArgumentParser(description="Draw the comparator to GDS.")
    parser.add_argument("gds", nargs="?", default="build/gds/comparator.gds")
    args = parser.parse_args()
    floorplan = rows()
    check_fingers(floorplan)
    layout, cell = draw(floorplan, PAIRS, PORTS, "comparator", QUIET, CENTRE, FIXED)
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    layout.write(args.gds)
    box = cell.dbbox()
    print(f"{args.gds}: {box.width():.2f} um x {box.height():.2f} um")


if __name__ == "__main__":
    main()
