"""Write doc/crossings.md from the run folders of make crossings and make mc."""

import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")

# BLOCK BUDGETS
# bench, figure, bound, limit, words for the table
BUDGETS = [
    ("sampler_ron", "ron_max_ohm", "max", 1000, "worst on-resistance, 0 to 1.5 V (ohm)"),
    ("sampler_ron", "ron_even_spread_ohm", "max", 300, "spread of its even part (ohm)"),
    ("sampler_ron", "injection_lsb", "max", 0.2, "differential injection at ±95% (LSB)"),
    ("sampler_ron", "stress_margin_v", "min", 0, "gate stress margin to VDD + 0.1 V (V)"),
    ("sampler_hold", "droop_lsb", "max", 0.1, "droop over a frame, inputs swapped (LSB)"),
    ("dacdrv_settle", "settle_lsb", "max", 0.25, "64-unit segment error after 300 ns (LSB)"),
    ("dacdrv_settle", "bbm_ns", "min", 0, "break-before-make gap (ns)"),
    ("cmp_delay", "delay_ns", "max", 200, "decision at 0.1 mV (ns)"),
]

CROSSING_WORDS = {
    "typical": "tt, 1.8 V, 27 C",
    "slow": "ss, 1.62 V, -40 C, passives high",
    "fast": "ff, 1.98 V, 85 C, passives low",
    "fast_low": "ff, 1.62 V, 85 C, passives low",
    "slow_high_supply": "ss, 1.98 V, -40 C, passives high",
    "fast_nominal_supply": "ff, 1.8 V, 85 C, passives low",
    "slow_passives_low": "ss, 1.62 V, -40 C, passives low",
    "fast_passives_high": "ff, 1.98 V, 85 C, passives high",
}

MISMATCH_FIGURES = ["inl_lsb", "gain_error_pct", "offset_code"]


def figures(log):
    """Every `name = number` line of a run log; a missing log fails."""
    if not log.is_file():
        raise FileNotFoundError(f"no run log at {log}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def block_rows(folder, corners):
    rows = []
    for corner in corners:
        for bench, name, bound, limit, words in BUDGETS:
            log = folder / "spec" / bench / corner / "run.log"
            found = figures(log)
            if name not in found:
                # A run that ended in an error prints no figures and counts as a miss.
                errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
                          if line.strip().startswith("error:")]
                if not errors:
                    raise ValueError(f"{bench} at {corner} printed no {name} and no error")
                rows.append((bench, corner, words, errors[0], bound, limit, False))
                continue
            value = found[name]
            met = value <= limit if bound == "max" else value >= limit
            rows.append((bench, corner, words, value, bound, limit, met))
    return rows


def mismatch_rows(folder):
    runs = sorted((folder / "spec" / "adc").glob("typical_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise FileNotFoundError(f"no mismatch runs of adc under {folder}")
    rows = []
    for run in runs:
        found = figures(run / "command.log")
        missing = [name for name in MISMATCH_FIGURES if name not in found]
        if missing:
            raise ValueError(f"{run.name} printed no {' '.join(missing)}")
        rows.append((run.name.rsplit("_", 1)[1], *[found[name] for name in MISMATCH_FIGURES]))
    return rows


def corners_in(folder, bench):
    return sorted(path.name for path in (folder / "spec" / bench).iterdir() if path.is_dir())


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                            text=True, check=True)
    return result.stdout.strip()


def project_folder(folder):
    """A run folder named relative to the clone that holds it, never by an absolute path."""
    folder = Path(folder).resolve()
    top = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"],
                         capture_output=True, text=True, check=True).stdout.strip()
    return folder.relative_to(Path(top).resolve()).as_posix()


def format_value(value):
    return f"{value:.4g}" if isinstance(value, float) else f"no figure ({value})"


def table(rows):
    lines = ["| bench | crossing | figure | value | budget | result |",
             "|---|---|---|---|---|---|"]
    for bench, corner, words, value, bound, limit, met in rows:
        sign = "at most" if bound == "max" else "at least"
        lines.append(f"| {bench} | {corner} ({CROSSING_WORDS.get(corner, corner)}) | {words} | "
                     f"{format_value(value)} | {sign} {limit:g} | {'pass' if met else 'FAIL'} |")
    return lines


def main(locked, crossings, mismatch, output):
    locked, crossings, mismatch = Path(locked), Path(crossings), Path(mismatch)
    order = list(CROSSING_WORDS)
    corner_rows = block_rows(locked, [c for c in order if c in corners_in(locked, "sampler_ron")])
    crossing_rows = block_rows(crossings, [c for c in order if c in corners_in(crossings, "sampler_ron")])
    draws = mismatch_rows(mismatch)

    failed = [row for row in corner_rows + crossing_rows if not row[-1]]
    text = [
        "# Corners, crossings and mismatch",
        "",
        "Generated by scripts/crossings_table.py from `make crossings` (run folders "
        f"{project_folder(locked)} and {project_folder(crossings)}) and the adc runs of `make mc` "
        f"({project_folder(mismatch)}) on commit {commit()}. The sampler, the arrays and the drivers are simulated as "
        "schematics with estimated wire loads, and the comparator as its extracted layout. Each "
        "block's shortest bench ran once at each crossing.",
        "",
        "## Locked corners",
        "",
        *table(corner_rows),
        "",
        "## Crossings outside the locked corners",
        "",
        *table(crossing_rows),
        "",
        "## Mismatch draws of the whole macro",
        "",
        "adc at typical, three fixed-seed draws of every device (signoff's samples 1 to 3).",
        "",
        "| draw | inl (LSB) | gain error (%) | offset code at 0 V |",
        "|---|---|---|---|",
        *[f"| {draw} | {inl:.3f} | {gain:.3f} | {offset:.2f} |" for draw, inl, gain, offset in draws],
        "",
    ]
    if failed:
        text += ["## Misses", ""]
        text += [f"- {bench} at {corner}: {words} is {format_value(value)}, budget {limit:g}"
                 for bench, corner, words, value, bound, limit, met in failed]
        text.append("")
    Path(output).write_text("\n".join(text))
    print(f"crossings_failed = {len(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: crossings_table.py LOCKED_RUNS CROSSING_RUNS ADC_MISMATCH_RUNS OUTPUT")
    sys.exit(main(*sys.argv[1:]))
