import argparse
import sys

# SWING OVER VDD
# Logic nets swing rail to rail. The preamp and tail nodes were read peak to peak from a
# transient of the cmp_energy deck at typical, bidirectional mode, on the extracted comparator.
# Nets missing here (supplies, inputs, clk, oneway and onewayb) do not switch in a decision.
SWING = {
    "xp": 0.54, "xn": 0.54, "ps": 0.22, "ns": 0.16, "lt": 0.66, "ls": 0.32, "ph3": 0.65,
    "pre": 0.19, "pt": 0.33, "pt2": 0.48, "pt3": 0.24, "nt": 0.12, "dp1": 0.15, "dn1": 0.15,
    "dlim": 0.36, "ph2": 0.40, "rstg1": 0.84, "sr1": 0.81, "sr2": 0.83,
    "obp1": 0.41, "obn1": 0.42, "obp2": 0.15, "obn2": 0.16,
    "phase": 1.0, "phaseb": 1.0, "rstg": 1.0, "lp": 1.0, "ln": 1.0, "lpb": 1.0, "lnb": 1.0,
    "q": 1.0, "qb": 1.0,
}

# Nets of the mode inverter, reset gate, detector, phase latch, latch reset, output stages and SR latch
LOGIC = {
    "onewayb", "rstg", "rstg1", "ph3", "dp1", "dn1", "phase", "phaseb", "ph2", "dlim",
    "lpb", "lnb", "obp1", "obp2", "obn1", "obn2", "q", "qb", "sr1", "sr2",
}


def read_wiring(path):
    """Sum of the wiring capacitors (Cw lines) that name each net, in fF."""
    totals = {}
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
            for net in fields[1:3]:
                totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise SystemExit(f"{path}: no wiring capacitors found")
    return totals


def summary(totals):
    equivalent = sum(value * SWING.get(net, 0.0) for net, value in totals.items())
    logic = [(value, net) for net, value in totals.items() if net in LOGIC]
    largest = max(logic) if logic else (0.0, "")
    return equivalent, largest


def main():
    parser = argparse.ArgumentParser(description="Per-net wiring of an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--before", help="an older extraction to compare with")
    args = parser.parse_args()

    after = read_wiring(args.netlist)
    before = read_wiring(args.before) if args.before else None

    nets = sorted(set(after) | set(before or {}), key=lambda net: -after.get(net, 0.0))
    if before:
        print("| net | swing | before fF | after fF |")
        print("|---|---|---|---|")
    else:
        print("| net | swing | wiring fF |")
        print("|---|---|---|")
    for net in nets:
        if net not in SWING:
            continue
        row = f"| {net} | {SWING[net]:.2f} |"
        if before:
            row += f" {before.get(net, 0.0):.2f} |"
        print(row + f" {after.get(net, 0.0):.2f} |")

    for label, totals in (("before", before), ("after", after)):
        if totals is None:
            continue
        equivalent, (value, net) = summary(totals)
        print(f"{label}: rail_to_rail_fF = {equivalent:.2f}, largest_logic = {net} {value:.2f} fF")


if __name__ == "__main__":
    sys.exit(main())
