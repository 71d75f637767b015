import glob
import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "checks"))
import layout_rules  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "layout_rules")
LAYERS = dict(layout_rules.METALS, Activ=layout_rules.ACTIV, pSD=layout_rules.PSD, NWell=layout_rules.NWELL)


def build(case, folder):
    """GDS of a case file: a line per rectangle, layer name and corners in um.

    A layer may carry its own datatype (Activ/5). A case that checks one rule
    still draws a tie and a piece of metal away from it, which the check asks of
    every layout.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    expect = None
    with open(case) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] == "#":
                expect = words[2].rstrip(":")
                continue
            name, _, datatype = words[0].partition("/")
            number, default = LAYERS[name]
            layer = layout.layer(number, int(datatype) if datatype else default)
            x1, y1, x2, y2 = (round(float(value) / layout.dbu) for value in words[1:])
            cell.shapes(layer).insert(db.Box(x1, y1, x2, y2))
    path = os.path.join(folder, os.path.basename(case).replace(".txt", ".gds"))
    layout.write(path)
    return expect, path


@pytest.mark.parametrize("case", sorted(glob.glob(os.path.join(CASES, "*.txt"))), ids=os.path.basename)
def test_case_verdict(case, tmp_path):
    expect, path = build(case, str(tmp_path))
    assert expect in ("pass", "fail")
    failures, lines = layout_rules.check(path)
    assert (failures == 0) == (expect == "pass"), lines


def test_far_strip_reports_one_place(tmp_path):
    _, path = build(os.path.join(CASES, "tie_far_strip.txt"), str(tmp_path))
    failures, lines = layout_rules.check(path)
    misses = [line for line in lines if line.startswith("LU.b miss")]
    assert failures == 1 and len(misses) == 1
    # only the part beyond 20 um of the tie (x above 19) is out of reach
    assert "(19." in misses[0] and "(30.00" in misses[0]


def test_missing_file_fails(tmp_path):
    assert layout_rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all\n" * 10)
    assert layout_rules.main([str(path)]) == 2


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = str(tmp_path / "two.gds")
    layout.write(path)
    assert layout_rules.main([path]) == 2


@pytest.mark.parametrize("case, reason", [("empty.txt", "no Activ"), ("empty.txt", "no metal"),
                                          ("wrong_datatype.txt", "no Activ"), ("no_metal.txt", "no metal"),
                                          ("no_activ.txt", "no Activ")])
def test_nothing_to_measure_fails(tmp_path, case, reason):
    _, path = build(os.path.join(CASES, case), str(tmp_path))
    failures, lines = layout_rules.check(path)
    assert failures and any(line == f"empty layout: {reason} in case" for line in lines), lines
    assert layout_rules.main([path]) == 1


def test_wrong_datatype_is_named(tmp_path):
    _, path = build(os.path.join(CASES, "wrong_datatype.txt"), str(tmp_path))
    _, lines = layout_rules.check(path)
    assert "other datatypes of measured layers: 1/5, 8/5, 14/5" in lines


def test_no_substrate_tie_fails(tmp_path):
    _, path = build(os.path.join(CASES, "no_tie.txt"), str(tmp_path))
    failures, lines = layout_rules.check(path)
    assert failures == 1
    assert "LU.b miss: no substrate tie in case" in lines
