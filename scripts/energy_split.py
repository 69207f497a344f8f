#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from donut_sar.energy_split import SplitError, main  # noqa: E402

if __name__ == "__main__":
    try:
        main()
    except SplitError as error:
        sys.exit(f"energy_split: {error}")
