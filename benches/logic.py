import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_ctrl.sv"

# Top module, its file, and the counts it must print
TESTBENCHES = [
    ("sar_ctrl_tb", ROOT / "tests" / "sar_ctrl_tb.sv", ("checks", "failures")),
    ("sar_ctrl_reset_tb", ROOT / "tests" / "sar_ctrl_reset_tb.sv", ("samples", "unknown_outputs")),
]
SHOWN_FAILURES = 10


class LogicBenchError(RuntimeError):
    pass


def read_counts(log, top, names):
    """The counts on TOP's single count line, which its finish line must follow."""
    lines = log.splitlines()
    marked = [index for index, line in enumerate(lines) if line.startswith(f"{top}: ")
              and line != f"{top}: finished"]
    if not marked:
        raise LogicBenchError(f"{top} printed no count line")
    if len(marked) > 1:
        raise LogicBenchError(f"{top} printed {len(marked)} count lines")

    line = lines[marked[0]]
    fields = line[len(top) + 2:]
    if not re.fullmatch(r"\w+ = \d+( \w+ = \d+)*", fields):
        raise LogicBenchError(f"garbled count line from {top}: {line!r}")
    counts = dict((name, int(value)) for name, value in re.findall(r"(\w+) = (\d+)", fields))
    missing = [name for name in names if name not in counts]
    if missing:
        raise LogicBenchError(f"{top} printed no {', '.join(missing)}")

    if f"{top}: finished" not in lines[marked[0] + 1:]:
        raise LogicBenchError(f"{top} did not finish")
    return {name: counts[name] for name in names}


def simulate(folder, top, source):
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(source),
                               str(RTL)], capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicBenchError(f"{top} did not compile:\n{compiled.stderr.strip()}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicBenchError(f"vvp stopped with code {run.returncode} in {top}, "
                              f"see {folder / f'{top}.log'}")
    return run.stdout


def run_folder(arguments):
    if len(arguments) > 1:
        return Path(arguments[1]).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise LogicBenchError("give a run folder, or run under signoff with SIGNOFF_DIR set")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(arguments):
    folder = run_folder(arguments)
    folder.mkdir(parents=True, exist_ok=True)
    before = cpu_seconds()

    counts = {}
    for top, source, names in TESTBENCHES:
        log = simulate(folder, top, source)
        counts.update(read_counts(log, top, names))
        failed = [line for line in log.splitlines() if line.startswith("FAIL")]
        for line in failed[:SHOWN_FAILURES]:
            print(f"# {line}")

    # A reset test that never looked at the outputs proves nothing.
    if counts["samples"] == 0:
        raise LogicBenchError("the reset test took no sample of the outputs")

    print(f"checks = {counts['checks']}")
    print(f"failures = {counts['failures']}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")
    print(f"cpu_s = {cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (LogicBenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
