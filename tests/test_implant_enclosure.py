"""Known answers of scripts/implant_enclosure.py, then the drawn core (a missing GDS fails)."""

from pathlib import Path

import gdstk
import pytest

import implant_enclosure as ie

ROOT = Path(__file__).resolve().parents[1]
CORE_GDS = ROOT / "build" / "gds" / "insdbl_core.gds"


def cell(*boxes, name="t"):
    """A cell of rectangles (layer, x0, y0, x1, y1), um."""
    c = gdstk.Cell(name)
    for (lay, dt), x0, y0, x1, y1 in boxes:
        c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
    return c


NSDM, PSDM = ie.IMPLANTS["nsd.5a"], ie.IMPLANTS["psd.5a"]


def places(c):
    """Each rule's shortfall centres, to within the check's 1 nm rounding."""
    return {rule: [pytest.approx(xy, abs=2e-3) for xy in found] for rule, found in ie.shortfalls(c).items()}


def test_tap_strip_with_flush_ends():
    # the strip of the core before its repair: the implant 0.125 um above and below, flush at both ends
    c = cell((ie.TAP, 0, 0.07, 20, 0.41), (NSDM, 0, -0.055, 20, 0.535))
    assert places(c) == {"nsd.5a": [(-0.062, 0.24), (20.062, 0.24)], "psd.5a": []}


def test_tap_strip_enclosed_all_round():
    c = cell((ie.TAP, 0, 0.07, 20, 0.41), (PSDM, -0.125, -0.055, 20.125, 0.535))
    assert places(c) == {"nsd.5a": [], "psd.5a": []}


def test_short_side_and_square_corner():
    # 0.1 um on the right only; the left side's 0.125 um with a square corner is enough
    c = cell((ie.DIFF, 0, 0, 1, 1), (NSDM, -0.125, -0.125, 1.1, 1.125))
    assert places(c) == {"nsd.5a": [(1.112, 0.5)], "psd.5a": []}


def test_butting_tap_and_diffusion():
    # p diffusion butting an n tap at x = 1: each implant stops on the butting edge, 0.125 um elsewhere
    c = cell((ie.DIFF, 0, 0, 1, 1), (ie.TAP, 1, 0, 1.5, 1),
             (PSDM, -0.125, -0.125, 1, 1.125), (NSDM, 1, -0.125, 1.625, 1.125))
    assert places(c) == {"nsd.5a": [], "psd.5a": []}


def test_butting_exemption_stays_at_the_butting_edge():
    # as above, with the n implant flush on the tap's far side, away from the butting edge
    c = cell((ie.DIFF, 0, 0, 1, 1), (ie.TAP, 1, 0, 1.5, 1),
             (PSDM, -0.125, -0.125, 1, 1.125), (NSDM, 1, -0.125, 1.5, 1.125))
    assert places(c) == {"nsd.5a": [(1.562, 0.5)], "psd.5a": []}


def test_shape_in_a_referenced_cell():
    inner = cell((ie.DIFF, 0, 0, 1, 1), name="inner")
    top = cell((PSDM, 4.875, 4.875, 6.125, 6.0), name="top")
    top.add(gdstk.Reference(inner, (5, 5)))
    assert places(top) == {"nsd.5a": [], "psd.5a": [(5.5, 6.062)]}


def test_exit_codes(tmp_path):
    lib = gdstk.Library()
    lib.add(cell((ie.DIFF, 0, 0, 1, 1), (NSDM, 0, -0.125, 1.125, 1.125), name="a"))
    path = tmp_path / "a.gds"
    lib.write_gds(str(path))
    assert ie.main([str(path), "nosuchcell"]) == 2
    assert ie.main([str(path), "a"]) == 1


def test_drawn_core(capsys):
    assert CORE_GDS.is_file(), f"{CORE_GDS} is missing: `make layout` draws it"
    status = ie.main([str(CORE_GDS), "insdbl_core"])
    out = capsys.readouterr().out
    print(out)
    assert status == 0, out
