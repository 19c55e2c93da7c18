from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import resource
import time

import numpy as np

from . import core, search, simulate, spec as spec_module, spice, tools

MARKER = "size_benchmark"
DECK, LOG, _ = spice.file_names(MARKER)
AGREEMENT_FLOOR_PCT = 0.1       # relative agreement is taken where the direct change lies above this


# DECK
def branch_lines(sizes, branch):
    """Kit instances of one branch as core draws it, each net on its own name in lower case and VSS on ground"""
    return [simulate.kit_instance(sizes, device, device.name,
                                  ["0" if net == "VSS" else net.lower() for net in device.pins.values()])
            for device in core.branch_devices(sizes, branch)]


def deck(spec, corner, sizes, vcs):
    """Reference branch and unit 0 of one corner, OUT stepped over the output levels at every temperature of the
    spec and every VC of vcs"""
    levels = search.out_levels(spec)
    reference = sizes.iref_ua * search.CURRENT_UNIT
    lines = [f"* {MARKER}: reference branch and unit 0 at corner {corner.name}, {len(spec.temps)} temperatures, "
             f"{len(vcs)} VC values, {len(levels)} OUT levels",
             *spice.model_cards(corner.process, corner.res, corner.cap),
             ".option num_threads=1",
             simulate.PRECISION,
             "",
             *spice.bias(corner.vdd, vcs[0], sizes.iref_ua, out=levels[0], dump=corner.vdd),
             "",
             "* REFERENCE BRANCH",
             *branch_lines(sizes, core.REFERENCE),
             "",
             "* UNIT 0",
             *branch_lines(sizes, "0"),
             "",
             ".control",
             "let tindex = 0",
             # The loop variable must not be called temp, which is also the name of the option it sets
             "foreach celsius " + " ".join(f"{temp:g}" for temp in spec.temps),
             "  option temp=$celsius",
             "  let vindex = 0",
             "  foreach bias " + " ".join(f"{vc:.10g}" for vc in vcs),
             "    alter VC dc = $bias",
             "    let oindex = 0",
             "    foreach level " + " ".join(f"{level:.10g}" for level in levels),
             "      alter VOUT dc = $level",
             # A failed op then leaves no vector behind, so its line comes out garbled instead of repeating the
             # last point. The loop counters live in the constant plot, which destroy all keeps.
             "      destroy all",
             "      op",
             # echo prints six digits, so the offset from IREF is printed in pA instead of the current.
             f"      let pico = (-i(VOUT) - {reference!r}) * 1e12",
             f"      echo {MARKER} $&tindex $&vindex $&oindex $&pico",
             "      let oindex = oindex + 1",
             "    end",
             "    let vindex = vindex + 1",
             "  end",
             "  let tindex = tindex + 1",
             "end",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def parse(output, spec, vcs, iref_ua, log="ngspice output"):
    """Unit currents in A as an array (temperature, OUT level, VC)"""
    levels = search.out_levels(spec)
    keys = [(t, v, k) for t in range(len(spec.temps)) for v in range(len(vcs)) for k in range(len(levels))]
    found = spice.results(output, MARKER, keys, 1, log)
    currents = np.empty((len(spec.temps), len(levels), len(vcs)))
    for (t, v, k), (pico,) in found.items():
        currents[t, k, v] = iref_ua * search.CURRENT_UNIT + pico * 1e-12
    return currents


def run_deck(text, spec, vcs, iref_ua, folder):
    output = spice.simulate(folder, DECK, text, LOG)
    return parse(output, spec, vcs, iref_ua, Path(folder) / LOG)


def figures(spec, currents):
    """Compliance change and gain error in % from unit currents (points, OUT level, VC), as compliance_grid gives
    them"""
    levels = search.out_levels(spec)
    nominal = currents[:, levels.index(round(spec.nominal_v, 6))]
    with np.errstate(divide="ignore", invalid="ignore"):
        change = 100.0 * (currents.max(axis=1) - currents.min(axis=1)) / nominal
    gain = 100.0 * (nominal / (spec.lsb_ua * search.CURRENT_UNIT) - 1.0)
    return change, gain


# DIRECT EVALUATION
def direct_compliance_grids(spec, candidates, vcs, run_folder, jobs):
    """direct_compliance_grid of several candidates over one pool, one ngspice process a candidate and corner"""
    vcs = np.asarray(vcs, dtype=float)
    if vcs.ndim != 1 or vcs.size == 0:
        raise tools.ToolError(f"the direct evaluation needs a list of VC values, not {vcs!r}")
    tools.require("ngspice")
    runs = [(index, corner) for index in range(len(candidates)) for corner in spec.corners]

    def one(index, corner):
        sizes = candidates[index].sizes(spec.lsb_ua)
        folder = Path(run_folder) / f"candidate{index}" / corner.name
        return run_deck(deck(spec, corner, sizes, vcs), spec, vcs, sizes.iref_ua, folder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, index, corner) for index, corner in runs]
        try:
            currents = [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    grids = []
    corners = len(spec.corners)
    for index in range(len(candidates)):
        # Corner after corner, each over its temperatures, as context.points orders them
        stacked = np.concatenate(currents[index * corners:(index + 1) * corners], axis=0)
        grids.append(figures(spec, stacked))
    return grids


def direct_compliance_grid(spec, candidate, vcs, run_folder, jobs):
    """search.compliance_grid of one candidate computed by ngspice: the same two arrays (points x VC)"""
    return direct_compliance_grids(spec, [candidate], vcs, run_folder, jobs)[0]


# AGREEMENT
def agreement(spec, table, direct):
    """Greatest |difference| of the compliance change and of the gain error in % where both sides are finite,
    with the candidate, point and VC index of the first, the greatest difference of the change relative to the
    direct figure where that lies above the floor, and the points that only one side solves. table and direct
    are lists of (change, gain) pairs, one a candidate."""
    points = [(corner, temp) for corner in spec.corners for temp in spec.temps]
    table_change = np.stack([change for change, _ in table])
    direct_change = np.stack([change for change, _ in direct])
    table_gain = np.stack([gain for _, gain in table])
    direct_gain = np.stack([gain for _, gain in direct])
    if table_change.shape != direct_change.shape:
        raise tools.ToolError(f"the tables give {table_change.shape} figures, ngspice {direct_change.shape}")
    table_solved = np.isfinite(table_change) & np.isfinite(table_gain)
    direct_solved = np.isfinite(direct_change) & np.isfinite(direct_gain)
    both = table_solved & direct_solved
    if not both.any():
        raise tools.ToolError("no point is solved by both the tables and ngspice, so they cannot be compared")

    difference = np.where(both, np.abs(table_change - direct_change), -1.0)
    where = np.unravel_index(int(np.argmax(difference)), difference.shape)
    corner, temp = points[where[1]]
    above = both & (direct_change > AGREEMENT_FLOOR_PCT)
    relative = np.where(above, np.abs(table_change - direct_change) / np.where(above, direct_change, 1.0), -1.0)
    return {"change_pct": float(difference[where]),
            "at": {"candidate": int(where[0]), "corner": corner.name, "temp": temp, "vc_index": int(where[2]),
                   "table_pct": float(table_change[where]), "direct_pct": float(direct_change[where])},
            "gain_pct": float(np.where(both, np.abs(table_gain - direct_gain), -1.0).max()),
            "relative": float(relative.max()) if above.any() else float("nan"),
            "relative_points": int(above.sum()),
            "points": int(both.size), "both": int(both.sum()),
            "table_only": int((table_solved & ~direct_solved).sum()),
            "direct_only": int((direct_solved & ~table_solved).sum())}


# BENCHMARK
def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def benchmark(spec_path, candidates, run_folder, jobs, char="build/char"):
    """Wall and process time of the compliance stage from the tables against ngspice on the same candidates over
    search.VC_GRID, in one run, with the agreement of the two. candidates is a list of search.Candidate, or a
    whole number to take that many of the candidates the search holds to compliance, in its order."""
    spec = spec_module.load(spec_path)
    context = search.load_context(spec, char, f"{char}/resistors.json", f"{char}/noise.json", f"{char}/match.json")
    if isinstance(candidates, int):
        candidates = search.search(context).tried[:candidates]
    candidates = list(candidates)
    if not candidates:
        raise tools.ToolError("no candidate to evaluate: the search holds none to compliance")
    vcs = np.array(search.VC_GRID)

    # Tables, one thread
    # The search has filled the slice cache, so it is emptied to make the tables pay for their slices as a search
    # of their own would.
    context.slices.clear()
    wall, own = time.monotonic(), time.process_time()
    table = [search.compliance_grid(context, candidate, vcs) for candidate in candidates]
    table_time = {"wall_s": time.monotonic() - wall, "process_s": time.process_time() - own, "processes": 1}

    # ngspice, jobs at a time
    wall, own, children = time.monotonic(), time.process_time(), children_seconds()
    direct = direct_compliance_grids(spec, candidates, vcs, run_folder, jobs)
    direct_time = {"wall_s": time.monotonic() - wall,
                   "process_s": time.process_time() - own + children_seconds() - children,
                   "processes": len(candidates) * len(spec.corners)}

    return {"candidates": candidates, "vcs": vcs, "points": len(context.points), "jobs": jobs,
            "tables": table_time, "ngspice": direct_time,
            "ratio": {key: direct_time[key] / table_time[key] for key in ("wall_s", "process_s")},
            "agreement": agreement(spec, table, direct)}


# REPORT
def describe(candidate):
    w, l, fingers = candidate.cascode
    return (f"main {candidate.main_w:g} um x {search.MAIN_FINGERS} / {candidate.main_l:g} um, resistor "
            f"{candidate.segments} x {candidate.segment_l:g} um, cascode {w:g} um x {fingers} / {l:g} um")


def report(result):
    vcs = result["vcs"]
    lines = [f"{index}: {describe(candidate)}" for index, candidate in enumerate(result["candidates"])]
    lines += ["",
              f"{len(result['candidates'])} candidates x {result['points']} corners and temperatures x {len(vcs)} "
              f"VC values from {vcs[0]:g} V to {vcs[-1]:g} V",
              "",
              f"{'evaluation':<10} {'processes':>9} {'wall s':>9} {'process s':>10}"]
    for name in ("tables", "ngspice"):
        figure = result[name]
        lines.append(f"{name:<10} {figure['processes']:>9} {figure['wall_s']:>9.2f} {figure['process_s']:>10.2f}")
    ratio = result["ratio"]
    lines.append(f"ngspice / tables: wall {ratio['wall_s']:.2f}, process time {ratio['process_s']:.2f} "
                 f"(ngspice {result['jobs']} at a time)")

    figure = result["agreement"]
    at = figure["at"]
    lines += ["",
              f"greatest |difference| of the compliance change: {figure['change_pct']:.4f} % (candidate "
              f"{at['candidate']}, {at['corner']} at {at['temp']:g} C, VC {vcs[at['vc_index']]:g} V: tables "
              f"{at['table_pct']:.4f} %, ngspice {at['direct_pct']:.4f} %)",
              f"greatest |difference| of the gain error: {figure['gain_pct']:.4f} %"]
    if figure["relative_points"]:
        lines.append(f"greatest difference of the compliance change against ngspice where ngspice gives more than "
                     f"{AGREEMENT_FLOOR_PCT:g} %: {100 * figure['relative']:.1f} % over {figure['relative_points']} "
                     f"points")
    lines.append(f"points solved by both {figure['both']} of {figure['points']}, by ngspice only "
                 f"{figure['direct_only']}, by the tables only {figure['table_only']}")
    return "\n".join(lines)

