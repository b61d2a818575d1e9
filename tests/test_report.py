import os

import pytest

from borvga.measure import MeasureError
from borvga.report import results_table, sweep_table

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_sweep_table_of_a_straight_line_has_no_error(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("".join(f"{-0.5 + 0.01 * k:.2f} {40 * (-0.5 + 0.01 * k) + 5:.6f}\n" for k in range(101)))
    table = sweep_table(str(path))
    assert "| +0.40 | 21.00 | +0.00 |" in table
    assert "| -0.50 | -15.00 |  |" in table


def test_results_table_takes_tt_and_keeps_the_worst_case_words():
    table = results_table(os.path.join(CASES, "report_two_rows.json"),
                          os.path.join(CASES, "values_two_rows.csv"))
    lines = table.splitlines()
    assert lines[2].startswith("| power | 3.2 mW |")
    assert "| noise | 4.8 nV/rtHz | 9.1 nV/rtHz (at most 8) at ss_hot" in lines[3]
    assert lines[3].endswith("| fail |")
    assert lines[4] == "| offset | | 1.48 mV at tt, sigma of 20 samples | schematic | stretch, gates nothing |"


def test_results_table_fails_on_a_cut_report():
    with pytest.raises(MeasureError, match="signoff report"):
        results_table(os.path.join(CASES, "report_cut.json"), os.path.join(CASES, "values_two_rows.csv"))
