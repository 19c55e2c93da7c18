import dataclasses
from pathlib import Path

import numpy as np
import pytest

from orgel_sizer import benchmark, cli, search, sizes as sizes_module, spec as spec_module, verify
from orgel_sizer.tools import ToolError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "ambient_dac.toml"
SIZES = ROOT / "design" / "ambient_dac" / "sizes.toml"
CHAR = ROOT / "build" / "char"
VC_STEP = 0.1                   # V, the VC values beside the committed one


@pytest.fixture(scope="module")
def tt_spec():
    spec = spec_module.load(SPEC)
    return dataclasses.replace(spec, corners=tuple(corner for corner in spec.corners if corner.name == "tt"))


def committed():
    sizes = sizes_module.load(SIZES)
    return verify.candidate_of(sizes), np.array([sizes.vc - VC_STEP, sizes.vc, sizes.vc + VC_STEP])


# NGSPICE AGAINST THE TABLES
def test_direct_and_table_compliance_agree_at_tt(tt_spec, tmp_path):
    candidate, vcs = committed()
    context = search.load_context(tt_spec, CHAR, CHAR / "resistors.json", CHAR / "noise.json", CHAR / "match.json")
    table, _ = search.compliance_grid(context, candidate, vcs)
    direct, gain = benchmark.direct_compliance_grid(tt_spec, candidate, vcs, tmp_path, 1)
    assert table.shape == direct.shape == gain.shape == (len(tt_spec.temps), len(vcs))
    judged = direct > benchmark.AGREEMENT_FLOOR_PCT
    assert judged.sum() >= len(vcs)
    assert np.all(np.abs(table[judged] - direct[judged]) <= verify.PREDICTION_TOLERANCE * direct[judged])


def test_a_garbled_result_line_fails(tt_spec, tmp_path):
    candidate, vcs = committed()
    sizes = candidate.sizes(tt_spec.lsb_ua)
    text = benchmark.deck(tt_spec, tt_spec.corners[0], sizes, vcs[:1])
    echo = f"echo {benchmark.MARKER} $&tindex $&vindex $&oindex $&pico"
    assert echo in text
    garbled = text.replace(echo, f"echo {benchmark.MARKER} $&tindex $&vindex $&pico")
    with pytest.raises(ToolError, match="garbled result line"):
        benchmark.run_deck(garbled, tt_spec, vcs[:1], sizes.iref_ua, tmp_path)


def test_a_missing_result_line_fails(tt_spec):
    vcs = [1.0]
    lines = [f"{benchmark.MARKER} {t} 0 {k} -120.5" for t in range(len(tt_spec.temps))
             for k in range(len(search.out_levels(tt_spec)))]
    assert benchmark.parse("\n".join(lines), tt_spec, vcs, 1.0).shape == (len(tt_spec.temps), len(search.out_levels(tt_spec)), 1)
    with pytest.raises(ToolError, match=f"gave {len(lines) - 1} of {len(lines)}"):
        benchmark.parse("\n".join(lines[:-1]), tt_spec, vcs, 1.0)


# AGREEMENT
def grid(values):
    values = np.array(values, dtype=float)
    return [(values, np.zeros_like(values))]


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_agreement_takes_the_greatest_difference(tt_spec, first, second):
    direct = np.full((3, 2), 0.5)
    table = direct.copy()
    table[0, 0] += first
    table[2, 1] -= second
    found = benchmark.agreement(tt_spec, grid(table), grid(direct))
    assert found["change_pct"] == pytest.approx(0.3)
    assert (found["at"]["temp"], found["at"]["vc_index"]) == ((-20.0, 0) if first > second else (85.0, 1))
    assert found["relative"] == pytest.approx(0.6)
    assert (found["both"], found["table_only"], found["direct_only"]) == (6, 0, 0)


@pytest.mark.parametrize("factor, judged", [(0.99, 5), (1.01, 6)])
def test_relative_agreement_starts_just_past_the_floor(tt_spec, factor, judged):
    direct = np.full((3, 2), 0.5)
    direct[1, 0] = factor * benchmark.AGREEMENT_FLOOR_PCT
    table = direct.copy()
    table[1, 0] = 0.2
    found = benchmark.agreement(tt_spec, grid(table), grid(direct))
    assert found["relative_points"] == judged
    assert (found["relative"] > 0.9) == (judged == 6)


def test_points_one_side_solves(tt_spec):
    direct = np.full((3, 2), 0.5)
    table = direct.copy()
    table[0, 1] = np.nan
    direct[2, 0] = np.inf
    found = benchmark.agreement(tt_spec, grid(table), grid(direct))
    assert (found["both"], found["table_only"], found["direct_only"]) == (4, 1, 1)
    with pytest.raises(ToolError, match="no point is solved by both"):
        benchmark.agreement(tt_spec, grid(np.full((3, 2), np.nan)), grid(direct))


# COMMAND LINE
def test_missing_characterisation_fails(tmp_path, capsys):
    assert cli.main(["size-benchmark", str(SPEC), "--char", str(tmp_path), "--run", str(tmp_path / "run")]) == 1
    assert "match.json" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()
