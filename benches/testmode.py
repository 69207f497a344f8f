import re
import resource
import sys

import numpy as np

from donut_sar import tester
from benches.macro_deck import (CLOCK_PERIOD, FRAME, ROOT, Corner, Stimulus, clock_source,
                                  compile_logic, deck_text)
from donut_sar.ngspice import Ngspice
from donut_sar.waves import bits_at, edges

# The array's top plate as the comparator's source in the comparator-alone deck.
ARRAY_PF = 10.2
SEARCH_RANGE_MV = 30.0
ALONE_STEPS = 14
READ_DELAY = 300e-9
FIRST_EOC_CYCLES = 16.5
MACRO_SAVED = ["v(clk)", "v(eoc)", "v(dout0)", "v(vinp)", "v(vinn)"]


def first_comparator_device(netlist):
    """Instance and model of the first kit device of the comparator in the simulated netlist.

    The netlist is the one signoff hands the bench, so a drawn comparator is read from its
    extracted netlist, whose devices are named apart from the schematic's.
    """
    inside = False
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "comparator"]:
            inside = True
        elif inside and fields and fields[0].lower().startswith("x"):
            model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
            if model:
                return fields[0].lower(), model.lower()
        elif inside and fields[:1] == [".ends"]:
            break
    raise RuntimeError(f"no kit device of the comparator found in {netlist}")


def threshold_shift_mv(spice, path, netlist):
    instance, model = first_comparator_device(netlist)
    vector = f"@m.{path}.{instance}.m{model}[delvto]"
    for line in spice.command(f"print {vector}"):
        match = re.match(r"\s*\S+\s*=\s*(\S+)", line)
        if match:
            return float(match.group(1)) * 1e3
    raise RuntimeError(f"ngspice printed no value of {vector}")


# COMPARATOR ALONE

def comparator_deck(corner):
    vcm = corner.vcm
    return "\n".join([
        "comparator alone, offset by bisection",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* First instance with devices, so it draws the same mismatch as in the macro.",
        "XCMP inp inn clk 0 q vdd vdd 0 comparator",
        "",
        f"Vsup vdd_src 0 {corner.vdd}",
        "Rsup vdd_src vdd 1",
        f"Vinp vinp_src 0 dc {vcm}",
        "Rinp vinp_src inp 100",
        f"Vinn vinn_src 0 dc {vcm}",
        "Rinn vinn_src inn 100",
        f"Cinp inp 0 {ARRAY_PF}p",
        f"Cinn inn 0 {ARRAY_PF}p",
        clock_source(corner),
        "Rclk clk_src clk 50",
        "* Clock line to the comparator: about 10 fF of wire.",
        "Cclk clk 0 10f",
        "* q: its 4 fF wire in the macro and the 2 fF flip-flop input of the logic.",
        "Cq q 0 6f",
        ".options method=gear",
        ".end",
    ]) + "\n"


def set_input(spice, corner, input_mv):
    spice.alter("vinp", corner.vcm + input_mv * 1e-3 / 2)
    spice.alter("vinn", corner.vcm - input_mv * 1e-3 / 2)


def comparator_alone_offset(spice, corner):
    """Trip point of the comparator alone, by bisection on its second decision.

    This is the reference for the tester, so it does not reuse the tester's search.
    """
    spice.load_lines(comparator_deck(corner).splitlines())
    shift = threshold_shift_mv(spice, "xcmp", corner.netlist)
    high_time = corner.duty * CLOCK_PERIOD
    read_time = 1.5 * CLOCK_PERIOD + 0.9 * high_time
    stop = read_time + 10e-9

    def decide(input_mv):
        set_input(spice, corner, input_mv)
        spice.command("save v(q)")
        spice.transient(2e-9, stop)
        time, q = spice.waveform("v(q)")
        level = float(np.interp(read_time, time, q))
        if abs(level - corner.vdd / 2) < 0.4 * corner.vdd / 2:
            raise RuntimeError(f"q at {level:.3f} V at {input_mv:+.4f} mV is no logic level")
        return level > corner.vdd / 2

    low, high = -SEARCH_RANGE_MV, SEARCH_RANGE_MV
    if decide(low) or not decide(high):
        raise RuntimeError(f"comparator alone gives no trip point within +-{SEARCH_RANGE_MV:g} mV")
    for _ in range(ALONE_STEPS):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    spice.close()
    return (low + high) / 2, shift


# MACRO IN TEST MODE

class MacroFrames:
    """Frames of the macro in test mode at DTEST = 512, one transient paused between frames."""

    def __init__(self, spice, corner, frames):
        self.spice = spice
        self.corner = corner
        image = compile_logic(corner.folder)
        stimulus = Stimulus([(0.0, 0.0)], 0.0, test_mode=True, dtest=512, steered=True)
        spice.load_lines(deck_text(corner, stimulus, image).splitlines())
        self.shift = threshold_shift_mv(spice, "xmac.xcmp", corner.netlist)
        spice.command("save " + " ".join(MACRO_SAVED))

        # The first frame after reset is a normal one; test frames follow its EOC.
        expected = CLOCK_PERIOD * FIRST_EOC_CYCLES
        self.stop = expected + (frames + 1) * FRAME
        spice.transient(2e-9, self.stop, pause=expected + READ_DELAY)
        time, eoc = spice.waveform("v(eoc)")
        rising = edges(time, eoc, corner.vdd / 2)
        if len(rising) != 1 or abs(rising[0] - expected) > CLOCK_PERIOD / 4:
            raise RuntimeError(f"EOC rose at {rising} s, once near {expected:.4g} s expected")
        self.frame_start = rising[0]

    def __call__(self, input_mv):
        set_input(self.spice, self.corner, input_mv)
        start = self.frame_start
        end = start + FRAME
        if end + READ_DELAY >= self.stop:
            raise tester.SearchError("the transient ends before this frame")
        self.spice.resume(pause=end + READ_DELAY)

        waves = dict(zip(["time"] + MACRO_SAVED,
                         [self.spice.vector(name) for name in ["time"] + MACRO_SAVED]))
        threshold = self.corner.vdd / 2
        clock = edges(waves["time"], waves["v(clk)"], threshold)
        frame_edges = clock[(clock > start - CLOCK_PERIOD / 4) & (clock < end + CLOCK_PERIOD / 4)]
        if len(frame_edges) != 13:
            raise tester.SearchError(f"{len(frame_edges)} clock edges in the frame at {start:.4g} s, 13 expected")
        eoc = edges(waves["time"], waves["v(eoc)"], threshold)
        if not np.any(np.abs(eoc - frame_edges[-1]) < CLOCK_PERIOD / 4):
            raise tester.SearchError(f"no EOC at the end of the frame at {start:.4g} s")

        # decisions 9 to 1 on the edges of cycles 3 to 11, decision 0 on the next cycle 0
        decisions = [bits_at(waves, ["v(dout0)"], edge + READ_DELAY, threshold)
                     for edge in frame_edges[3:]]
        self.frame_start = frame_edges[-1]
        return decisions


def main():
    corner = Corner.from_environment()
    before = resource.getrusage(resource.RUSAGE_SELF).ru_utime

    spice = Ngspice()
    alone_mv, alone_shift = comparator_alone_offset(spice, corner)
    print(f"offset_alone_mv = {alone_mv:.4f}")

    frames = 2 + int(np.ceil(np.log2(2 * tester.RANGE_MV / tester.RESOLUTION_MV)))
    source = MacroFrames(spice, corner, frames)
    try:
        tester_mv, log = tester.find_offset(source)
    except tester.SearchError as error:
        tester.write_log(corner.folder / "decisions.log", error.log, "failed search")
        raise
    tester.write_log(corner.folder / "decisions.log", log, f"trip point {tester_mv:+.4f} mV")
    macro_shift = source.shift

    print(f"offset_tester_mv = {tester_mv:.4f}")
    print(f"cmp_dvt_alone_mv = {alone_shift:.6f}")
    print(f"cmp_dvt_macro_mv = {macro_shift:.6f}")
    if abs(alone_shift - macro_shift) > 1e-6:
        raise RuntimeError("the comparator drew different mismatch alone and in the macro")
    print(f"offset_error_mv = {abs(tester_mv - alone_mv):.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_SELF).ru_utime - before:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failure voids the run
        print(f"testmode bench failed: {error}", file=sys.stderr)
        sys.exit(1)
