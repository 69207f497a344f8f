import argparse
import sys

# SWING OVER VDD
# Logic nets swing rail to rail. The preamp and tail nodes were read peak to peak from a
# transient of the cmp_energy deck at typical, bidirectional mode, on the extracted comparator.
# Nets missing here (supplies, inputs, oneway and onewayb) do not switch in a decision.
SWING = {
    "xp": 0.54, "xn": 0.54, "ps": 0.22, "ns": 0.16, "lt": 0.66, "ls": 0.32, "ph3": 0.65,
    "pre": 0.19, "pt": 0.33, "pt2": 0.48, "pt3": 0.24, "nt": 0.12, "dp1": 0.15, "dn1": 0.15,
    "dlim": 0.36, "ph2": 0.40, "rstg1": 0.84, "sr1": 0.81, "sr2": 0.83,
    "obp1": 0.41, "obn1": 0.42, "obp2": 0.15, "obn2": 0.16,
    "phase": 1.0, "phaseb": 1.0, "rstg": 1.0, "lp": 1.0, "ln": 1.0, "lpb": 1.0, "lnb": 1.0,
    "q": 1.0, "qb": 1.0,
}

# clk swings rail to rail in every decision, but the cclk driver charges it, not the comparator's
# VDD pin, so it is kept out of the equivalent that cmp_energy pays for.
CLOCK = "clk"

# Nets of the mode inverter, reset gate, detector, phase latch, latch reset, output stages and SR latch
LOGIC = {
    "onewayb", "rstg", "rstg1", "ph3", "dp1", "dn1", "phase", "phaseb", "ph2", "dlim",
    "lpb", "lnb", "obp1", "obp2", "obn1", "obn2", "q", "qb", "sr1", "sr2",
}

# Matched pairs whose couplings must agree
PAIRS = (("xp", "xn"), ("lp", "ln"))
COUPLING_LIMIT = 0.02

# Nets drawn as mirror images of each other. Such a net is compared with its twin seen from the
# other side (inp onto xp against inn onto xn), since its own couplings to a pair differ by design.
MIRROR = {
    "inp": "inn", "xp": "xn", "lp": "ln", "lpb": "lnb", "dp1": "dn1",
    "obp1": "obn1", "obp2": "obn2", "sr1": "sr2", "q": "qb",
}
MIRROR.update({twin: net for net, twin in list(MIRROR.items())})


def read_capacitors(path):
    """Each wiring capacitor (Cw line) as (net, net, fF)."""
    capacitors = []
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            fields = line.split()
            if not fields or not fields[0].upper().startswith("CW"):
                continue
            try:
                if len(fields) != 4:
                    raise ValueError("four fields expected")
                value = float(fields[3]) * 1e15
            except ValueError as error:
                raise SystemExit(f"{path}:{number}: unreadable capacitor line: {line.strip()} ({error})")
            capacitors.append((fields[1], fields[2], value))
    if not capacitors:
        raise SystemExit(f"{path}: no wiring capacitors found")
    return capacitors


def read_wiring(path):
    """Sum of the wiring capacitors that name each net, in fF."""
    totals = {}
    for first, second, value in read_capacitors(path):
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def summary(totals):
    equivalent = sum(value * SWING.get(net, 0.0) for net, value in totals.items())
    logic = [(value, net) for net, value in totals.items() if net in LOGIC]
    largest = max(logic) if logic else (0.0, "")
    return equivalent, largest


def coupling(capacitors, one, other):
    return sum(value for a, b, value in capacitors if {a, b} == {one, other})


def couplings(capacitors, pair):
    """Coupling of every other net onto the pair: {label: (onto first, onto second)}. A mirrored net
    is set against its twin, labelled "inp>xp, inn>xn" style, and each such pairing appears once."""
    first, second = pair
    nets = {net for a, b, _ in capacitors for net in (a, b)} - set(pair)
    table = {}
    for net in sorted(nets):
        twin = MIRROR.get(net, net)
        if twin != net and twin < net and twin in nets:
            continue
        for aggressor, victim, partner, other in ((net, first, twin, second), (twin, first, net, second)):
            if twin == net and victim != first:
                continue
            label = net if twin == net else f"{aggressor}>{victim}, {partner}>{other}"
            table[label] = (coupling(capacitors, aggressor, victim), coupling(capacitors, partner, other))
            if twin == net:
                break
    return table


def unequal(capacitors, limit=COUPLING_LIMIT):
    """(pair, net, onto first, onto second) wherever the two differ by limit or more, largest first."""
    rows = []
    for pair in PAIRS:
        for net, (to_first, to_second) in couplings(capacitors, pair).items():
            if abs(to_first - to_second) >= limit - 1e-9:
                rows.append((pair, net, to_first, to_second))
    return sorted(rows, key=lambda row: -abs(row[2] - row[3]))


def main():
    parser = argparse.ArgumentParser(description="Per-net wiring and unequal couplings of an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--before", help="an older extraction to compare with")
    args = parser.parse_args()

    after_caps = read_capacitors(args.netlist)
    before_caps = read_capacitors(args.before) if args.before else None
    after = read_wiring(args.netlist)
    before = read_wiring(args.before) if args.before else None

    # WIRING BY NET
    nets = sorted(set(after) | set(before or {}), key=lambda net: -after.get(net, 0.0))
    nets = [net for net in nets if net in SWING] + [CLOCK]
    if before:
        print("| net | swing | before fF | after fF |")
        print("|---|---|---|---|")
    else:
        print("| net | swing | wiring fF |")
        print("|---|---|---|")
    for net in nets:
        name = f"{net} (cclk driver)" if net == CLOCK else net
        row = f"| {name} | {SWING.get(net, 1.0):.2f} |"
        if before:
            row += f" {before.get(net, 0.0):.2f} |"
        print(row + f" {after.get(net, 0.0):.2f} |")

    for label, totals in (("before", before), ("after", after)):
        if totals is None:
            continue
        equivalent, (value, net) = summary(totals)
        clock = totals.get(CLOCK, 0.0)
        print(f"{label}: rail_to_rail_fF = {equivalent:.2f}, with clk = {equivalent + clock:.2f}, "
              f"largest_logic = {net} {value:.2f} fF")

    # UNEQUAL COUPLINGS
    for label, capacitors in (("before", before_caps), ("after", after_caps)):
        if capacitors is None:
            continue
        print()
        print(f"{label}: couplings onto xp/xn and lp/ln that differ by {COUPLING_LIMIT} fF or more")
        print("| pair | net | to first fF | to second fF | difference fF |")
        print("|---|---|---|---|---|")
        for (first, second), net, to_first, to_second in unequal(capacitors):
            print(f"| {first}/{second} | {net} | {to_first:.3f} | {to_second:.3f} | {to_first - to_second:+.3f} |")


if __name__ == "__main__":
    sys.exit(main())
