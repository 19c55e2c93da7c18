"""Code steps of dac_core: units 1 to 7 steered to OUT one after another, in one ngspice run at tt and 27 C."""

import csv
from dataclasses import dataclass
import io
import math
from pathlib import Path
import re

from . import core, tools
from .sizes import load as load_sizes

CELL = core.CELL
CODES = core.UNITS
TOLERANCE = 5.0             # % of one unit, each step
VDD = 1.8
OUT_LEVEL = 0.9
DUMP_LEVEL = 1.8
MARKER = "core_steps"

DECK = "core_steps.spice"
LOG = "core_steps.log"
TABLE = "core_steps.csv"

# Lines of the ngspice log that mean an analysis failed, even when it exits with 0
FAILURE = re.compile(r"^\s*(error\b|.*simulation\(s\) aborted|.*iteration limit reached|.*no such vector)",
                     re.IGNORECASE | re.MULTILINE)


def add_arguments(parser):
    parser.add_argument("--sizes", default="design/ambient_dac/sizes.toml")
    parser.add_argument("--netlist", default="build/extracted/dac_core.spice")
    parser.add_argument("--run", default="build/core_steps", help="run folder for the deck, its log and the CSV")


@dataclass(frozen=True)
class Step:
    code: int
    step_ua: float          # I(0) for code 0, I(n) - I(n-1) after
    deviation: float        # % of one unit
    miss: bool


@dataclass(frozen=True)
class Reading:
    code: int
    out_ua: float
    dump_ua: float

    @property
    def sum_ua(self):
        return self.out_ua + self.dump_ua


# STEP ARITHMETIC
def judge(out_ua, unit_ua, tolerance=TOLERANCE):
    """Steps of the OUT currents of codes 0, 1, ..., each against one unit; a step exactly on the limit passes."""
    result = []
    previous = 0.0
    for code, current in enumerate(out_ua):
        step = current - previous
        deviation = 100.0 * (step - unit_ua) / unit_ua
        result.append(Step(code, step, deviation, abs(deviation) > tolerance))
        previous = current
    return result


def worst(steps):
    """The step furthest from one unit; the lower code wins a tie."""
    return max(steps, key=lambda step: (abs(step.deviation), -step.code))


# DECK
def check_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise tools.ToolError(f"the netlist {path} does not exist")
    ports = tools.subckt_ports(path.read_text(), CELL)
    if ports is None:
        raise tools.ToolError(f"the netlist {path} has no .subckt {CELL}")
    if [port.upper() for port in ports] != list(core.PORTS):
        raise tools.ToolError(f"the netlist {path} has ports {' '.join(ports)}, not {' '.join(core.PORTS)}")
    return path.resolve()


def deck(netlist, models, vc, iref_ua):
    steered = range(1, CODES)
    lines = [f"* {MARKER}: {CELL} steered code by code at tt, 27 C",
             f".lib {models} tt",
             f".include {netlist}",
             ".option num_threads=1",
             ".temp 27",
             "",
             "* SUPPLIES AND BIAS",
             f"VDD vdd 0 {VDD}",
             f"VC vc 0 {vc}",
             f"IREF vdd ref {iref_ua:g}u",
             "VGF ref vgf 0",
             f"VOUT out 0 {OUT_LEVEL}",
             f"VDUMP dump 0 {DUMP_LEVEL}",
             "",
             "* CASCODE GATES AT CODE 0"]
    for k in steered:
        lines.append(f"VON{k} on{k} 0 0")
        lines.append(f"VOFF{k} off{k} 0 {vc}")
    pins = ["out", "dump", "vgf", "ref", "vc"] + [f"on{k}" for k in steered] + [f"off{k}" for k in steered] + ["0"]
    lines += ["", f"XCORE {' '.join(pins)} {CELL}", "", ".control"]

    # Destroying the plots before each op means a failed op leaves no vector behind, so its echo line comes out
    # empty and the parser rejects it instead of repeating the previous code.
    for code in range(CODES):
        if code:
            lines.append(f"alter VON{code} dc = {vc}")
            lines.append(f"alter VOFF{code} dc = 0")
        lines += ["destroy all",
                  "op",
                  "let iout = -i(VOUT) * 1e6",
                  "let idump = -i(VDUMP) * 1e6",
                  f"echo {MARKER} {code} $&iout $&idump"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# PARSING
def _number(text, code, log):
    try:
        value = float(text)
    except ValueError:
        raise tools.ToolError(f"ngspice printed {text!r} for code {code}, not a number (log {log})") from None
    if not math.isfinite(value):
        raise tools.ToolError(f"ngspice printed {text!r} for code {code} (log {log})")
    return value


def parse(output, log="ngspice output"):
    """Readings of codes 0 to 7 from the marker lines; anything missing, repeated or garbled fails."""
    failure = FAILURE.search(output)
    if failure:
        raise tools.ToolError(f"ngspice reported: {failure.group(0).strip()} (log {log})")
    readings = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != MARKER:
            continue
        if len(fields) != 4 or not fields[1].isdigit():
            raise tools.ToolError(f"garbled result line {line.strip()!r} (log {log})")
        code = int(fields[1])
        if code >= CODES or code in readings:
            raise tools.ToolError(f"unexpected result line {line.strip()!r} (log {log})")
        readings[code] = Reading(code, _number(fields[2], code, log), _number(fields[3], code, log))
    missing = [code for code in range(CODES) if code not in readings]
    if missing:
        raise tools.ToolError(f"ngspice gave {len(readings)} of {CODES} codes, "
                              f"none for {', '.join(map(str, missing))} (log {log})")
    return [readings[code] for code in range(CODES)]


# REPORT
def report(readings, steps, unit_ua):
    total = CODES * unit_ua
    lines = [f"{'code':>4}  {'I(OUT) uA':>10}  {'step uA':>9}  {'dev %':>7}  {'I(DUMP) uA':>10}  "
             f"{'sum uA':>8}  {'sum dev %':>9}"]
    for reading, step in zip(readings, steps):
        flag = "  MISS" if step.miss else ""
        lines.append(f"{reading.code:>4}  {reading.out_ua:>10.5f}  {step.step_ua:>9.5f}  {step.deviation:>+7.2f}  "
                     f"{reading.dump_ua:>10.5f}  {reading.sum_ua:>8.5f}  "
                     f"{100.0 * (reading.sum_ua - total) / total:>+9.2f}{flag}")
    lines.append("")
    spread = max(r.sum_ua for r in readings) - min(r.sum_ua for r in readings)
    lines.append(f"I(OUT) + I(DUMP): expected {total:g} uA, spread over the codes {spread:.5f} uA")
    extreme = worst(steps)
    lines.append(f"worst step: code {extreme.code}, {extreme.step_ua:.5f} uA ({extreme.deviation:+.2f} %)")
    misses = [step for step in steps if step.miss]
    if misses:
        for step in misses:
            lines.append(f"MISS code {step.code}: step {step.step_ua:.5f} uA, {step.deviation:+.2f} % "
                         f"(limit +-{TOLERANCE:g} %)")
    else:
        lines.append(f"every step within +-{TOLERANCE:g} % of {unit_ua:g} uA")
    return "\n".join(lines)


def csv_text(readings, steps):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["code", "out_ua", "dump_ua", "sum_ua", "step_ua", "deviation_pct", "miss"])
    for reading, step in zip(readings, steps):
        writer.writerow([reading.code, f"{reading.out_ua:.6g}", f"{reading.dump_ua:.6g}", f"{reading.sum_ua:.6g}",
                         f"{step.step_ua:.6g}", f"{step.deviation:.4f}", int(step.miss)])
    return buffer.getvalue()


# RUN
def measure(sizes_path, netlist_path, run_folder):
    sizes = load_sizes(sizes_path)
    netlist = check_netlist(netlist_path)
    models = tools.pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        raise tools.ToolError(f"the kit models are missing ({models})")
    tools.require("ngspice")

    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / DECK).write_text(deck(netlist, models, sizes.vc, sizes.iref_ua))
    # No wall-clock limit: ngspice bounds each op by its own iteration counts.
    output = tools.run(["ngspice", "-b", DECK], run_folder, LOG, timeout=None)
    readings = parse(output, run_folder / LOG)
    steps = judge([reading.out_ua for reading in readings], sizes.iref_ua)

    with tools.staged(run_folder / TABLE) as scratch:
        scratch.write_text(csv_text(readings, steps))
    return readings, steps, sizes.iref_ua


def main(args):
    readings, steps, unit_ua = measure(args.sizes, args.netlist, args.run)
    print(report(readings, steps, unit_ua))
    print(f"\ntable: {Path(args.run) / TABLE}")
    return 0
