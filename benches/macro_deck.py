"""Whole-macro ngspice deck: sar_analog on transistors, sar_ctrl cosimulated in Icarus."""

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CLOCK_HZ = 960e3
CLOCK_PERIOD = 1.0 / CLOCK_HZ
FRAME_CYCLES = 12
FRAME = FRAME_CYCLES * CLOCK_PERIOD
RESET_CYCLES = 3

# Duty cycle of CLK at each corner: the short low phase (comparator) at slow,
# the short high phase (DAC settling) at fast.
DUTY = {"typical": 0.50, "slow": 0.45, "fast": 0.55, "fast_low": 0.55}


@dataclass
class Corner:
    name: str
    vdd: float
    vref: float
    vcm: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        """The corner that signoff hands a command bench."""
        names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_VCM",
                 "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RuntimeError("missing from the environment: " + " ".join(missing))
        env = os.environ
        return cls(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]),
                   float(env["SIGNOFF_VREF"]), float(env["SIGNOFF_VCM"]),
                   Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]),
                   Path(env["SIGNOFF_DIR"]))

    @property
    def duty(self):
        if self.name not in DUTY:
            raise ValueError(f"no clock duty chosen for corner {self.name}")
        return DUTY[self.name]


@dataclass
class Stimulus:
    """Piecewise-constant differential input and the static test inputs."""
    levels: list                  # (time, differential volts), first at time 0
    stop: float
    test_mode: bool = False
    dtest: int = 512
    saved: list = field(default_factory=list)
    dump_vcd: bool = False
    steered: bool = False         # DC inputs altered between frames, no .control


def compile_logic(folder, dump_vcd=False):
    """Icarus image of the cosimulated controller, built in the run folder."""
    image = Path(folder) / "sar_ctrl.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    if dump_vcd:
        command += ["-DDUMP_VCD"]
    command += [str(ROOT / "rtl" / "sar_ctrl.sv"), str(ROOT / "rtl" / "sar_ctrl_cosim.sv")]
    subprocess.run(command, check=True)
    return image


def pwl(points, edge=2e-9):
    """PWL text for steps between held values with 2 ns edges."""
    text = [f"0 {points[0][1]:.6g}"]
    for (_, before), (time, after) in zip(points, points[1:]):
        text.append(f"{time:.9g} {before:.6g}")
        text.append(f"{time + edge:.9g} {after:.6g}")
    return " ".join(text)


def input_source(name, node, points, steered):
    if steered:
        return f"{name} {node} 0 dc {points[0][1]:.6g}"
    return f"{name} {node} 0 pwl({pwl(points)})"


def clock_source(corner):
    high = corner.duty * CLOCK_PERIOD
    edge = 2e-9
    return (f"Vclk clk_src 0 pulse(0 {corner.vdd} {CLOCK_PERIOD / 2:.9g} {edge} {edge} "
            f"{high - edge:.9g} {CLOCK_PERIOD:.9g})")


def deck_text(corner, stimulus, image):
    vdd = corner.vdd
    vcm = corner.vcm
    plus = [(time, vcm + level / 2) for time, level in stimulus.levels]
    minus = [(time, vcm - level / 2) for time, level in stimulus.levels]
    dtest_bits = [(stimulus.dtest >> bit) & 1 for bit in range(9, -1, -1)]
    saved = " ".join(stimulus.saved)
    lines = [
        "donut-sar whole macro",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'circuits' / 'sar_analog.spice'}",
        "",
        "* MACRO",
        "* First instance with devices, so the comparator draws the same mismatch as alone.",
        "XMAC vinp vinn vref vcm vdd 0 smp cclk q "
        + " ".join(f"up{k}" for k in range(13)) + " "
        + " ".join(f"dn{k}" for k in range(13)) + " sar_analog",
        "",
        "* SUPPLIES AND REFERENCES",
        f"Vsup vdd_src 0 {vdd}",
        "Rsup vdd_src vdd 1",
        f"Vref vref_src 0 {corner.vref}",
        "Rref vref_src vref 10",
        f"Vcm vcm_src 0 {vcm}",
        "Rcm vcm_src vcm 100",
        "",
        "* INPUT",
        input_source("Vinp", "vinp_src", plus, stimulus.steered),
        "Rinp vinp_src vinp 100",
        input_source("Vinn", "vinn_src", minus, stimulus.steered),
        "Rinn vinn_src vinn 100",
        "",
        "* CLOCK AND STATIC LOGIC INPUTS",
        clock_source(corner),
        "Rclk clk_src clk 50",
        "* Clock pin of the logic: about 5 fF of gate and wire.",
        "Cclk clk 0 5f",
        f"Vrst rst_n 0 pwl(0 0 {RESET_CYCLES * CLOCK_PERIOD:.9g} 0 "
        f"{RESET_CYCLES * CLOCK_PERIOD + 2e-9:.9g} {vdd})",
        f"Vtm tm 0 {vdd if stimulus.test_mode else 0}",
    ]
    for bit, value in zip(range(9, -1, -1), dtest_bits):
        lines.append(f"Vdt{bit} dtest{bit} 0 {vdd if value else 0}")
    analog_in = "clk rst_n tm q " + " ".join(f"dtest{bit}" for bit in range(9, -1, -1))
    digital_in = " ".join("d_" + name for name in analog_in.split())
    outputs = ([f"up{k}" for k in range(12, -1, -1)] + [f"dn{k}" for k in range(12, -1, -1)]
               + ["smp", "cclk", "eoc"] + [f"dout{bit}" for bit in range(9, -1, -1)])
    digital_out = " ".join("d_" + name for name in outputs)
    lines += [
        "",
        "* LOGIC",
        "* The bridges stand for the edge of the standard-cell block: 100 ps in, 200 ps edges out.",
        f"Ain [{analog_in}] [{digital_in}] to_logic",
        f".model to_logic adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} "
        "rise_delay=100p fall_delay=100p)",
        "* q enters the logic at one flip-flop's D pin, about 2 fF.",
        "Cq q 0 2f",
        "* Output nodes follow the wrapper's ports in order, most significant bit first.",
        f"Actrl [{digital_in}] [{digital_out}] controller",
        f'.model controller d_cosim simulation="ivlng" sim_args=["{image}"]',
        f"Aout [{digital_out}] [{' '.join(outputs)}] from_logic",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} "
        "t_rise=200p t_fall=200p)",
        "* Output pins of the macro: about 10 fF of wire and the next gate.",
    ]
    for bit in range(10):
        lines.append(f"Cdout{bit} dout{bit} 0 10f")
    lines.append("Ceoc eoc 0 10f")
    # KLU takes about a fifth off the transient's CPU time and gives the same codes. The 2 ns step
    # stays, since a longer one moves codes by an LSB or two.
    lines += ["", ".options method=gear klu"]
    if stimulus.steered:
        return "\n".join(lines + [".end"]) + "\n"
    lines += [
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 2n {stimulus.stop:.9g}",
        "wrdata waves.txt " + saved,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
