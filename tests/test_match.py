import json
import math
from pathlib import Path
import shutil

import numpy as np
import pytest

from orgel_sizer import cli, kit, match
from orgel_sizer.tools import ToolError
from test_mismatch import kit_coefficient

CASES = Path(__file__).resolve().parent / "cases"
AREAS = [1.0, 4.0, 16.0, 64.0, 256.0]
AGREEMENT = 0.10            # of A_VT against the kit's own terms
THERMAL = 0.0258            # V, thermal voltage of the synthetic curves
SLOPE = 1.3


def ekv_current(vgs, vt, beta):
    """Drain current of a long device from weak to strong inversion"""
    return beta * 2 * SLOPE * THERMAL ** 2 * np.log1p(np.exp((vgs - vt) / (2 * SLOPE * THERMAL))) ** 2


def nfet_factor(w, l):
    # Geometry factor on delvto in .subckt sky130_fd_pr__nfet_01v8; the pfet carries none on its mismatch term
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def kit_a_vt(device):
    """A_VT in mV um that the kit's files imply, fitted over the geometries of the match run"""
    coefficient = 1e3 * kit_coefficient(f"sw_mm_vth0_{kit.MODEL[device]}")
    sizes = match.geometries(device)
    factors = [nfet_factor(w, l) if device == "nfet" else 1.0 for w, l in sizes]
    return match.fit([w * l for w, l in sizes],
                     [coefficient * factor / math.sqrt(w * l) for (w, l), factor in zip(sizes, factors)]).value


def agrees(measured, implied):
    return abs(measured / implied - 1.0) < AGREEMENT


# EXTRACTION
def test_separate_recovers_planted_shifts():
    strong, moderate = match.LEVELS
    vt, beta = 1.3e-3, 0.008
    assert match.separate([vt - beta / strong, vt - beta / moderate]) == pytest.approx((vt, beta))
    assert match.separate([-0.7e-3, -0.7e-3]) == pytest.approx((-0.7e-3, 0.0))


@pytest.mark.parametrize("vt, beta", [(2e-3, 0.01), (-1e-3, 0.0), (0.0, -0.02)])
def test_pair_shift_on_synthetic_curves(vt, beta):
    vgs = np.arange(0.2, 1.4, 0.001)
    first = ekv_current(vgs, 0.5 + vt, 1e-4 * (1 + beta))
    second = ekv_current(vgs, 0.5, 1e-4)
    found_vt, found_beta = match.pair_shift(vgs, first, second)
    assert found_vt == pytest.approx(vt, abs=2e-5)
    assert found_beta == pytest.approx(beta, rel=0.02, abs=2e-4)
    assert match.pair_shift(vgs, second, first) == pytest.approx((-found_vt, -found_beta), abs=2e-5)


def test_crossing_at_and_past_each_end():
    vgs = np.array([0.0, 0.1, 0.2, 0.3])
    curve = np.array([10.0, 20.0, 12.0, 4.0])
    assert match.crossing(vgs, curve, 16.0) == pytest.approx(0.15)
    assert match.crossing(vgs, curve, 20.0) == pytest.approx(0.1)
    assert match.crossing(vgs, curve, 4.0) == pytest.approx(0.3)
    for target in (20.001, 3.999):
        with pytest.raises(ToolError, match="does not fall through"):
            match.crossing(vgs, curve, target)


def test_vgs_at_ends_and_falling_current():
    vgs = np.array([0.0, 0.1, 0.2])
    log_current = np.log([1e-6, 2e-6, 4e-6])
    assert match.vgs_at(vgs, log_current, log_current[-1]) == pytest.approx(0.2)
    with pytest.raises(ToolError, match="outside the sweep"):
        match.vgs_at(vgs, log_current, log_current[-1] + 1e-6)
    with pytest.raises(ToolError, match="outside the sweep"):
        match.vgs_at(vgs, log_current, log_current[0] - 1e-6)
    with pytest.raises(ToolError, match="does not rise"):
        match.vgs_at(vgs, np.log([1e-6, 2e-6, 2e-6]), log_current[1])


def test_device_sigma_of_pairs():
    assert match.device_sigma([1.0, -1.0]) == pytest.approx(1.0)
    assert match.relative_difference(1.01, 0.99) == pytest.approx(0.02)
    with pytest.raises(ToolError):
        match.device_sigma([1.0])


# FIT
def test_fit_recovers_exact_coefficient():
    found = match.fit(AREAS, [3.5 / math.sqrt(area) for area in AREAS])
    assert found.value == pytest.approx(3.5)
    assert found.residual == pytest.approx(0.0, abs=1e-12)
    assert found.worst == 0


@pytest.mark.parametrize("first, last, worst", [(1.3, 0.6, 4), (0.6, 1.3, 0), (1.3, 0.7, 0)])
def test_residual_picks_greatest_deviation_in_both_orders(first, last, worst):
    scales = [first, 1.0, 1.0, 1.0, last]
    found = match.fit(AREAS, [2.0 * scale / math.sqrt(area) for scale, area in zip(scales, AREAS)])
    deviations = [abs(scale * 2.0 / found.value - 1.0) for scale in scales]
    assert found.worst == worst
    assert found.residual == pytest.approx(max(deviations))


def test_dropped_root_gives_large_residual():
    found = match.fit(AREAS, [3.5 / area for area in AREAS])
    assert found.residual > 1.0
    assert found.worst in (0, 4)


@pytest.mark.parametrize("areas, sigmas", [(AREAS, [1.0, 1.0, 0.0, 1.0, 1.0]), (AREAS, [1.0] * 4), ([], [])])
def test_fit_rejects_bad_input(areas, sigmas):
    with pytest.raises(ToolError):
        match.fit(areas, sigmas)


# NGSPICE
@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("match")
    assert cli.main(["match", "--out", str(folder / "match.json"), "--run", str(folder / "run")]) == 0
    return folder


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_vt_coefficient_agrees_with_kit(run, device):
    measured = match.load(run / "match.json").devices[device].coefficients["vt"].value
    assert agrees(measured, kit_a_vt(device))


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_factor_of_two_fails_the_comparison(run, device):
    measured = match.load(run / "match.json").devices[device].coefficients["vt"].value
    assert not agrees(2.0 * measured, kit_a_vt(device))
    assert not agrees(measured, 2.0 * kit_a_vt(device))


def kit_a_r():
    """A_R in % um that the kit's two terms imply at 27 C, each weighted by its nominal share of the resistance.
    Body: 325 Ohm/sq over (l + 0.247) / weff with the mismatch term over sqrt(w l); head: 345.8312 Ohm over
    (weff + 0.1558) with its own term over sqrt(w) (.subckt sky130_fd_pr__res_high_po)."""
    body_term = 100 * kit_coefficient("sw_mm_sky130_fd_pr__res_high_po")
    head_term = 100 * kit_coefficient("sw_mm_sky130_fd_pr__res_generic_po_head")
    sigmas = []
    for w, l in match.RESISTOR_SIZES:
        width = w - 0.001 - 0.0672 * max(0.69 - w, 0.0)
        body = 325 * (l + 0.247) / width
        head = 345.8312 / (width + 0.1558)
        sigmas.append(math.hypot(body * body_term / math.sqrt(w * l), head * head_term / math.sqrt(w)) / (body + head))
    return match.fit([w * l for w, l in match.RESISTOR_SIZES], sigmas).value


def test_resistor_coefficient_agrees_with_kit(run):
    measured = match.load(run / "match.json").devices["res_high_po"].coefficients["r"].value
    implied = kit_a_r()
    assert agrees(measured, implied)
    assert not agrees(2.0 * measured, implied)
    # The body term alone is not the whole resistor
    assert implied > 1.1 * 100 * kit_coefficient("sw_mm_sky130_fd_pr__res_high_po")


def test_file_holds_every_geometry(run):
    path = run / "match.json"
    result = match.load(path)
    assert (result.section, result.seed, result.pairs) == ("tt_mm", 1, 100)
    assert result.digest == kit.digest("tt_mm")
    for device, quantities in match.QUANTITIES.items():
        shapes = result.devices[device].geometries
        assert [(shape.w, shape.l) for shape in shapes] == list(match.geometries(device))
        assert all(shape.pairs == 100 and set(shape.sigma) == set(quantities) for shape in shapes)
    assert match.as_json(result) == json.loads(path.read_text())


# BAD INPUT
def copy_run(source):
    """A stand-in for ngspice that hands over the raw files of an earlier run"""
    def simulate(run_folder, section, seed, pairs):
        Path(run_folder).mkdir(parents=True, exist_ok=True)
        for name in (match.SWEEP_RAW, match.RESISTOR_RAW):
            shutil.copy(source / "run" / name, Path(run_folder) / name)
    return simulate


def stale(path):
    path.write_text("{}\n")
    return path


@pytest.mark.parametrize("name", [match.SWEEP_RAW, match.RESISTOR_RAW])
def test_truncated_raw_fails(run, tmp_path, monkeypatch, name):
    def truncated(run_folder, section, seed, pairs):
        copy_run(run)(run_folder, section, seed, pairs)
        raw = Path(run_folder) / name
        raw.write_bytes(raw.read_bytes()[:-100])
    monkeypatch.setattr(match, "simulate", truncated)
    out = stale(tmp_path / "match.json")
    with pytest.raises(ToolError, match="cut short"):
        match.match(out, tmp_path / "run", 1, 100)
    assert not out.exists()


def test_pair_missing_from_raw_fails(run, tmp_path, monkeypatch):
    monkeypatch.setattr(match, "simulate", copy_run(run))
    out = stale(tmp_path / "match.json")
    with pytest.raises(ToolError, match="no vector"):
        match.match(out, tmp_path / "run", 1, 101)
    assert not out.exists()


@pytest.mark.parametrize("pairs, seed, fails", [(1, 1, True), (2, 0, True), (2, 1, False)])
def test_pairs_and_seed_at_their_limits(run, tmp_path, monkeypatch, pairs, seed, fails):
    monkeypatch.setattr(match, "simulate", copy_run(run))
    out = stale(tmp_path / "match.json")
    if fails:
        with pytest.raises(ToolError, match="at least 2 pairs|seed of 1 or more"):
            match.match(out, tmp_path / "run", seed, pairs)
        assert not out.exists()
    else:
        match.match(out, tmp_path / "run", seed, pairs)
        assert match.load(out).pairs == pairs


def test_unknown_section_fails(tmp_path):
    out = stale(tmp_path / "match.json")
    with pytest.raises(ToolError, match="no corner 'nokit'"):
        match.match(out, tmp_path / "run", 1, 2, section="nokit")
    assert not out.exists()
    assert cli.main(["match", "--out", str(out), "--run", str(tmp_path / "run"), "--pairs", "1"]) == 1


def test_deck_error_in_ngspice_fails(tmp_path, monkeypatch):
    # A library that is not there fails at once; a missing section would cost seconds of reading the kit first
    real = match.deck
    monkeypatch.setattr(match, "deck", lambda section, seed, pairs: real(section, seed, pairs).replace(
        "sky130.lib.spice", "nokit.lib.spice", 1))
    out = stale(tmp_path / "match.json")
    with pytest.raises(ToolError, match="ngspice exited with 1"):
        match.match(out, tmp_path / "run", 1, 2)
    assert not out.exists()
    assert "nokit.lib.spice not found" in (tmp_path / "run" / match.LOG).read_text()


def test_error_line_of_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(match, "deck", lambda section, seed, pairs: (
        "* one resistor\nV1 a 0 1\nR1 a 0 1\n.control\nop\nwrite resistors.raw @r1[nosuch]\n.endc\n.end\n"))
    out = stale(tmp_path / "match.json")
    with pytest.raises(ToolError, match="ngspice reported: Error: no such parameter"):
        match.match(out, tmp_path / "run", 1, 2)
    assert not out.exists()


def test_missing_file_fails(tmp_path):
    with pytest.raises(ToolError, match="no such file"):
        match.load(tmp_path / "match.json")


@pytest.mark.parametrize("case, message", [("match_garbled.json", "is not valid JSON"),
                                           ("match_incomplete.json", "incomplete, no vt")])
def test_bad_file_fails(case, message):
    with pytest.raises(ToolError, match=message):
        match.load(CASES / case)


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.update(format=2), "match format 2"),
    (lambda data: data["devices"].pop("res_high_po"), "no res_high_po"),
    (lambda data: data["devices"]["nfet"]["geometries"][2]["sigma"].update(vt="x"), "not a number"),
    (lambda data: data["devices"]["nfet"]["geometries"][2]["sigma"].update(vt=float("nan")), "not a number"),
    (lambda data: data["devices"]["pfet"]["geometries"].pop(), "4 geometries"),
    (lambda data: data["devices"]["pfet"]["coefficients"]["vt"]["worst"].update(w=3.0), "not one of its"),
])
def test_edited_file_fails(run, tmp_path, edit, message):
    data = json.loads((run / "match.json").read_text())
    edit(data)
    path = tmp_path / "match.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ToolError, match=message):
        match.load(path)
