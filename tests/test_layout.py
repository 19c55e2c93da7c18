from pathlib import Path

import klayout.db as db
import pytest

from orgel_sizer import core
from orgel_sizer.layout import build, inspect, magic
from orgel_sizer.layout.assemble import GRID, MET1, TAP, LICON
from orgel_sizer.sizes import SizesError, load
from orgel_sizer.tools import ToolError

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design/ambient_dac/sizes.toml"
CASES = ROOT / "tests/cases"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    return build.build(SIZES, folder / "gds" / "dac_core.gds", work=folder / "work")


def shifted_copy(gds, target, cell_name, index, dx):
    """Copy of the GDS with one placed piece of cell_name moved by dx um."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("dac_core")
    pieces = [instance for instance in top.each_inst() if instance.cell.name == cell_name]
    pieces[index].transform(db.DTrans(dx, 0.0))
    layout.write(str(target))
    return target


# CENTROIDS
def test_every_branch_centred(built):
    pieces = inspect.placements(built)
    branches = {branch for branch, _ in pieces}
    assert len(branches) == core.UNITS + 1
    assert all(len(boxes) == 2 for boxes in pieces.values())
    assert inspect.centroid_misses(pieces) == []


def test_shift_inside_tolerance_passes(built, tmp_path):
    # one half moved by two grid steps moves the unit's centroid by exactly one
    copy = shifted_copy(built, tmp_path / "inside.gds", "dac_core_unit3_main", 0, 2 * GRID)
    assert inspect.centroid_misses(inspect.placements(copy)) == []


def test_shift_just_past_tolerance_fails(built, tmp_path):
    copy = shifted_copy(built, tmp_path / "past.gds", "dac_core_unit3_main", 0, 3 * GRID)
    misses = inspect.centroid_misses(inspect.placements(copy))
    assert len(misses) == 1 and misses[0].startswith("unit3 main")


@pytest.mark.parametrize("order", [("unit2_res", "unit5_main"), ("unit5_main", "unit2_res")])
def test_worst_miss_first_in_both_orders(built, tmp_path, order):
    shifts = {"unit2_res": 0.4, "unit5_main": 0.2}
    copy = built
    for n, name in enumerate(order):
        copy = shifted_copy(copy, tmp_path / f"shift{n}.gds", f"dac_core_{name}", 0, shifts[name])
    misses = inspect.centroid_misses(inspect.placements(copy))
    assert [miss.split(":")[0] for miss in misses] == ["unit2 res", "unit5 main"]


def test_missing_half_is_a_miss(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built))
    top = layout.cell("dac_core")
    for instance in list(top.each_inst()):
        if instance.cell.name == "dac_core_unit6_res":
            instance.delete()
    layout.write(str(tmp_path / "cut.gds"))
    misses = inspect.centroid_misses(inspect.placements(tmp_path / "cut.gds"))
    assert misses == ["unit6 res: not placed"]


def test_unreadable_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream file at all")
    with pytest.raises(ToolError, match="cannot read"):
        inspect.placements(garbled)
    with pytest.raises(ToolError, match="does not exist"):
        inspect.placements(tmp_path / "absent.gds")


# DUMMIES AND GUARD RING
def test_dummies_at_both_row_ends(built):
    layout, top = inspect.read(built)
    mains = [instance.dbbox() for instance in top.each_inst() if instance.cell.name.endswith("_main")]
    dummies = [instance.dbbox() for instance in top.each_inst() if instance.cell.name == "dac_dummy"]
    left = min(box.left for box in mains)
    right = max(box.right for box in mains)
    rows = {round(box.center().y, 3) for box in mains}
    assert len(dummies) == 2 * len(rows)
    for row in rows:
        in_row = [box for box in dummies if round(box.center().y, 3) == row]
        assert any(box.right <= left for box in in_row) and any(box.left >= right for box in in_row)


def test_guard_ring_closed_around_devices(built):
    layout, top = inspect.read(built)
    tap = db.Region(top.begin_shapes_rec(layout.find_layer(*TAP))).merged()
    devices = db.DBox()
    for instance in top.each_inst():
        devices += instance.dbbox()
    rings = [polygon for polygon in tap.each() if polygon.holes() > 0]
    assert rings, "no closed p-tap ring"
    outline = rings[0].bbox().to_dtype(layout.dbu)
    assert outline.contains(devices.p1) and outline.contains(devices.p2)
    for layer in (LICON, MET1):
        assert not (db.Region(top.begin_shapes_rec(layout.find_layer(*layer))) & tap).is_empty()


def test_vss_label_on_ring(built):
    layout, top = inspect.read(built)
    labels = [shape.text.string for shape in top.shapes(layout.find_layer(68, 5)).each() if shape.is_text()]
    assert "VSS" in labels


# BAD INPUT
@pytest.mark.parametrize("case, field", [("sizes_missing_field.toml", "main.w"),
                                         ("sizes_negative_width.toml", "cascode.w"),
                                         ("sizes_long_l.toml", "main.l")])
def test_bad_sizes_leave_nothing(tmp_path, case, field):
    out = tmp_path / "gds" / "dac_core.gds"
    with pytest.raises(SizesError, match=field.replace(".", r"\.")):
        build.build(CASES / case, out, work=tmp_path / "work")
    assert not out.exists()
    assert not (tmp_path / "work").exists()


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="magic is not on PATH"):
        magic.draw(load(SIZES), tmp_path / "work")


def test_magic_script_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(magic, "script", lambda sizes, folder: "no_such_command 1 2\nquit -noprompt\n")
    with pytest.raises(ToolError, match="Magic did not finish"):
        magic.draw(load(SIZES), tmp_path / "work")


def test_unreadable_device_gds_fails(tmp_path):
    broken = tmp_path / "dac_main_half.gds"
    broken.write_bytes(b"garbage")
    with pytest.raises(ToolError, match="cannot read the GDS of dac_main_half"):
        build.read_cells(db.Layout(), {"dac_main_half": broken})
