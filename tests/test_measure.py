import math
import os

import pytest

from borvga import post
from borvga.measure import (MeasureError, hd3_dbc, linear_window, read_columns, settling_time,
                            tone_amplitude, worst)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sweep(function, start=-0.5, stop=0.5, points=101):
    vc = [start + (stop - start) * k / (points - 1) for k in range(points)]
    return vc, [function(v) for v in vc]


# DB-LINEAR WINDOW

def test_straight_line_gives_its_rise_inside_the_control_range():
    vc, gain = sweep(lambda v: 50 * v + 5)
    window = linear_window(vc, gain, 1.0)
    assert window["span_db"] == pytest.approx(40.0, abs=1e-9)
    assert window["top_db"] == pytest.approx(25.0, abs=1e-9)
    assert window["slope"] == pytest.approx(50.0, abs=1e-9)
    assert (window["low"], window["high"]) == (pytest.approx(-0.4), pytest.approx(0.4))


def test_falling_gain_gives_no_positive_span():
    vc, gain = sweep(lambda v: -50 * v + 5)
    assert linear_window(vc, gain, 1.0)["span_db"] <= 0


def test_points_outside_the_control_range_do_not_count():
    vc, gain = sweep(lambda v: 50 * v + 5 if abs(v) <= 0.2 else 50 * v + 5 + 30 * (abs(v) - 0.2))
    window = linear_window(vc, gain, 1.0)
    assert window["high"] <= 0.4 + 1e-9
    assert window["span_db"] < 40


def two_windows(low_first):
    # a wide straight stretch that stays below +20 dB, and a narrower one that reaches it
    def gain(v):
        if v <= 0.1:
            return 60 * v + 13
        return 19 + 5 * (v - 0.1)
    vc, values = sweep(gain, -0.4, 0.4, 81)
    if not low_first:
        vc, values = vc[::-1], values[::-1]
    return vc, values


@pytest.mark.parametrize("low_first", [True, False])
def test_window_reaching_the_top_wins_over_a_wider_low_one(low_first):
    vc, gain = two_windows(low_first)
    window = linear_window(vc, gain, 1.0)
    assert window["top_db"] >= 20
    assert window["low"] > -0.3
    widest = linear_window(vc, gain, 1.0, top_db=100)
    assert widest["span_db"] > window["span_db"]
    assert widest["low"] == pytest.approx(-0.4)


def test_widest_overall_when_no_window_reaches_the_top():
    vc, gain = sweep(lambda v: 10 * v)
    window = linear_window(vc, gain, 1.0)
    assert window["span_db"] == pytest.approx(8.0, abs=1e-9)
    assert window["top_db"] < 20


def test_curvature_limits_the_window():
    # a parabola 1 dB off its chord at 0.1 V from the middle of a window
    vc, gain = sweep(lambda v: 40 * v + 20 + 100 * v * v)
    coarse = linear_window(vc, gain, 1.0)
    fine = linear_window(vc, gain, 0.5)
    assert fine["span_db"] < coarse["span_db"] < 32


def test_sweep_too_short_fails():
    with pytest.raises(MeasureError):
        linear_window([0.0, 0.1], [1.0, 2.0], 1.0)


# TONES

def tone(amplitude, third, frequency=10e6, periods=4, points=2000, phase=0.3):
    time = [periods / frequency * k / (points - 1) for k in range(points)]
    values = [amplitude * math.sin(2 * math.pi * frequency * t + phase)
              + third * math.sin(6 * math.pi * frequency * t) for t in time]
    return time, values


def test_tone_amplitude_and_hd3_of_a_known_signal():
    time, values = tone(0.15, 0.0015)
    assert tone_amplitude(time, values, 10e6, 0, 4e-7) == pytest.approx(0.15, rel=1e-3)
    assert hd3_dbc(time, values, 10e6, 0, 4e-7) == pytest.approx(-40.0, abs=0.1)


def test_hd3_tells_the_harmonics_apart():
    time, values = tone(0.0015, 0.15)
    assert hd3_dbc(time, values, 10e6, 0, 4e-7) == pytest.approx(40.0, abs=0.1)


def test_tone_window_must_hold_whole_periods():
    time, values = tone(0.1, 0.0)
    with pytest.raises(MeasureError):
        tone_amplitude(time, values, 10e6, 0, 3.5e-7)


# SETTLING

def stepped_tone(before, after, tau, step_time=100e-9, stop=1e-6, frequency=50e6, points=40000):
    time = [stop * k / (points - 1) for k in range(points)]
    values = []
    for t in time:
        if t < step_time:
            envelope = before
        else:
            envelope = after + (before - after) * math.exp(-(t - step_time) / tau)
        values.append(envelope * math.sin(2 * math.pi * frequency * t))
    return time, values


def expected_settling(before, after, tau):
    bound = 10 ** (-0.5 / 20) if after > before else 10 ** (0.5 / 20)
    return tau * math.log((before - after) / (after * (bound - 1)))


@pytest.mark.parametrize("before,after", [(0.1, 1.0), (1.0, 0.1)])
def test_settling_of_a_known_envelope(before, after):
    tau = 30e-9
    time, values = stepped_tone(before, after, tau)
    measured = settling_time(time, values, 50e6, 100e-9, 1e-6)
    # a period's swing can differ from the envelope by up to one period of 20 ns
    assert measured == pytest.approx(expected_settling(before, after, tau), abs=21e-9)


def test_settling_doubles_with_the_time_constant():
    fast = settling_time(*stepped_tone(0.1, 1.0, 30e-9), 50e6, 100e-9, 1e-6)
    slow = settling_time(*stepped_tone(0.1, 1.0, 60e-9), 50e6, 100e-9, 1e-6)
    assert slow == pytest.approx(2 * fast, rel=0.2)


def test_settling_counts_from_the_step_not_from_the_record_start():
    time, values = stepped_tone(0.1, 1.0, 30e-9, step_time=300e-9, stop=1.2e-6)
    measured = settling_time(time, values, 50e6, 300e-9, 1.2e-6)
    assert measured < 150e-9


def test_unsettled_record_fails():
    time, values = stepped_tone(0.1, 1.0, 2e-6)
    with pytest.raises(MeasureError):
        settling_time(time, values, 50e6, 100e-9, 1e-6)


@pytest.mark.parametrize("figures,expected", [([100.0, 200.0], (200.0, 1)), ([200.0, 100.0], (200.0, 0))])
def test_worst_takes_the_largest_in_either_order(figures, expected):
    assert worst(figures) == expected


# RECORDS AND THE POST SCRIPTS

def test_garbled_record_names_the_file():
    path = os.path.join(CASES, "garbled_sweep.dat")
    with pytest.raises(MeasureError, match="garbled_sweep.dat:3"):
        read_columns(path, 2)


def write_sweep(folder, law, checks):
    vc, gain = sweep(law)
    (folder / "sweep_raw.dat").write_text("".join(f"{v:.4f} {g:.6f}\n" for v, g in zip(vc, gain)))
    (folder / "ac_points.dat").write_text("".join(f"{v:g} {g:.6f}\n" for v, g in checks))


def test_post_fails_on_a_missing_file(tmp_path, capsys):
    assert post.main(["gain_sweep", "--dir", str(tmp_path)]) == 1
    assert "sweep_raw.dat" in capsys.readouterr().err


def test_post_fails_on_an_empty_file(tmp_path, capsys):
    (tmp_path / "sweep_raw.dat").write_text("\n")
    assert post.main(["gain_sweep", "--dir", str(tmp_path)]) == 1
    assert "no data" in capsys.readouterr().err


def test_post_gain_sweep_prints_the_window(tmp_path, capsys):
    write_sweep(tmp_path, lambda v: 45 * v + 4, [(-0.4, -14.0), (0, 4.01), (0.4, 22.0)])
    assert post.main(["gain_sweep", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["range_db"]) == pytest.approx(36.0, abs=1e-3)
    assert float(printed["top_db"]) == pytest.approx(22.0, abs=1e-3)
    assert float(printed["ac_gap_db"]) == pytest.approx(0.01, abs=1e-4)
    assert (tmp_path / "sweep.dat").exists()


@pytest.mark.parametrize("checks", [[(0, 4.0), (0.4, 22.2)], [(0.4, 22.2), (0, 4.0)]])
def test_post_gain_sweep_fails_when_the_ac_points_disagree(tmp_path, capsys, checks):
    write_sweep(tmp_path, lambda v: 45 * v + 4, checks)
    assert post.main(["gain_sweep", "--dir", str(tmp_path)]) == 1
    assert "0.200 dB" in capsys.readouterr().err


@pytest.mark.parametrize("checks", [[], [(0.123, 4.0)]])
def test_post_gain_sweep_fails_without_matching_ac_points(tmp_path, checks):
    write_sweep(tmp_path, lambda v: 45 * v + 4, checks)
    if not checks:
        (tmp_path / "ac_points.dat").unlink()
    assert post.main(["gain_sweep", "--dir", str(tmp_path)]) == 1


def test_post_step_reports_the_slower_step(tmp_path, capsys):
    up = stepped_tone(0.1, 1.0, 20e-9, step_time=100e-9, stop=1e-6)
    down = stepped_tone(1.0, 0.1, 50e-9, step_time=100e-9, stop=1e-6)
    time = up[0] + [t + 1e-6 + 1e-12 for t in down[0]]
    values = up[1] + down[1]
    (tmp_path / "tran.dat").write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, values)))
    (tmp_path / "steps.dat").write_text("50e6 100e-9 1e-6\n50e6 1.1e-6 2e-6\n")
    assert post.main(["step", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_ns"]) == float(printed["settle_down_ns"])
    assert float(printed["settle_down_ns"]) > 2 * float(printed["settle_up_ns"])


# GENERATOR

def write_tail(path, vc, current):
    path.write_text("".join(f"{v:.4f} {i:.9g}\n" for v, i in zip(vc, current)))


def test_post_generator_gives_the_span_of_an_exponential_tail(tmp_path, capsys):
    # 0.5 uA at -0.4 V rising 30 dB/V, so 24 dB across the control range
    vc, _ = sweep(lambda v: 0, -0.4, 0.4, 81)
    write_tail(tmp_path / "itail.dat", vc, [0.5 * 10 ** ((30 * (v + 0.4)) / 20) for v in vc])
    assert post.main(["generator", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gen_range_db"]) == pytest.approx(24.0, abs=1e-3)
    assert float(printed["gen_window_low_v"]) == pytest.approx(-0.4)


@pytest.mark.parametrize("bent_low", [True, False])
def test_post_generator_stops_the_window_at_a_bend(tmp_path, capsys, bent_low):
    # straight at 40 dB/V on one half, flat on the other; either order of the halves
    def level(v):
        bent = v < 0 if bent_low else v > 0
        return 0.0 if bent else 40 * v
    vc, _ = sweep(lambda v: 0, -0.4, 0.4, 81)
    write_tail(tmp_path / "itail.dat", vc, [10 ** (level(v) / 20) for v in vc])
    assert post.main(["generator", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 16.0 <= float(printed["gen_range_db"]) < 20.0


def test_post_generator_falling_tail_gives_a_negative_span(tmp_path, capsys):
    vc, _ = sweep(lambda v: 0, -0.4, 0.4, 81)
    write_tail(tmp_path / "itail.dat", vc, [10 ** ((-30 * v) / 20) for v in vc])
    assert post.main(["generator", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gen_range_db"]) < 0


def test_post_generator_fails_on_a_missing_or_bad_record(tmp_path, capsys):
    assert post.main(["generator", "--dir", str(tmp_path)]) == 1
    assert "itail.dat" in capsys.readouterr().err
    write_tail(tmp_path / "itail.dat", [-0.4, 0.0, 0.4], [0.5, 0.0, 7.0])
    assert post.main(["generator", "--dir", str(tmp_path)]) == 1
    assert "not positive" in capsys.readouterr().err


def test_post_gain_sweep_of_a_downward_sweep(tmp_path, capsys):
    vc, gain = sweep(lambda v: 45 * v + 4)
    rows = list(zip(vc, gain))[::-1]
    (tmp_path / "sweep_raw.dat").write_text("".join(f"{v:.4f} {g:.6f}\n" for v, g in rows))
    (tmp_path / "ac_points.dat").write_text("-0.4 -14.0\n0 4.01\n0.4 22.0\n")
    assert post.main(["gain_sweep", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["range_db"]) == pytest.approx(36.0, abs=1e-3)
    record = [float(line.split()[0]) for line in (tmp_path / "sweep.dat").read_text().splitlines()]
    assert record == sorted(record)


def test_between_keeps_both_ends_and_drops_the_rest():
    import numpy
    from borvga.measure import between
    values = numpy.array([-0.41, -0.4, 0.0, 0.4 + 1e-12, 0.41])
    assert list(between(values, -0.4, 0.4)) == [False, True, True, True, False]
