"""Reading and checking design/NAME/sizes.toml."""

from dataclasses import dataclass
from pathlib import Path
import math

from . import tools

NFET_L_MIN = 0.15
NFET_L_MAX = 20.0       # last nfet_01v8 bin of the combined models
NFET_W_MIN = 0.42
RES_HIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


class SizesError(ValueError):
    pass


def resistor_cell(width):
    """Kit cell of a fixed-width res_high_po, e.g. res_high_po_0p35"""
    return "res_high_po_" + f"{width:.2f}".replace(".", "p")


@dataclass(frozen=True)
class Mos:
    w: float        # per finger, um
    l: float
    fingers: int

    @property
    def total_w(self):
        return self.w * self.fingers


@dataclass(frozen=True)
class Resistor:
    w: float
    segment_l: float
    segments: int

    @property
    def cell(self):
        return resistor_cell(self.w)


@dataclass(frozen=True)
class Sizes:
    main: Mos
    cascode: Mos
    resistor: Resistor
    vc: float
    iref_ua: float
    source: str


def _field(table, section, key, path):
    if section not in table:
        raise SizesError(f"{path}: section [{section}] is missing")
    if key not in table[section]:
        raise SizesError(f"{path}: field {section}.{key} is missing")
    value = table[section][key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{path}: field {section}.{key} must be a number, not {value!r}")
    return value


def _positive(table, section, key, path):
    value = _field(table, section, key, path)
    if value <= 0:
        raise SizesError(f"{path}: field {section}.{key} = {value} must be positive")
    return float(value)


def _count(table, section, key, path, even=False):
    value = _field(table, section, key, path)
    if int(value) != value or value < 1:
        raise SizesError(f"{path}: field {section}.{key} = {value} must be a whole number of at least 1")
    if even and int(value) % 2:
        raise SizesError(f"{path}: field {section}.{key} = {value} must be even, one half for each side of the centre")
    return int(value)


def _mos(table, section, path, even):
    w = _positive(table, section, "w", path)
    l = _positive(table, section, "l", path)
    fingers = _count(table, section, "fingers", path, even=even)
    if w < NFET_W_MIN:
        raise SizesError(f"{path}: field {section}.w = {w} um is below the {NFET_W_MIN} um minimum of nfet_01v8")
    if l < NFET_L_MIN:
        raise SizesError(f"{path}: field {section}.l = {l} um is below the {NFET_L_MIN} um minimum of nfet_01v8")
    if l > NFET_L_MAX:
        raise SizesError(f"{path}: field {section}.l = {l} um is beyond {NFET_L_MAX} um, where the nfet_01v8 bins end; "
                         "split a longer device in series")
    return Mos(w, l, fingers)


def parse(table, path="sizes.toml"):
    main = _mos(table, "main", path, even=True)
    cascode = _mos(table, "cascode", path, even=False)

    w = _positive(table, "resistor", "w", path)
    if not any(abs(w - allowed) < 1e-9 for allowed in RES_HIGH_PO_WIDTHS):
        raise SizesError(f"{path}: field resistor.w = {w} um is not one of the res_high_po widths {RES_HIGH_PO_WIDTHS}")
    segment_l = _positive(table, "resistor", "segment_l", path)
    if segment_l < 0.5:
        raise SizesError(f"{path}: field resistor.segment_l = {segment_l} um is below the 0.5 um minimum")
    segments = _count(table, "resistor", "segments", path, even=True)
    if segments % 4:
        raise SizesError(f"{path}: field resistor.segments = {segments} must be a multiple of 4, "
                         "so that each half is a snake with both ends on one side")
    resistor = Resistor(w, segment_l, segments)

    vc = _positive(table, "bias", "vc", path)
    iref = _positive(table, "bias", "iref_ua", path)
    return Sizes(main, cascode, resistor, vc, iref, str(path))


def load(path):
    path = Path(path)
    table = tools.read_toml(path, SizesError)
    return parse(table, path)
