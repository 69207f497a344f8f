import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout.draw import Canvas, tap, via, via2  # noqa: E402

# PITCH (nm)
# Across, the bottom plate carries a 450 nm tab on its left for the via2 (or the ring's via3), and
# the next plate must stay 1.34 um from this capm (Magic's capm.11). Up, plates sit 1.2 um apart.
PITCH_X = 4800
PITCH_Y = 4480
CAPM = 3000
PLATE = 140              # met3 beyond the capm
TAB = 450
COLUMNS = 32
ROWS = 16

# TRACKS
TRACK = 300
BINARY_TRACKS = [-1100, -550, 0, 550, 1100]   # offsets from the unit's centre, under its capm
BUS_PITCH = 800
BUS_WIDTH = 400
MARGIN = 1000

SEGMENTS = 7


def centre(column, row):
    return column * PITCH_X, row * PITCH_Y


def tab_x(column):
    # Magic measures capm.8 from the via2 grown to its contact size, so the via keeps 0.16 um
    # from the capm, not the 0.1 um of the rule.
    return centre(column, 0)[0] - CAPM // 2 - 260


# PLACEMENT
def binary_element(quarter_column, quarter_row, left, upper):
    """Element of a binary unit by its distance from the centre, in units, inside its quadrant."""
    if quarter_row == 0 and quarter_column == 0:
        return {(True, True): "e0", (False, True): "e1", (True, False): "e1", (False, False): "vcm"}[(left, upper)]
    if quarter_row == 0:
        return "e2"
    if quarter_row == 1:
        return "e3"
    if quarter_row <= 3:
        return "e4"
    return "e5"


def element_at(column, row):
    left = column < COLUMNS // 2
    upper = row >= ROWS // 2
    distance = (COLUMNS // 2 - 1 - column) if left else (column - COLUMNS // 2)
    quarter_row = (row - ROWS // 2) if upper else (ROWS // 2 - 1 - row)
    pair = distance // 2
    if pair == 0:
        return binary_element(distance % 2, quarter_row, left, upper)
    return f"e{5 + pair}"


def placement():
    return {(column, row): element_at(column, row) for column in range(COLUMNS) for row in range(ROWS)}


# DRAWING
def plate(canvas, column, row):
    x, y = centre(column, row)
    half = CAPM // 2
    canvas.box("capm", x - half, y - half, x + half, y + half)
    canvas.box("met3", x - half - TAB, y - half - PLATE, x + half + PLATE, y + half + PLATE)
    for dx in (-400, 0, 400):
        for dy in (-400, 0, 400):
            canvas.square("via3", x + dx, y + dy, 200)


def ring_unit(canvas, column, row):
    """A dummy of the ring: its capm tied to its own bottom plate through the tab."""
    plate(canvas, column, row)
    x, y = centre(column, row)
    tab_via = x - CAPM // 2 - 240
    canvas.square("via3", tab_via, y, 200)
    canvas.box("met4", tab_via - 165, y - 1000, x + 1000, y + 1000)


def ring(canvas):
    spots = [(column, row) for column in range(-1, COLUMNS + 1) for row in (-1, ROWS)]
    spots += [(column, row) for column in (-1, COLUMNS) for row in range(ROWS)]
    for column, row in spots:
        ring_unit(canvas, column, row)

    # Bridges join the ring's plates into one VCM loop.
    for column in range(-1, COLUMNS):
        for row in (-1, ROWS):
            x, y = centre(column, row)
            canvas.box("met3", x + CAPM // 2 + PLATE, y - 500, x + PITCH_X - CAPM // 2 - TAB, y + 500)
    for column in (-1, COLUMNS):
        for row in range(-1, ROWS):
            x, y = centre(column, row)
            canvas.box("met3", x - 500, y + CAPM // 2 + PLATE, x + 500, y + PITCH_Y - CAPM // 2 - PLATE)


def top_plate(canvas):
    """Met4 pads over every capm, a spine up each column, and three straps across the array."""
    bottom_gap = -PITCH_Y // 2
    top_gap = (ROWS - 1) * PITCH_Y + PITCH_Y // 2
    for column in range(COLUMNS):
        x, _ = centre(column, 0)
        canvas.box("met4", x - 500, bottom_gap - 500, x + 500, top_gap + 500)
        for row in range(ROWS):
            _, y = centre(column, row)
            canvas.box("met4", x - 1000, y - 1000, x + 1000, y + 1000)
    left = centre(0, 0)[0] - 500
    right = centre(COLUMNS - 1, 0)[0] + 500
    for y in (bottom_gap, top_gap):
        canvas.box("met4", left, y - 500, right, y + 500)
    return left, right


def stub(canvas, x_from, x_to, y):
    """Via stack from a plate's tab down to met1, across to a track, and up to met2."""
    via2(canvas, x_from, y)
    via(canvas, x_from, y)
    canvas.box("met1", min(x_from, x_to) - 160, y - 130, max(x_from, x_to) + 160, y + 130)
    via(canvas, x_to, y)


def bottom_plates(canvas, spots):
    """Each column drops its element tracks on met2 to the bus below the ring. Returns the tracks
    as {element: [(x, lowest y of the track)]}."""
    tracks = {}
    ring_y = centre(0, -1)[1]
    for column in range(COLUMNS):
        elements = sorted({spots[(column, row)] for row in range(ROWS)}, key=track_order)
        x0 = tab_x(column)
        if len(elements) == 1:
            name = elements[0]
            for row in range(ROWS):
                via2(canvas, x0, centre(column, row)[1])
            top = centre(column, ROWS - 1)[1]
            tracks.setdefault(name, []).append((x0, top))
            continue

        # Binary columns: one met2 track under the capms for each element of the column, reached
        # from each plate's tab on met1.
        x_mid = centre(column, 0)[0]
        for offset, name in zip(BINARY_TRACKS, elements):
            rows = [row for row in range(ROWS) if spots[(column, row)] == name]
            track_x = x_mid + offset
            for row in rows:
                stub(canvas, x0, track_x, centre(column, row)[1])
            top = centre(column, max(rows))[1]
            tracks.setdefault(name, []).append((track_x, top))
            if name == "vcm":
                stub(canvas, x0, track_x, ring_y)
    return tracks


def track_order(name):
    return 99 if name == "vcm" else int(name[1:])


def draw(canvas):
    spots = placement()
    for (column, row) in spots:
        plate(canvas, column, row)
    ring(canvas)
    left, right = top_plate(canvas)

    # BUS
    ring_bottom = centre(0, -1)[1] - CAPM // 2 - PLATE
    order = [f"e{index}" for index in range(6 + SEGMENTS)]
    bus_y = {name: ring_bottom - 1200 - index * BUS_PITCH for index, name in enumerate(order)}
    lowest = bus_y[order[-1]] - BUS_WIDTH // 2
    floor = lowest - 2600
    tracks = bottom_plates(canvas, spots)

    # PORTS
    pins = {}
    for name, runs in tracks.items():
        xs = sorted(x for x, _ in runs)
        pin_x = min(xs, key=lambda x: abs(x - centre(COLUMNS // 2, 0)[0] + PITCH_X // 2))
        for x, top in runs:
            low = floor if x == pin_x else bus_y[name] - BUS_WIDTH // 2
            canvas.box("met2", x - TRACK // 2, low, x + TRACK // 2, top + 150)
            if name != "vcm":
                via(canvas, x, bus_y[name])
        if name != "vcm":
            canvas.box("met1", xs[0] - 160, bus_y[name] - BUS_WIDTH // 2, xs[-1] + 160, bus_y[name] + BUS_WIDTH // 2)
        pins[name] = pin_x

    # The top port leaves on the array's centre line at the edge that faces the comparator. The N
    # array is this cell mirrored about the comparator's axis, so both ports land on one track at
    # the same distance from that axis and the two plates reach the comparator by equal routes.
    edge_x = centre(COLUMNS, 0)[0] + CAPM // 2 + PLATE + MARGIN
    centre_y = (ROWS - 1) * PITCH_Y // 2
    canvas.box("met4", left, centre_y - 500, edge_x, centre_y + 500)
    canvas.box("met4_pin", edge_x - 1000, centre_y - 500, edge_x, centre_y + 500)
    canvas.label("top", edge_x - 500, centre_y, "met4")

    for name, x in pins.items():
        canvas.box("met2_pin", x - TRACK // 2, floor, x + TRACK // 2, floor + 1000)
        canvas.label(name, x, floor + 500, "met2")

    west = centre(-1, 0)[0] - CAPM // 2 - TAB - MARGIN

    # SUBSTRATE TIE
    # Extraction puts the plates' and wires' capacitance to substrate on this tap's net, which
    # would otherwise float.
    tap_y = lowest - 1100
    tap(canvas, "p", west + 500, tap_y - 205, edge_x - 500, tap_y + 205, rail=True)
    canvas.box("met1", west, tap_y - 185, west + 1000, tap_y + 185)
    canvas.box("met1_pin", west, tap_y - 185, west + 1000, tap_y + 185)
    canvas.label("vss", west + 500, tap_y, "met1")
    north = centre(0, ROWS)[1] + CAPM // 2 + PLATE + MARGIN
    canvas.box("boundary", west, floor, edge_x, north)
    return spots


def check_units(spots):
    counts = {}
    for name in spots.values():
        counts[name] = counts.get(name, 0) + 1
    expected = {f"e{index}": 2 ** index for index in range(6)}
    expected.update({f"e{6 + index}": 64 for index in range(SEGMENTS)})
    expected["vcm"] = 1
    if counts != expected:
        raise SystemExit(f"units placed {counts}, not {expected}")


def main():
    parser = argparse.ArgumentParser(description="Draw one side of the capacitor array to GDS.")
    parser.add_argument("gds", nargs="?", default="build/gds/cdac.gds")
    args = parser.parse_args()
    canvas = Canvas("cdac")
    spots = draw(canvas)
    check_units(spots)
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    canvas.layout.write(args.gds)
    box = canvas.cell.dbbox()
    print(f"{args.gds}: {box.width():.2f} um x {box.height():.2f} um")


if __name__ == "__main__":
    main()
