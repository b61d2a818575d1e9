import pytest

import klayout.db as db

from borvga.measure import MeasureError
from borvga.rules import main, measure

ACTIV, CONT, PSD, NWELL, METAL1, METAL2, TOPMETAL2 = (1, 0), (6, 0), (14, 0), (31, 0), (8, 0), (10, 0), (134, 0)


def write(path, shapes):
    """A one-cell GDS from (layer, (x1, y1, x2, y2) in um) pairs."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, box in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT, (x + 0.4, y + 0.4, x + 0.56, y + 0.56)), (METAL1, (x, y, x + 1, y + 1))]


def figures(path):
    return {name: value for name, value in measure(path) if value is not None}


# LU.B

def test_n_active_near_a_tie_passes_with_its_distance(tmp_path):
    path = write(tmp_path / "near.gds", tie(0, 0) + [(ACTIV, (15, 0, 16, 1))])
    assert figures(path)["lu_b_max_um"] == pytest.approx(15.0, abs=0.1)


def test_n_active_far_from_a_tie_reads_its_distance(tmp_path):
    path = write(tmp_path / "far.gds", tie(0, 0) + [(ACTIV, (25, 0, 26, 1))])
    assert figures(path)["lu_b_max_um"] == pytest.approx(25.0, abs=0.1)


def test_every_part_of_a_long_n_active_counts(tmp_path):
    # touches the 20 um reach at one end, so a check on whole shapes would pass it
    path = write(tmp_path / "strip.gds", tie(0, 0) + [(ACTIV, (5, 0, 30, 1))])
    assert figures(path)["lu_b_max_um"] == pytest.approx(29.0, abs=0.1)


def test_n_active_in_a_well_does_not_count(tmp_path):
    path = write(tmp_path / "well.gds", tie(0, 0) + [(ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2)),
                                                     (ACTIV, (10, 0, 11, 1))])
    assert figures(path)["lu_b_max_um"] == pytest.approx(10.0, abs=0.1)


def test_tie_without_a_contact_is_no_tie(tmp_path):
    shapes = [shape for shape in tie(0, 0) if shape[0] != CONT] + [(ACTIV, (5, 0, 6, 1))]
    with pytest.raises(MeasureError):
        measure(write(tmp_path / "open.gds", shapes))


# WIDE-METAL SPACING

@pytest.mark.parametrize("gap, violations", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_a_wide_line(tmp_path, gap, violations):
    shapes = tie(-30, 0) + [(METAL1, (0, 0, 1, 5)), (METAL1, (1 + gap, 0, 1.3 + gap, 5))]
    assert figures(write(tmp_path / "m1.gds", shapes))["metal1_w0.3_violations"] == violations


def test_narrow_metal1_lines_are_not_judged(tmp_path):
    shapes = tie(-30, 0) + [(METAL1, (0, 0, 0.2, 5)), (METAL1, (0.38, 0, 0.58, 5))]
    assert figures(write(tmp_path / "narrow.gds", shapes))["wide_metal_violations"] == 0


def test_short_parallel_run_is_not_judged(tmp_path):
    shapes = tie(-30, 0) + [(METAL1, (0, 0, 1, 5)), (METAL1, (1.2, 0, 1.5, 0.8))]
    assert figures(write(tmp_path / "run.gds", shapes))["wide_metal_violations"] == 0


@pytest.mark.parametrize("gap, violations", [(0.23, 1), (0.25, 0)])
def test_metal2_beside_a_wide_line(tmp_path, gap, violations):
    shapes = tie(-30, 0) + [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.5 + gap, 0, 0.8 + gap, 5))]
    assert figures(write(tmp_path / "m2.gds", shapes))["metal2_w0.39_violations"] == violations


@pytest.mark.parametrize("gap, violations", [(0.5, 1), (0.61, 0)])
def test_metal1_beside_a_very_wide_line(tmp_path, gap, violations):
    shapes = tie(-30, 0) + [(METAL1, (0, 0, 12, 12)), (METAL1, (12 + gap, 0, 12.5 + gap, 12))]
    found = figures(write(tmp_path / "m1f.gds", shapes))
    assert found["metal1_w10_violations"] == violations
    assert found["metal1_w0.3_violations"] == 0


@pytest.mark.parametrize("gap, violations", [(4.0, 1), (5.1, 0)])
def test_topmetal2_beside_a_wide_line(tmp_path, gap, violations):
    shapes = tie(-30, 0) + [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (6 + gap, 0, 9 + gap, 60))]
    assert figures(write(tmp_path / "tm2.gds", shapes))["topmetal2_w5_violations"] == violations


def test_notch_of_one_wide_line_counts(tmp_path):
    shapes = tie(-30, 0) + [(METAL1, (0, 0, 1, 5)), (METAL1, (1.2, 0, 1.6, 5)), (METAL1, (0, 5, 1.6, 5.5))]
    assert figures(write(tmp_path / "notch.gds", shapes))["metal1_w0.3_violations"] == 1


def test_least_space_is_reported(tmp_path):
    shapes = tie(-30, 0) + [(METAL1, (0, 0, 1, 5)), (METAL1, (1.15, 0, 1.45, 5))]
    assert figures(write(tmp_path / "least.gds", shapes))["metal1_w0.3_least_space_um"] == pytest.approx(0.15)


# INPUTS

def test_missing_layout_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure(str(tmp_path / "nowhere.gds"))


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all")
    with pytest.raises(MeasureError):
        measure(str(path))


def test_layout_without_activ_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure(write(tmp_path / "metal.gds", [(METAL1, (0, 0, 1, 1))]))


def test_layout_without_metal1_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure(write(tmp_path / "bare.gds", [(ACTIV, (0, 0, 1, 1))]))


# THE RUN'S NETLIST

def test_netlist_holding_the_cell_passes(tmp_path):
    gds = tmp_path / "case.gds"
    write(gds, tie(0, 0) + [(ACTIV, (10, 0, 11, 1))])
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt case a b\n.ends case\n")
    assert main([str(gds), "--netlist", str(netlist)]) == 0


@pytest.mark.parametrize("text", ["* cells\n.subckt nokit_case a b\n.ends\n", "", None])
def test_netlist_without_the_cell_fails(tmp_path, text):
    gds = tmp_path / "case.gds"
    write(gds, tie(0, 0) + [(ACTIV, (10, 0, 11, 1))])
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    assert main([str(gds), "--netlist", str(netlist)]) == 1
