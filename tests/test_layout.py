"""Implant enclosure of the drawn column (psd.5a and nsd.5a of the kit's rules, 0.125 um).

The sign-off's DRC passed a layout that broke psd.5a, so this test draws the column with
layout/column.py and checks psd.5a and its nsdm twin on the flattened layout.
"""

import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).parent.parent
ENCLOSURE = 0.125
GRID = 0.005


def load_column():
    spec = importlib.util.spec_from_file_location("column", ROOT / "layout" / "column.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


COLUMN = load_column()
DIFF, TAP, NSDM, PSDM = COLUMN.DIFF, COLUMN.TAP, COLUMN.NSDM, COLUMN.PSDM


def shapes(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def enclosure_misses(cell, implant):
    """Boxes where diffusion or tap under the implant lies closer than 0.125 um to its edge."""
    implant_region = gdstk.boolean(shapes(cell, implant), [], "or")
    active = gdstk.boolean(shapes(cell, DIFF), shapes(cell, TAP), "or")
    doped = gdstk.boolean(active, implant_region, "and")
    # half a grid step less than the rule, so that a shape exactly on it is clean
    grown = gdstk.offset(doped, ENCLOSURE - GRID / 2, join="miter")
    return [p.bounding_box() for p in gdstk.boolean(grown, implant_region, "not")]


@pytest.fixture(scope="module")
def flat_column():
    top, _ = COLUMN.column()
    return top.copy("bocrin_column_far_flat").flatten()


def test_psdm_encloses_p_diffusion_and_tap(flat_column):
    assert enclosure_misses(flat_column, PSDM) == []


def test_nsdm_encloses_n_diffusion_and_tap(flat_column):
    assert enclosure_misses(flat_column, NSDM) == []


def tap_in_implant(inset):
    cell = gdstk.Cell("case")
    cell.add(gdstk.rectangle((0, 0), (2.0, 0.66), layer=PSDM[0], datatype=PSDM[1]))
    cell.add(gdstk.rectangle((inset, 0.125), (1.75, 0.535), layer=TAP[0], datatype=TAP[1]))
    return cell


def test_enclosure_check_finds_a_tap_short_of_the_rule():
    misses = enclosure_misses(tap_in_implant(0.115), PSDM)
    assert len(misses) == 1
    (x0, _), (x1, _) = misses[0]
    assert x0 < 0 <= x1 + 1e-9


def test_enclosure_check_passes_a_tap_on_the_rule():
    assert enclosure_misses(tap_in_implant(0.125), PSDM) == []
