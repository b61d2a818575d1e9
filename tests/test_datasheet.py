import os
import shutil

import pytest

from borvga.measure import MeasureError
from borvga.report import datasheet_table, limit_words, main, read_run, worst_entry

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join("tests", "cases", "datasheet")


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # configurations name their includes from the project's root, as signoff reads them
    monkeypatch.chdir(ROOT)


def table_rows(table):
    rows = {}
    for line in table.splitlines():
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if cells[0]:
                rows[cells[0]] = cells
    return rows


def both_runs():
    return {"schematic": (os.path.join(CASES, "run_first"), "first run"),
            "model": (os.path.join(CASES, "run_second"), "second run")}


def test_each_run_gives_its_worst_figure():
    rows = table_rows(datasheet_table(os.path.join(CASES, "config.toml"), both_runs()))
    assert rows["range"][1:] == ["at least 30 dB", "31.8 dB at ss_hot", "not run", "30.9 dB at ff_cold"]
    assert rows["noise"][2] == "5.3 nV/rtHz at ss_hot"
    assert rows["noise"][4] == "6.1 nV/rtHz at ff_hot"
    assert rows["range_mismatch"][2] == "30.2 dB at tt sample 2"
    assert rows["match"][2] == "-0.45 % at ss_cold"
    assert rows["match"][4] == "0.48 % at ff_hot"
    assert rows["branch"][2] == "0.45 uA at ss_cold (fail)"
    assert rows["spread"][2] == "0.26 dB at tt, sigma of 3 samples"


def test_rows_a_run_did_not_make_say_so():
    rows = table_rows(datasheet_table(os.path.join(CASES, "config.toml"), both_runs()))
    assert rows["model_agreement"][2] == "not run"
    assert rows["model_agreement"][4] == "0.12 dB at tt"
    assert rows["branch"][4] == "not run"
    assert all(cells[3] == "not run" for name, cells in rows.items() if name != "Row")


def test_limits_rows_come_first_and_headers_name_the_runs():
    table = datasheet_table(os.path.join(CASES, "config.toml"), both_runs())
    names = [name for name in table_rows(table) if name != "Row"]
    assert names == ["range", "noise", "range_mismatch", "model_agreement", "match", "branch", "spread"]
    header = table.split("+=")[0]
    assert "first run" in header and "second run" in header and "no run given" in header


def test_grid_table_lines_line_up():
    lines = datasheet_table(os.path.join(CASES, "config.toml"), both_runs()).splitlines()
    assert len({len(line) for line in lines}) == 1
    assert lines[0].startswith("+-") and lines[-1].startswith("+-")
    assert sum(line.startswith("+=") for line in lines) == 1


@pytest.mark.parametrize("row, low, high, expected", [
    ({"min": 30}, ("ss_hot", 31.0), ("tt", 32.0), "ss_hot"),
    ({"max": 8}, ("tt", 4.0), ("ss_hot", 5.0), "ss_hot"),
    ({"min": -0.5, "max": 0.5}, ("ss_cold", -0.45), ("ff_hot", 0.3), "ss_cold"),
    ({"min": -0.5, "max": 0.5}, ("ss_cold", -0.3), ("ff_hot", 0.48), "ff_hot"),
])
def test_worst_is_the_same_in_both_orders(row, low, high, expected):
    assert worst_entry(row, [low, high])[0] == expected
    assert worst_entry(row, [high, low])[0] == expected


def test_a_row_without_limit_takes_no_worst():
    assert worst_entry({}, [("tt", 1.0)]) == ("tt", 1.0)
    assert worst_entry({}, [("tt", 1.0), ("ss_hot", 2.0)]) is None


def test_limit_words():
    assert limit_words({"min": 30, "unit": "dB"}) == "at least 30 dB"
    assert limit_words({"min": -0.5, "max": 0.5, "unit": "%"}) == "-0.5 to 0.5 %"
    assert limit_words({"max": 0.0482, "unit": "/V", "samples": 20, "statistic": "sigma"}) == \
        "sigma of 20 samples, at most 0.0482 /V"
    assert limit_words({"min": 0, "unit": "mV", "corners": ["ss_cold"]}) == "at least 0 mV at ss_cold"


def copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "run_first"), folder)
    return folder


def test_a_missing_values_table_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(MeasureError, match="values.csv"):
        read_run(str(folder))


def test_a_missing_report_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(MeasureError, match="report.json"):
        read_run(str(folder))


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nrange,tt,3x.5,dB,schematic\n",
    "row,where,value,unit,netlist\nrange,tt,32.5\n",
    "row;where;value;unit;netlist\nrange;tt;32.5;dB;schematic\n",
    "",
    "row,where,value,unit,netlist\nrange,tt,nan,dB,schematic\n",
])
def test_a_garbled_values_table_fails(tmp_path, text):
    folder = copy_run(tmp_path)
    (folder / "spec" / "values.csv").write_text(text)
    with pytest.raises(MeasureError, match="values.csv"):
        read_run(str(folder))


def test_a_cut_report_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "report.json").write_text('{"checks": {"spec": {"items": [')
    with pytest.raises(MeasureError, match="signoff report"):
        read_run(str(folder))


def test_a_worst_that_is_not_signoffs_figure_fails(tmp_path):
    folder = copy_run(tmp_path)
    text = (folder / "spec" / "values.csv").read_text()
    (folder / "spec" / "values.csv").write_text(text.replace("range,ss_hot,31.8", "range,ss_hot,33.8"))
    with pytest.raises(MeasureError, match="row range"):
        datasheet_table(os.path.join(CASES, "config.toml"), {"extracted": (str(folder), "run")})


def test_command_prints_the_table_and_fails_on_a_bad_run(tmp_path, capsys):
    config = os.path.join(CASES, "config.toml")
    assert main(["datasheet", config, "--extracted", os.path.join(CASES, "run_first"), "first run"]) == 0
    assert "31.8 dB at ss_hot" in capsys.readouterr().out
    assert main(["datasheet", config, "--extracted", str(tmp_path / "none"), "no run"]) == 1
    assert "report.json" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        main(["datasheet", config])
