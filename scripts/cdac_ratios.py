import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from donut_sar import model, ratios  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Element ratio errors of an extracted array.")
    parser.add_argument("netlist", help="netlist holding the cdac subcircuit")
    parser.add_argument("--unit-ff", type=float, required=True,
                        help="one unit's capacitance at the corner, in fF")
    args = parser.parse_args()
    unit = args.unit_ff * 1e-15
    try:
        found = ratios.element_ratios(args.netlist, unit)
    except model.ModelInputError as error:
        sys.exit(f"cdac_ratios: {error}")
    print(ratios.table(found, unit))


if __name__ == "__main__":
    main()
