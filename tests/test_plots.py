import math
import os

import pytest
from PIL import Image

from borvga.measure import MeasureError
from borvga.plots import CORNERS, PLOTS, gain_data, main, make_plots, read_plot_data, worst_corner

EXTRACTED = "* vga_core, extracted by Magic\n.subckt vga_core a\n.ends\n"


def bench(run, name, corner, files):
    folder = run / "spec" / name / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    for file_name, text in files.items():
        (folder / file_name).write_text(text)


def write_run(run, bandwidths=None, settling=None):
    bandwidths = bandwidths or {corner: 250.0 for corner in CORNERS}
    settling = settling or {corner: (140.0, 180.0) for corner in CORNERS}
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
