"""Pelgrom coefficients of nfet_01v8, pfet_01v8 and res_high_po from pairs that each draw their own tt_mm sample."""

from dataclasses import dataclass
import functools
import json
import math
from pathlib import Path
import time

import numpy as np

from . import characterise, kit, mismatch, rawfile, spice, tools

FORMAT = 1
SECTION = kit.MISMATCH_SECTION
TEMP = 27
MOS_SIDES = (1.0, 2.0, 4.0, 8.0, 16.0)                             # um, W = L
RESISTOR_SIZES = ((0.35, 2.86), (0.69, 5.8), (1.41, 11.35), (2.85, 22.46), (5.73, 44.68))  # um, W and L
VDS = 0.9
RESISTOR_VOLTAGE = 1.0
SWEEP = (0.5, 1.02, 0.002)                                          # start, stop, step of VG in V
PFET_OFFSET = 0.45                                                  # V, pfet gate beyond the nfet's
LEVELS = (5.0, 15.0)                                                # gm/ID in 1/V: strong, moderate inversion
QUANTITIES = {"nfet": ("vt", "beta"), "pfet": ("vt", "beta"), "res_high_po": ("r",)}
SIGMA_UNITS = {"vt": "mV", "beta": "%", "r": "%"}
CONVENTION = ("sigma is the standard deviation of one device, sigma = A / sqrt(W L) with W and L in um, so the "
              "difference of a pair spreads sqrt(2) times as much; VT in mV, beta and R relative in %, A in mV um "
              "or % um")

DECK, LOG = "match.spice", "match.log"
SWEEP_RAW, RESISTOR_RAW = "sweep.raw", "resistors.raw"


@dataclass(frozen=True)
class Geometry:
    w: float            # um
    l: float            # um
    pairs: int
    sigma: dict         # quantity to sigma of one device, in SIGMA_UNITS

    @property
    def area(self):
        return self.w * self.l


@dataclass(frozen=True)
class Coefficient:
    value: float        # mV um or % um
    residual: float     # greatest |sigma / (A / sqrt(W L)) - 1| over the geometries
    worst: int          # index of the geometry with that residual


@dataclass(frozen=True)
class Device:
    model: str
    geometries: tuple
    coefficients: dict  # quantity to Coefficient


@dataclass(frozen=True)
class Result:
    section: str
    seed: int
    pairs: int
    kit: str
    digest: str
    devices: dict       # device to Device


# ARITHMETIC
def geometries(device):
    if device == "res_high_po":
        return RESISTOR_SIZES
    return tuple((side, side) for side in MOS_SIDES)


def separate(shifts, levels=LEVELS):
    """dVT and dbeta/beta of a pair from its VGS differences at two gm/ID levels, dVGS = dVT - (dbeta/beta) / (gm/ID)"""
    (first, second), (strong, moderate) = shifts, levels
    beta = (first - second) / (1.0 / moderate - 1.0 / strong)
    return first + beta / strong, beta


def crossing(vgs, curve, target):
    """VGS where a curve that falls above its peak passes down through target"""
    peak = int(np.argmax(curve))
    for index in range(peak, vgs.size - 1):
        high, low = curve[index], curve[index + 1]
        if high >= target >= low and high > low:
            return float(vgs[index] + (high - target) / (high - low) * (vgs[index + 1] - vgs[index]))
    raise tools.ToolError(f"gm/ID does not fall through {target:g} 1/V between VGS = {vgs[0]:g} V and {vgs[-1]:g} V "
                          f"(it spans {curve.min():.3g} to {curve.max():.3g} 1/V)")


def vgs_at(vgs, log_current, level):
    if not np.all(np.diff(log_current) > 0):
        raise tools.ToolError("a drain current does not rise with VGS over the sweep")
    if not log_current[0] <= level <= log_current[-1]:
        raise tools.ToolError(f"a drain current of {math.exp(level):.4g} A lies outside the sweep of one device")
    return float(np.interp(level, log_current, vgs))


def pair_shift(vgs, first, second, levels=LEVELS):
    """dVT in V and dbeta/beta of first against second, from their drain currents over the sweep; the currents of
    each level are those where the pair's mean curve has that gm/ID"""
    log_first, log_second = np.log(first), np.log(second)
    log_mean = np.log(0.5 * (first + second))
    gm_id = np.gradient(log_mean, vgs)
    shifts = []
    for level in levels:
        log_level = float(np.interp(crossing(vgs, gm_id, level), vgs, log_mean))
        shifts.append(vgs_at(vgs, log_first, log_level) - vgs_at(vgs, log_second, log_level))
    return separate(shifts, levels)


def relative_difference(first, second):
    return (first - second) / (0.5 * (first + second))


def device_sigma(differences):
    """Sigma of one device from the differences of its pairs"""
    return mismatch.sigma(list(differences)) / math.sqrt(2.0)


def fit(areas, sigmas):
    """Coefficient A of sigma = A / sqrt(area), the slope held at -1/2 in log space"""
    if len(areas) != len(sigmas) or not areas:
        raise tools.ToolError(f"a fit needs one sigma an area, not {len(sigmas)} for {len(areas)}")
    if min(sigmas) <= 0 or min(areas) <= 0:
        raise tools.ToolError("a fit needs positive sigmas and areas")
    value = math.exp(sum(math.log(sigma) + 0.5 * math.log(area) for area, sigma in zip(areas, sigmas)) / len(areas))
    deviations = [abs(sigma * math.sqrt(area) / value - 1.0) for area, sigma in zip(areas, sigmas)]
    worst = max(range(len(deviations)), key=lambda index: (deviations[index], -index))
    return Coefficient(value, deviations[worst], worst)


# DECK
def instance(device, geometry, pair, side):
    return f"X{device[0].upper()}{geometry}_{pair}_{side}"


def current_vector(device, name):
    if device == "res_high_po":
        return f"@r.{name.lower()}.rbody[i]"
    return f"@{kit.device_path(name, device)}[id]"


def deck(section, seed, pairs):
    lines = [f"* match: {pairs} pairs of each geometry at {section}, {TEMP} C, seed {seed}",
             kit.model_card(section),
             ".option num_threads=1",
             f".option seed={seed}",
             ".option klu",
             f".temp {TEMP}",
             "",
             "* SOURCES",
             "VG g 0 0",
             f"VD d 0 {VDS}",
             f"VR r 0 {RESISTOR_VOLTAGE:g}",
             "* The pfet sees every sign turned, and its gate stands further from the source so that one short "
             "window holds the levels of both devices",
             f"VPO po 0 {-PFET_OFFSET}",
             "EGP gp po g 0 -1",
             "EDP dp 0 d 0 -1"]
    nodes = {"nfet": "d g 0 0", "pfet": "dp gp 0 0", "res_high_po": "r 0 0"}
    saves = {device: [] for device in QUANTITIES}
    for device in QUANTITIES:
        lines += ["", f"* {device.upper()} PAIRS"]
        for g, (w, l) in enumerate(geometries(device)):
            names = [instance(device, g, pair, side) for pair in range(pairs) for side in (0, 1)]
            lines += [f"{name} {nodes[device]} {kit.MODEL[device]} w={w:g} l={l:g}" for name in names]
            saves[device].append("save " + " ".join(current_vector(device, name) for name in names))
    lines += ["",
              ".control",
              "set filetype=binary",
              *saves["res_high_po"],
              "op",
              f"write {RESISTOR_RAW}",
              "destroy all",
              # Clears the resistor saves as well, so the sweep keeps only the drain currents.
              "delete all",
              *saves["nfet"],
              *saves["pfet"],
              "dc VG {:g} {:g} {:g}".format(*SWEEP),
              f"write {SWEEP_RAW}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(run_folder, section, seed, pairs):
    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    for stale in (SWEEP_RAW, RESISTOR_RAW):
        (run_folder / stale).unlink(missing_ok=True)
    (run_folder / DECK).write_text(deck(section, seed, pairs))

    # Read the kit in ngspice's hs mode, which takes seconds over two thousand kit MOS instances where the default
    # mode takes well over a minute. Nominal currents agree to 1e-6 between the modes, but the samples are drawn
    # in another order. No wall-clock limit: the sweep is bounded by its point count.
    output = tools.run(["ngspice", "-D", "ngbehavior=hs", "-b", DECK], run_folder, LOG, timeout=None)
    failure = spice.failure_line(output)
    if failure:
        raise tools.ToolError(f"ngspice reported: {failure} (log {run_folder / LOG})")


# RESULT
def read_vectors(path, points):
    vectors = {characterise.bare(name): values.real for name, values in rawfile.vectors(path).items()}
    for name, values in vectors.items():
        if values.size != points:
            raise tools.ToolError(f"{path}: {name} has {values.size} points, not {points}")
    return vectors


def currents(vectors, path, device, geometry, pairs):
    """Drain or resistor currents of one geometry as magnitudes, shaped (pair, side, point)"""
    result = []
    for pair in range(pairs):
        sides = []
        for side in (0, 1):
            key = current_vector(device, instance(device, geometry, pair, side))
            if key not in vectors:
                raise tools.ToolError(f"{path}: no vector {key}")
            values = np.abs(vectors[key])
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise tools.ToolError(f"{path}: {key} holds a current that is not finite or not positive")
            sides.append(values)
        result.append(sides)
    return np.array(result)


def extract(run_folder, pairs):
    """Sigma of each quantity of each device and geometry, from the raw files of one run"""
    run_folder = Path(run_folder)
    vgs = characterise.grid(*SWEEP)
    sweep = read_vectors(run_folder / SWEEP_RAW, vgs.size)
    if "v-sweep" not in sweep or not np.allclose(sweep["v-sweep"], vgs, atol=1e-9):
        raise tools.ToolError(f"{run_folder / SWEEP_RAW}: the sweep is not VG from {vgs[0]:g} V to {vgs[-1]:g} V")
    resistors = read_vectors(run_folder / RESISTOR_RAW, 1)

    sigmas = {}
    for device in QUANTITIES:
        vectors, path = (resistors, RESISTOR_RAW) if device == "res_high_po" else (sweep, SWEEP_RAW)
        for g in range(len(geometries(device))):
            values = currents(vectors, run_folder / path, device, g, pairs)
            if device == "res_high_po":
                resistance = RESISTOR_VOLTAGE / values[:, :, 0]
                differences = {"r": 100.0 * relative_difference(resistance[:, 0], resistance[:, 1])}
            else:
                shifts = [_pair_shift(vgs, values[pair], device, g, pair) for pair in range(pairs)]
                differences = {"vt": [1e3 * vt for vt, _ in shifts], "beta": [100.0 * beta for _, beta in shifts]}
            sigmas[device, g] = {quantity: device_sigma(spread) for quantity, spread in differences.items()}
    return sigmas


def _pair_shift(vgs, pair_currents, device, geometry, pair):
    try:
        return pair_shift(vgs, pair_currents[0], pair_currents[1])
    except tools.ToolError as error:
        w, l = geometries(device)[geometry]
        raise tools.ToolError(f"{device} {w:g} x {l:g} um, pair {pair}: {error}") from None


def summarise(sigmas, section, seed, pairs):
    devices = {}
    for device, quantities in QUANTITIES.items():
        shapes = [Geometry(w, l, pairs, sigmas[device, g]) for g, (w, l) in enumerate(geometries(device))]
        coefficients = {quantity: fit([shape.area for shape in shapes], [shape.sigma[quantity] for shape in shapes])
                        for quantity in quantities}
        devices[device] = Device(kit.MODEL[device], tuple(shapes), coefficients)
    return Result(section, seed, pairs, str(spice.models_library()), kit.digest(section), devices)


# FILE
def as_json(result):
    devices = {}
    for device, found in result.devices.items():
        shapes = found.geometries
        devices[device] = {
            "model": found.model,
            "geometries": [{"w": shape.w, "l": shape.l, "area": shape.area, "pairs": shape.pairs,
                            "sigma": shape.sigma} for shape in shapes],
            "coefficients": {quantity: {"value": coefficient.value,
                                        "unit": f"{SIGMA_UNITS[quantity]} um",
                                        "residual": coefficient.residual,
                                        "worst": {"w": shapes[coefficient.worst].w, "l": shapes[coefficient.worst].l}}
                             for quantity, coefficient in found.coefficients.items()}}
    return {"format": FORMAT, "section": result.section, "seed": result.seed, "pairs": result.pairs,
            "kit": result.kit, "digest": result.digest, "convention": CONVENTION, "temp": TEMP,
            "vds": VDS, "gm_id_levels": list(LEVELS), "sigma_units": SIGMA_UNITS, "devices": devices}


def write(path, result):
    with tools.staged(path) as scratch:
        scratch.write_text(json.dumps(as_json(result), indent=1) + "\n")


def load(path):
    path = Path(path)
    data = tools.read_json(path, "orgel-sizer match")
    field = functools.partial(_field, path)
    if field(data, "format", int) != FORMAT:
        raise tools.ToolError(f"{path}: match format {data['format']}, this tool reads {FORMAT}")
    devices = {}
    for device, quantities in QUANTITIES.items():
        entry = field(field(data, "devices", dict), device, dict)
        shapes = []
        for shape in field(entry, "geometries", list):
            sigma = field(shape, "sigma", dict)
            shapes.append(Geometry(field(shape, "w", float), field(shape, "l", float), field(shape, "pairs", int),
                                   {quantity: field(sigma, quantity, float) for quantity in quantities}))
        if len(shapes) != len(geometries(device)):
            raise tools.ToolError(f"{path}: {device} has {len(shapes)} geometries, not {len(geometries(device))}")
        coefficients = {}
        for quantity in quantities:
            coefficient = field(field(entry, "coefficients", dict), quantity, dict)
            worst = field(coefficient, "worst", dict)
            where = [index for index, shape in enumerate(shapes)
                     if (shape.w, shape.l) == (field(worst, "w", float), field(worst, "l", float))]
            if not where:
                raise tools.ToolError(f"{path}: the worst geometry of {device} {quantity} is not one of its geometries")
            coefficients[quantity] = Coefficient(field(coefficient, "value", float),
                                                 field(coefficient, "residual", float), where[0])
        devices[device] = Device(field(entry, "model", str), tuple(shapes), coefficients)
    return Result(field(data, "section", str), field(data, "seed", int), field(data, "pairs", int),
                  field(data, "kit", str), field(data, "digest", str), devices)


def _field(path, mapping, key, kind):
    """One field of a JSON object, of the given kind, or a ToolError that names it"""
    if not isinstance(mapping, dict) or key not in mapping:
        raise tools.ToolError(f"{path}: incomplete, no {key}")
    value = mapping[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise tools.ToolError(f"{path}: {key} is {value!r}, not a number")
        return float(value)
    if isinstance(value, bool) or not isinstance(value, kind):
        raise tools.ToolError(f"{path}: {key} is {value!r}, not {kind.__name__}")
    return value


# RUN
def match(out, run_folder, seed, pairs, section=SECTION):
    """Run the pairs, fit the coefficients and write out; a failure leaves no file at out"""
    out = Path(out)
    out.unlink(missing_ok=True)
    spice.check_draws(pairs, "pairs", seed)
    kit.check_section(section)

    start = time.monotonic()
    simulate(run_folder, section, seed, pairs)
    seconds = time.monotonic() - start

    result = summarise(extract(run_folder, pairs), section, seed, pairs)
    write(out, result)
    return result, seconds


def report(result):
    lines = [f"{result.pairs} pairs of each geometry at {result.section}, {TEMP} C, seed {result.seed}; "
             f"sigma of one device",
             f"{'device':<12} {'w um':>6} {'l um':>6} {'area um2':>8}  sigma"]
    for device, found in result.devices.items():
        for shape in found.geometries:
            sigmas = ", ".join(f"{quantity} {value:.4g} {SIGMA_UNITS[quantity]}"
                               for quantity, value in shape.sigma.items())
            lines.append(f"{device:<12} {shape.w:>6g} {shape.l:>6g} {shape.area:>8.4g}  {sigmas}")
    lines.append("")
    for device, found in result.devices.items():
        for quantity, coefficient in found.coefficients.items():
            worst = found.geometries[coefficient.worst]
            lines.append(f"{device:<12} A_{quantity} = {coefficient.value:.4g} {SIGMA_UNITS[quantity]} um, "
                         f"residual {100.0 * coefficient.residual:.1f} % at {worst.w:g} x {worst.l:g} um")
    return "\n".join(lines)


def main(args):
    result, seconds = match(args.out, args.run, args.seed, args.pairs)
    print(report(result))
    print(f"\nmatch: written to {args.out} (ngspice {seconds:.1f} s)")
    return 0
