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
            "extracted": (os.path.join(CASES, "run_second"), "second run")}


def test_each_run_gives_its_worst_figure():
    rows = table_rows(datasheet_table(os.path.join(CASES, "config.toml"), both_runs()))
    assert rows["db_linear_range"][1:4] == ["at least 30 dB", "31.8 dB at ss_hot", "30.9 dB at ff_cold"]
    assert rows["noise"][2] == "5.3 nV/rtHz at ss_hot"
    assert rows["noise"][3] == "6.1 nV/rtHz at ff_hot"
    assert rows["db_linear_range_mismatch"][2] == "30.2 dB at tt sample 2"
    assert rows["match"][2] == "-0.45 % at ss_cold"
    assert rows["match"][3] == "0.48 % at ff_hot"
    assert rows["branch"][2] == "0.45 uA at ss_cold (fail)"
    assert rows["spread"][2] == "0.26 dB at tt, sigma of 3 samples"


def test_model_column_takes_the_models_own_rows_from_the_extracted_run():
    rows = table_rows(datasheet_table(os.path.join(CASES, "config.toml"), both_runs()))
    assert rows["db_linear_range"][4] == "31.2 dB at ss_hot"
    assert rows["noise"][4] == "4.9 nV/rtHz at ss_hot"
    assert rows["model_agreement"][3:] == ["0.12 dB at tt", "0.12 dB at tt"]
    for name in ("db_linear_range_mismatch", "match", "branch", "spread"):
        assert rows[name][4] == "not modelled"


def test_model_rows_print_in_the_model_column_only():
    rows = table_rows(datasheet_table(os.path.join(CASES, "config.toml"), both_runs()))
    assert rows["model_range"][2:] == ["not run", "not run", "31.2 dB at ss_hot"]
    assert rows["model_noise"][2:] == ["not run", "not run", "4.9 nV/rtHz at ss_hot"]
    assert rows["split_balance"][2:] == ["not run", "not run", "0.9 to 1.2 dB over 2 runs"]


def test_rows_a_run_did_not_make_say_so():
    rows = table_rows(datasheet_table(os.path.join(CASES, "config.toml"), both_runs()))
    assert rows["model_agreement"][2] == "not run"
    assert rows["branch"][3] == "not run"


def test_without_the_extracted_run_the_model_is_not_run():
    runs = {"schematic": both_runs()["schematic"]}
    rows = table_rows(datasheet_table(os.path.join(CASES, "config.toml"), runs))
    assert rows["db_linear_range"][3:] == ["not run", "not run"]
    assert rows["model_range"][4] == "not run"
    assert rows["match"][4] == "not modelled"


def test_limits_rows_come_first_and_headers_name_the_runs():
    table = datasheet_table(os.path.join(CASES, "config.toml"), both_runs())
    names = [name for name in table_rows(table) if name != "Row"]
    assert names == ["db_linear_range", "noise", "db_linear_range_mismatch", "model_agreement", "match",
                     "branch", "spread", "model_range", "model_noise", "split_balance"]
    header = table.split("+=")[0]
    assert "first run" in header and "second run" in header and "fitted in second run" in header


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


def copy_run(tmp_path, name="run_first"):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, name), folder)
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
    "row,where,value,unit,netlist\ndb_linear_range,tt,3x.5,dB,schematic\n",
    "row,where,value,unit,netlist\ndb_linear_range,tt,32.5\n",
    "row;where;value;unit;netlist\ndb_linear_range;tt;32.5;dB;schematic\n",
    "",
    "row,where,value,unit,netlist\ndb_linear_range,tt,nan,dB,schematic\n",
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
    with pytest.raises(MeasureError, match="row db_linear_range"):
        datasheet_table(os.path.join(CASES, "config.toml"), {"extracted": (str(folder), "run")})


@pytest.mark.parametrize("model_range, expected", [
    (("tt,32.6", "ss_hot,31.2", "ff_cold,33.0"), "31.2 dB at ss_hot"),
    (("ff_cold,33.0", "ss_hot,31.2", "tt,32.6"), "31.2 dB at ss_hot"),
])
def test_model_worst_is_the_same_in_either_order(tmp_path, model_range, expected):
    folder = copy_run(tmp_path, "run_second")
    lines = [line for line in (folder / "spec" / "values.csv").read_text().splitlines()
             if not line.startswith("model_range,")]
    lines += [f"model_range,{entry},dB,model" for entry in model_range]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    rows = table_rows(datasheet_table(os.path.join(CASES, "config.toml"), {"extracted": (str(folder), "run")}))
    assert rows["db_linear_range"][4] == expected
    assert rows["model_range"][4] == expected


def test_a_model_worst_that_is_not_signoffs_figure_fails(tmp_path):
    folder = copy_run(tmp_path, "run_second")
    text = (folder / "spec" / "values.csv").read_text()
    (folder / "spec" / "values.csv").write_text(text.replace("model_noise,ss_hot,4.9", "model_noise,ss_hot,9.8"))
    with pytest.raises(MeasureError, match="row model_noise"):
        datasheet_table(os.path.join(CASES, "config.toml"), {"extracted": (str(folder), "run")})


def test_a_garbled_model_figure_fails(tmp_path):
    folder = copy_run(tmp_path, "run_second")
    text = (folder / "spec" / "values.csv").read_text()
    (folder / "spec" / "values.csv").write_text(text.replace("model_range,ss_hot,31.2", "model_range,ss_hot,3l.2"))
    with pytest.raises(MeasureError, match="not a number"):
        datasheet_table(os.path.join(CASES, "config.toml"), {"extracted": (str(folder), "run")})


def test_a_locked_row_without_its_model_row_fails(tmp_path):
    config = tmp_path / "config.toml"
    text = open(os.path.join(CASES, "config.toml")).read()
    config.write_text(text.replace('name = "model_noise"', 'name = "model_noise_old"'))
    with pytest.raises(MeasureError, match="no row model_noise"):
        datasheet_table(str(config), both_runs())


def test_command_prints_the_table_and_fails_on_a_bad_run(tmp_path, capsys):
    config = os.path.join(CASES, "config.toml")
    assert main(["datasheet", config, "--extracted", os.path.join(CASES, "run_first"), "first run"]) == 0
    assert "31.8 dB at ss_hot" in capsys.readouterr().out
    assert main(["datasheet", config, "--extracted", str(tmp_path / "none"), "no run"]) == 1
    assert "report.json" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        main(["datasheet", config])
    with pytest.raises(SystemExit):
        main(["datasheet", config, "--model", os.path.join(CASES, "run_second"), "second run"])


# A SIGNOFF SIM RUN, WITHOUT report.json

SIM_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| range about | at least 30 | 31.2 | dB | ss_hot | 31.2 | 33 | met on the schematic |
| noise about | at most 8 | 9.5 | nV/rtHz | ff_hot | 4 | 9.5 | missed on the schematic |
"""
SIM_ROWS = [{"name": "db_linear_range", "about": "range about", "unit": "dB"},
            {"name": "noise", "about": "noise about", "unit": "nV/rtHz"}]


def sim_run(tmp_path, table=SIM_TABLE):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(table)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "db_linear_range,tt,32,dB,schematic\n"
                                     "db_linear_range,ss_hot,31.2,dB,schematic\n"
                                     "noise,ff_hot,9.5,nV/rtHz,schematic\n")
    return str(tmp_path / "run")


def test_sim_run_takes_its_verdicts_from_the_table(tmp_path):
    run = read_run(sim_run(tmp_path), SIM_ROWS)
    assert run["verdicts"] == {"db_linear_range": "pass", "noise": "fail"}
    assert run["figures"]["spec.noise"] == pytest.approx(9.5)
    assert run["values"]["db_linear_range"] == [("tt", 32.0), ("ss_hot", 31.2)]


def test_sim_table_with_an_unknown_row_or_status_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_run(sim_run(tmp_path / "a", SIM_TABLE.replace("noise about", "other about")), SIM_ROWS)
    with pytest.raises(MeasureError):
        read_run(sim_run(tmp_path / "b", SIM_TABLE.replace("missed on", "lost on")), SIM_ROWS)
    with pytest.raises(MeasureError):
        read_run(sim_run(tmp_path / "c", SIM_TABLE.replace("9.5 |", "x |", 1)), SIM_ROWS)


def test_run_without_report_or_rows_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_run(sim_run(tmp_path))


def test_stretch_row_carries_no_verdict(tmp_path):
    rows = [dict(SIM_ROWS[0], stretch=True, min=35), dict(SIM_ROWS[1], max=8)]
    table = SIM_TABLE.replace("met on the schematic", "missed on the schematic")
    run = read_run(sim_run(tmp_path, table), rows)
    from borvga.report import figure_words
    assert "(fail)" not in figure_words(rows[0], run)
    assert figure_words(rows[1], run).endswith("(fail)")


def test_a_count_row_has_no_unit_and_a_nameless_row_fails(tmp_path):
    from borvga.report import spec_rows
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "gain_code_bench"\nfigure = "gain_code.failures"\nmax = 0\n')
    (row,) = spec_rows(str(config))
    assert limit_words(row) == "at most 0"
    config.write_text('[[spec]]\nfigure = "gain_code.failures"\nmax = 0\n')
    with pytest.raises(MeasureError):
        spec_rows(str(config))
