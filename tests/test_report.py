import os

import pytest

from borvga.measure import MeasureError
from borvga.report import extracted_cells, limit_words, netlist_words, results_table, row_benches, sweep_table

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_sweep_table_of_a_straight_line_has_no_error(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("".join(f"{-0.5 + 0.01 * k:.2f} {40 * (-0.5 + 0.01 * k) + 5:.6f}\n" for k in range(101)))
    table = sweep_table(str(path))
    assert "| +0.40 | 21.00 | +0.00 |" in table
    assert "| -0.50 | -15.00 |  |" in table


def test_sweep_table_keeps_half_a_volt_of_a_wider_sweep(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("".join(f"{-1.04 + 0.01 * k:.2f} {40 * (-1.04 + 0.01 * k) + 5:.6f}\n" for k in range(209)))
    rows = [line.split("|")[1].strip() for line in sweep_table(str(path)).splitlines()[2:]]
    assert rows[0] == "-0.50" and rows[-1] == "+0.50" and len(rows) == 21


def test_results_table_takes_tt_and_keeps_the_worst_case_words():
    table = results_table(os.path.join(CASES, "report_two_rows.json"),
                          os.path.join(CASES, "values_two_rows.csv"))
    lines = table.splitlines()
    assert lines[2].startswith("| power | 3.2 mW |")
    assert "| noise | 4.8 nV/rtHz | 9.1 nV/rtHz (at most 8) at ss_hot" in lines[3]
    assert lines[3].endswith("| fail |")
    assert lines[4] == "| offset | | 1.48 mV at tt, sigma of 20 samples | schematic | stretch, gates nothing |"


def test_results_table_leaves_out_the_pending_list_items(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"checks": {"spec": {"items": ['
                      '{"name": "pending/power", "status": "fail", "text": "nothing fails"},'
                      '{"name": "power", "status": "pass", "text": "3.2 mW (at most 4) at tt"}]}}}')
    lines = results_table(str(report), os.path.join(CASES, "values_two_rows.csv")).splitlines()
    assert lines[2].startswith("| power | 3.2 mW |")
    assert not any("pending/" in line for line in lines)


def test_results_table_fails_on_a_cut_report():
    with pytest.raises(MeasureError, match="signoff report"):
        results_table(os.path.join(CASES, "report_cut.json"), os.path.join(CASES, "values_two_rows.csv"))


def write_run(folder, bench, corner, text):
    path = folder / bench / corner
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(text)
    return str(path)


def test_extracted_cells_are_those_of_every_run(tmp_path):
    first = write_run(tmp_path, "ac", "tt", "* The cells of bench ac\n* core, extracted by Magic\n.subckt core a\n.ends\n")
    second = write_run(tmp_path, "ac", "ss_cold", "* core, extracted by Magic\n* gen, extracted by Magic\n")
    runs = extracted_cells([first, second])
    assert runs == [{"core"}, {"core", "gen"}]
    assert netlist_words("schematic", runs) == "core extracted, the rest schematic"


def test_a_run_without_extraction_leaves_the_label(tmp_path):
    first = write_run(tmp_path, "ac", "tt", "* core, extracted by Magic\n")
    second = write_run(tmp_path, "ac", "ss_cold", "* The cells of bench ac\n.subckt core a\n.ends\n")
    assert netlist_words("schematic", extracted_cells([second, first])) == "schematic"
    assert netlist_words("schematic", []) == "schematic"


def test_a_run_without_cells_fails(tmp_path):
    (tmp_path / "ac" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError):
        extracted_cells([str(tmp_path / "ac" / "tt")])


def test_rows_find_their_bench_through_includes(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 1\n')
    (tmp_path / "top.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n[[spec]]\nname = "cm"\nfigure = "cm.shift_mv"\nmax = 60\n')
    assert row_benches(str(tmp_path / "top.toml")) == {"gain": "ac", "cm": "cm"}


def test_a_garbled_configuration_fails(tmp_path):
    (tmp_path / "top.toml").write_text("[[spec]\nname =\n")
    with pytest.raises(MeasureError):
        row_benches(str(tmp_path / "top.toml"))


def test_limit_words_name_the_corner_and_the_held_supply():
    row = {"name": "hd3_low", "unit": "dBc", "max": -40, "corners": ["ff_hot"], "at": {"vdd": 1.08}}
    assert limit_words(row) == "at most -40 dBc at ff_hot, vdd = 1.08"
    assert limit_words(dict(row, at={})) == "at most -40 dBc at ff_hot"
