import math
import os
import shutil

import pytest
from PIL import Image

from borvga.measure import MeasureError
from borvga.plots import (CORNERS, PLOTS, gain_data, main, make_plots, make_records_plot, mismatch_data,
                          model_gain_data, model_gain_errors, model_noise_data, model_view, read_plot_data,
                          worst_corner)

EXTRACTED = "* vga_core, extracted by Magic\n.subckt vga_core a\n.ends\n"
RECORDS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "records")


def bench(run, name, corner, files):
    folder = run / "spec" / name / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    for file_name, text in files.items():
        (folder / file_name).write_text(text)


def write_samples(run, slopes):
    for name in slopes:
        shutil.rmtree(run / "spec" / "gain_sweep" / name, ignore_errors=True)
    vc = [round(-0.6 + 0.01 * k, 2) for k in range(121)]
    for name, slope in slopes.items():
        # flat outside +-0.40 V, so the window is the whole of the inside
        bench(run, "gain_sweep", name, {
            "sweep.dat": "".join(f"{v:.4f} {slope * max(-0.4, min(0.4, v)) + 5:.6f}\n" for v in vc),
        })


def write_run(run, bandwidths=None, settling=None):
    bandwidths = bandwidths or {corner: 250.0 for corner in CORNERS}
    settling = settling or {corner: (140.0, 180.0) for corner in CORNERS}
    write_samples(run, {f"ff_hot_sample_{index}": 40.0 for index in range(1, 21)})
    for corner in CORNERS:
        vc = [round(-0.5 + 0.01 * k, 2) for k in range(101)]
        bench(run, "gain_sweep", corner, {
            "sweep.dat": "".join(f"{v:.4f} {40 * v + 5:.6f}\n" for v in vc),
            "post.log": "range_db = 32\nwindow_low_v = -0.4\nwindow_high_v = 0.4\n",
        })
        frequency = [10 ** (6 + 0.1 * k) for k in range(41)]
        bench(run, "ac", corner, {
            "ac_max_gain.dat": "".join(f"{f:.6e} {24 - 10 * math.log10(1 + (f / 2.5e8) ** 2):.6f}\n" for f in frequency),
            "ac_min_gain.dat": "".join(f"{f:.6e} {-9 - 10 * math.log10(1 + (f / 2.5e8) ** 2):.6f}\n" for f in frequency),
            "run.log": f"gain_db = 24\nbw_mhz = {bandwidths[corner]}\npeak_db = 0\n",
        })
        bench(run, "noise", corner, {
            "inoise.dat": "".join(f"{f:.6e} {4e-9 * (1 + 1e6 / f):.6e}\n" for f in frequency),
        })
        time = [k * 2e-9 for k in range(1701)]
        tone = [(0.04 if 0.4e-6 < t < 1.9e-6 else 0.001) * math.sin(2 * math.pi * 50e6 * t) for t in time]
        up, down = settling[corner]
        bench(run, "step", corner, {
            "tran.dat": "".join(f" {t:.10e} {v:.10e} \n" for t, v in zip(time, tone)),
            "steps.dat": "50e6 0.4e-6 1.9e-6\n50e6 1.9e-6 3.4e-6\n",
            "post.log": f"settle_up_ns = {up}\nsettle_down_ns = {down}\nsettle_ns = {max(up, down)}\n",
        })

        # the model 0.05 dB above the transistors at +0.4 V and below them at -0.4 V
        vc = [round(-0.4 + 0.01 * k, 2) for k in range(81)]
        noise_frequency = [10 ** (5 + 0.05 * k) for k in range(81)]
        bench(run, "model", corner, {
            "model_gain.dat": "# vc_v transistor_db model_db\n" + "".join(
                f"{v:.4f} {40 * v + 5:.8g} {40 * v + 5 + 0.05 * v / 0.4:.8g}\n" for v in vc),
            "model_noise.dat": "# frequency_hz vn_v_per_rthz\n" + "".join(
                f"{f:.8g} {4e-9 * (1 + 1e6 / f):.8g}\n" for f in noise_frequency),
            "command.log": "model_range_db = 32\nvn_nv = 4.4\nerror_db = 0.05\n",
        })
    return run


def test_window_of_a_straight_line_is_the_whole_range(tmp_path):
    curves = gain_data(str(write_run(tmp_path)), ("tt",))
    window = curves["tt"]["window"]
    assert (window["low"], window["high"]) == (-0.4, 0.4)
    assert window["slope"] == pytest.approx(40, abs=1e-6)
    assert window["intercept"] == pytest.approx(5, abs=1e-6)


def test_a_window_unlike_the_benchs_own_fails(tmp_path):
    run = write_run(tmp_path)
    (run / "spec" / "gain_sweep" / "ss_hot" / "post.log").write_text("window_low_v = -0.2\nwindow_high_v = 0.4\n")
    with pytest.raises(MeasureError, match="post.log"):
        gain_data(str(run), CORNERS)


@pytest.mark.parametrize("order", [CORNERS, tuple(reversed(CORNERS))])
def test_ac_shows_tt_and_the_least_bandwidth_in_either_order(tmp_path, order):
    run = write_run(tmp_path, bandwidths={"tt": 275, "ss_cold": 250, "ss_hot": 219, "ff_cold": 345, "ff_hot": 299})
    assert list(read_plot_data(str(run), "ac", order)) == ["tt", "ss_hot"]


@pytest.mark.parametrize("order", [CORNERS, tuple(reversed(CORNERS))])
def test_step_shows_tt_and_the_slowest_in_either_order(tmp_path, order):
    settling = {corner: (100.0, 120.0) for corner in CORNERS}
    settling["ff_hot"] = (160.0, 220.0)
    settling["ss_cold"] = (200.0, 180.0)
    run = write_run(tmp_path, settling=settling)
    assert list(read_plot_data(str(run), "step", order)) == ["tt", "ff_hot"]


def test_worst_corner_keeps_the_first_on_a_tie():
    curves = {"tt": {"bw": 200.0}, "ss_hot": {"bw": 200.0}, "ff_cold": {"bw": 300.0}}
    assert worst_corner(curves, "bw", largest=False) == "tt"
    assert worst_corner(curves, "bw", largest=True) == "ff_cold"


def test_every_plot_is_written_small(tmp_path):
    run = write_run(tmp_path / "run")
    written = make_plots(str(run), str(tmp_path / "plots"), "signoff run at commit abc1234")
    assert [os.path.basename(path) for path in written] == [f"{name}.png" for name in PLOTS]
    for path in written:
        with Image.open(path) as image:
            assert image.size == (900, 600)
        assert os.path.getsize(path) < 80_000


def test_samples_keep_the_window_inside_the_control_range(tmp_path):
    run = write_run(tmp_path / "run")
    write_samples(run, {"ff_hot_sample_7": 35.0})
    curves = read_plot_data(str(run), "gain_samples", CORNERS)
    assert len(curves) == 21 and next(iter(curves)) == "ff_hot"
    assert curves["ff_hot_sample_7"]["window"]["span_db"] == pytest.approx(28.0, abs=1e-6)
    assert curves["ff_hot_sample_3"]["window"]["span_db"] == pytest.approx(32.0, abs=1e-6)


def test_a_missing_sample_fails(tmp_path):
    run = write_run(tmp_path / "run")
    shutil.rmtree(run / "spec" / "gain_sweep" / "ff_hot_sample_20")
    with pytest.raises(MeasureError, match="ff_hot_sample_20: no such run folder"):
        make_plots(str(run), str(tmp_path / "plots"), "label", names=("gain_samples",))


def test_a_missing_record_fails_before_any_plot(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "noise" / "ff_hot" / "inoise.dat").unlink()
    with pytest.raises(MeasureError, match="ff_hot/inoise.dat"):
        make_plots(str(run), str(tmp_path / "plots"), "label")
    assert not (tmp_path / "plots").exists()


def test_a_missing_corner_fails(tmp_path):
    run = write_run(tmp_path / "run")
    os.rename(run / "spec" / "ac" / "ss_cold", run / "spec" / "ac" / "ss_cold_old")
    with pytest.raises(MeasureError, match="ss_cold: no such run folder"):
        make_plots(str(run), str(tmp_path / "plots"), "label", names=("ac",))


def test_a_garbled_record_fails(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "gain_sweep" / "tt" / "sweep.dat").write_text("-0.5 1.0\n-0.4 2,5\n")
    with pytest.raises(MeasureError, match="not a number"):
        make_plots(str(run), str(tmp_path / "plots"), "label", names=("gain_error",))


def test_a_log_without_its_figure_fails(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "ac" / "tt" / "run.log").write_text("gain_db = 24\n")
    with pytest.raises(MeasureError, match="no bw_mhz"):
        make_plots(str(run), str(tmp_path / "plots"), "label", names=("ac",))


def test_command_exits_non_zero_on_a_missing_run(tmp_path, capsys):
    assert main([str(tmp_path / "none"), str(tmp_path / "plots"), "--label", "label"]) == 1
    assert "no such run folder" in capsys.readouterr().err


# MODEL PLOTS

def test_model_gain_error_is_taken_from_the_transistors_line(tmp_path):
    curves = model_gain_data(str(write_run(tmp_path)), CORNERS)
    vc, transistor, model = model_gain_errors(curves["ss_hot"])
    assert (vc[0], vc[-1]) == (-0.4, 0.4)
    assert max(abs(value) for value in transistor) < 1e-6
    assert model[-1] == pytest.approx(0.05, abs=1e-6)
    assert model[0] == pytest.approx(-0.05, abs=1e-6)
    assert model[40] == pytest.approx(0, abs=1e-6)
    assert curves["ss_hot"]["error_db"] == 0.05


@pytest.mark.parametrize("logged", ["0.1", "0.025", "-0.05"])
def test_a_model_error_unlike_the_logs_fails(tmp_path, logged):
    run = write_run(tmp_path)
    (run / "spec" / "model" / "ff_cold" / "command.log").write_text(f"vn_nv = 4.4\nerror_db = {logged}\n")
    with pytest.raises(MeasureError, match="ff_cold: model_gain.dat differs"):
        model_gain_data(str(run), CORNERS)


def test_model_noise_matches_its_figure_and_takes_the_bench_where_it_ran(tmp_path):
    run = write_run(tmp_path)
    shutil.rmtree(run / "spec" / "noise" / "ss_cold")
    curves = model_noise_data(str(run), CORNERS)
    assert curves["tt"]["vn_nv"] == 4.4
    assert curves["tt"]["bench"]["density"][0] == pytest.approx(8e-9)
    assert curves["ss_cold"]["bench"] is None
    (run / "spec" / "model" / "tt" / "command.log").write_text("vn_nv = 8.8\nerror_db = 0.05\n")
    with pytest.raises(MeasureError, match="tt: model_noise.dat gives 4.4"):
        model_noise_data(str(run), CORNERS)


def test_a_noise_bench_without_its_spectrum_fails(tmp_path):
    run = write_run(tmp_path)
    (run / "spec" / "noise" / "ff_hot" / "inoise.dat").unlink()
    with pytest.raises(MeasureError, match="ff_hot/inoise.dat"):
        model_noise_data(str(run), CORNERS)


@pytest.mark.parametrize("name, text, match", [
    ("model_gain.dat", "# vc_v model_db transistor_db\n-0.4 1 1\n0 2 2\n0.4 3 3\n", "columns"),
    ("model_gain.dat", "# vc_v transistor_db model_db\n-0.4 1 1\n0 2 x\n0.4 3 3\n", "not a number"),
    ("model_gain.dat", "# vc_v transistor_db model_db\n0.4 3 3\n0 2 2\n-0.4 1 1\n", "not increasing"),
    ("model_noise.dat", "# frequency_hz vn_v_per_rthz\n1e5 4e-9\n1e6 -4e-9\n1e9 4e-9\n", "not positive"),
    ("model_noise.dat", "# frequency_hz vn_v_per_rthz\n1e5 4e-9\n1e6 4e-9\n", "does not reach"),
])
def test_a_garbled_model_record_fails(tmp_path, name, text, match):
    run = write_run(tmp_path / "run")
    (run / "spec" / "model" / "tt" / name).write_text(text)
    with pytest.raises(MeasureError, match=match):
        make_plots(str(run), str(tmp_path / "plots"), "label", names=("model_gain", "model_noise"))
    assert not (tmp_path / "plots").exists()


def test_a_run_without_the_model_fails_only_where_its_plots_are_asked_for(tmp_path):
    run = write_run(tmp_path / "run")
    shutil.rmtree(run / "spec" / "model")
    without = [name for name in PLOTS if not name.startswith("model_")]
    assert len(make_plots(str(run), str(tmp_path / "plots"), "label", names=without)) == len(without)
    with pytest.raises(MeasureError, match="model_gain: .*model/tt: no such run folder"):
        make_plots(str(run), str(tmp_path / "plots"), "label")
    with pytest.raises(MeasureError, match="model_noise: .*model/tt: no such run folder"):
        make_plots(str(run), str(tmp_path / "plots"), "label", names=("model_noise",))


def test_a_missing_model_file_fails(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "model" / "ss_hot" / "model_gain.dat").unlink()
    with pytest.raises(MeasureError, match="ss_hot/model_gain.dat: cannot read"):
        make_plots(str(run), str(tmp_path / "plots"), "label", names=("model_gain",))


def test_model_plots_name_the_model_and_its_netlist(tmp_path):
    run = write_run(tmp_path)
    folders = [str(run / "spec" / "model" / corner) for corner in CORNERS]
    assert model_view(folders) == "model, fitted to vga_core extracted and the rest schematic"
    (run / "spec" / "model" / "tt" / "cells.spice").write_text(".subckt vga_core a\n.ends\n")
    assert model_view(folders) == "model, fitted to the schematic"


# MISMATCH PLOT FROM THE RECORDS

def test_mismatch_keeps_the_window_and_counts_the_samples():
    data = mismatch_data(RECORDS)
    assert data["vc"] == [-0.3, -0.2, 0, 0.2, 0.3]
    assert data["mean"][0] == 0.4 and data["sigma"][0] == 0.05
    assert data["low"][2] == -0.33 and data["high"][2] == -0.27
    assert data["samples"] == 3


def test_mismatch_plot_is_written_small(tmp_path):
    [path] = make_records_plot(RECORDS, str(tmp_path), "make records at commit abc1234")
    with Image.open(path) as image:
        assert image.size == (900, 600)
    assert os.path.getsize(path) < 80_000


@pytest.mark.parametrize("text, match", [
    ("vc_v,mean_db,sigma_db,min_db,max_db\n0,0,0.1,-0.2,0.2\n", "not a csv of make records"),
    ("# generated by make records\nvc_v,mean_db,min_db,max_db\n0,0,-0.2,0.2\n", "columns"),
    ("# generated by make records\nvc_v,mean_db,sigma_db,min_db,max_db\n-0.1,0,0.1,-0.2,0.2\n"
     "0,0,nan,-0.2,0.2\n0.1,0,0.1,-0.2,0.2\n", "not finite"),
    ("# generated by make records\nvc_v,mean_db,sigma_db,min_db,max_db\n-0.1,0,0.1,-0.2,0.2\n"
     "0,0,0.1,-0.2\n0.1,0,0.1,-0.2,0.2\n", "expected 5 fields"),
    ("# generated by make records\nvc_v,mean_db,sigma_db,min_db,max_db\n-0.1,0,0.1,-0.2,0.2\n"
     "0,0,-0.1,-0.2,0.2\n0.1,0,0.1,-0.2,0.2\n", "sigma is negative"),
    ("# generated by make records\nvc_v,mean_db,sigma_db,min_db,max_db\n-0.1,0,0.1,-0.2,0.2\n"
     "0,nan,nan,nan,nan\n", "fewer than three"),
    ("# generated by make records\nvc_v,mean_db,sigma_db,min_db,max_db\n", "no data"),
])
def test_a_garbled_mismatch_record_fails(tmp_path, text, match):
    shutil.copy(os.path.join(RECORDS, "model_mismatch_windows.csv"), tmp_path)
    (tmp_path / "model_mismatch_error.csv").write_text(text)
    with pytest.raises(MeasureError, match=match):
        mismatch_data(str(tmp_path))


def test_mismatch_without_its_sample_list_fails(tmp_path):
    shutil.copy(os.path.join(RECORDS, "model_mismatch_error.csv"), tmp_path)
    with pytest.raises(MeasureError, match="model_mismatch_windows.csv: cannot read"):
        mismatch_data(str(tmp_path))


def test_records_command(tmp_path, capsys):
    assert main([RECORDS, str(tmp_path / "plots"), "--records", "--label", "make records"]) == 0
    assert (tmp_path / "plots" / "mismatch.png").exists()
    assert main([str(tmp_path / "none"), str(tmp_path / "plots"), "--records", "--label", "make records"]) == 1
    assert "model_mismatch_error.csv: cannot read" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        main([RECORDS, str(tmp_path / "plots"), "--records", "--label", "x", "--only", "ac"])
