import math
import os

import pytest

from borvga import measure, post
from borvga.measure import (MeasureError, hd3_dbc, linear_window, read_columns, settling_time,
                            slope_figures, tone_amplitude, worst)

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


def joined_grid(reach):
    """The gain sweep's points, upwards: 10 mV apart inside +-0.60 V, 40 mV beyond until the reach."""
    fine = [round(0.01 * k, 2) for k in range(-60, 61) if abs(0.01 * k) <= reach + 1e-9]
    coarse = [round(0.60 + 0.04 * k, 2) for k in range(1, 30) if 0.60 + 0.04 * (k - 1) < reach - 1e-9]
    return [-v for v in coarse[::-1]] + fine + coarse


def write_sweep(folder, law, checks, reach=0.8):
    vc = joined_grid(reach)
    gain = [law(v) for v in vc]
    (folder / "sweep_raw.dat").write_text("".join(f"{v:.4f} {g:.6f}\n" for v, g in zip(vc, gain)))
    (folder / "ac_points.dat").write_text("".join(f"{v:g} {g:.6f}\n" for v, g in checks))


def test_post_fails_on_a_missing_file(tmp_path, capsys):
    assert post.main(["gain_sweep", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "sweep_raw.dat" in capsys.readouterr().err


def test_post_fails_on_an_empty_file(tmp_path, capsys):
    (tmp_path / "sweep_raw.dat").write_text("\n")
    assert post.main(["gain_sweep", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "no data" in capsys.readouterr().err


def test_post_gain_sweep_prints_the_window(tmp_path, capsys):
    write_sweep(tmp_path, lambda v: 45 * v + 4, [(-0.4, -14.0), (0, 4.01), (0.4, 22.0)])
    assert post.main(["gain_sweep", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["range_db"]) == pytest.approx(36.0, abs=1e-3)
    assert float(printed["top_db"]) == pytest.approx(22.0, abs=1e-3)
    assert float(printed["ac_gap_db"]) == pytest.approx(0.01, abs=1e-4)
    assert (tmp_path / "sweep.dat").exists()


@pytest.mark.parametrize("checks", [[(0, 4.0), (0.4, 22.2)], [(0.4, 22.2), (0, 4.0)]])
def test_post_gain_sweep_fails_when_the_ac_points_disagree(tmp_path, capsys, checks):
    write_sweep(tmp_path, lambda v: 45 * v + 4, checks)
    assert post.main(["gain_sweep", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "0.200 dB" in capsys.readouterr().err


@pytest.mark.parametrize("checks", [[], [(0.123, 4.0)]])
def test_post_gain_sweep_fails_without_matching_ac_points(tmp_path, checks):
    write_sweep(tmp_path, lambda v: 45 * v + 4, checks)
    if not checks:
        (tmp_path / "ac_points.dat").unlink()
    assert post.main(["gain_sweep", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1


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
    vc = joined_grid(0.8)
    rows = [(v, 45 * v + 4) for v in vc][::-1]
    (tmp_path / "sweep_raw.dat").write_text("".join(f"{v:.4f} {g:.6f}\n" for v, g in rows))
    (tmp_path / "ac_points.dat").write_text("-0.4 -14.0\n0 4.01\n0.4 22.0\n")
    assert post.main(["gain_sweep", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["range_db"]) == pytest.approx(36.0, abs=1e-3)
    record = [float(line.split()[0]) for line in (tmp_path / "sweep.dat").read_text().splitlines()]
    assert record == sorted(record)


def test_between_keeps_both_ends_and_drops_the_rest():
    import numpy
    from borvga.measure import between
    values = numpy.array([-0.41, -0.4, 0.0, 0.4 + 1e-12, 0.41])
    assert list(between(values, -0.4, 0.4)) == [False, True, True, True, False]


# LOCAL SLOPE

def integrate(slope_of, reach=0.8, vc=None):
    """Gain whose slope between points is slope_of(mid vc), on the 10 mV grid over -reach..+reach
    or on the points vc."""
    if vc is None:
        count = int(round(200 * reach))
        vc = [round(-reach + 0.01 * k, 2) for k in range(count + 1)]
    gain = [0.0]
    for low, high in zip(vc, vc[1:]):
        gain.append(gain[-1] + slope_of((low + high) / 2) * (high - low))
    return vc, gain


def known_slopes(v):
    # one step of each kind, so that each least slope sits at one place
    if v < -0.40:
        return 30.0
    if v < -0.39:
        return 12.0
    if 0.60 < v < 0.61:
        return -10.0
    if v > 0.40:
        return 25.0
    return 40.0


def test_slopes_of_a_known_curve():
    figures = slope_figures(*integrate(known_slopes))
    assert figures["min_slope"] == pytest.approx(-10.0, abs=1e-6)
    assert figures["min_slope_vc"] == pytest.approx(0.605, abs=1e-9)
    assert figures["slope_floor"] == pytest.approx(12.0, abs=1e-6)
    assert figures["slope_floor_vc"] == pytest.approx(-0.395, abs=1e-9)
    assert figures["slope_mid"] == pytest.approx(40.0, abs=1e-6)


def test_slopes_of_a_falling_curve_are_negative():
    figures = slope_figures(*integrate(lambda v: -known_slopes(v)))
    assert figures["min_slope"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["slope_floor"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["slope_mid"] == pytest.approx(-40.0, abs=1e-6)


def test_slopes_read_the_record_in_either_order():
    vc, gain = integrate(known_slopes)
    assert slope_figures(vc[::-1], gain[::-1]) == slope_figures(vc, gain)


def two_dips(deep_first, low, high):
    """A 40 dB/V curve with a -5 and a -20 dB/V step, the deeper one at the lower vc or the higher."""
    first, second = (-20.0, -5.0) if deep_first else (-5.0, -20.0)

    def slope(v):
        if low < v < low + 0.01:
            return first
        if high < v < high + 0.01:
            return second
        return 40.0
    return slope


@pytest.mark.parametrize("deep_first", [True, False])
def test_least_slope_over_the_reach_in_both_orders(deep_first):
    figures = slope_figures(*integrate(two_dips(deep_first, -0.70, 0.70)))
    assert figures["min_slope"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["min_slope_vc"] == pytest.approx(-0.695 if deep_first else 0.705, abs=1e-9)
    assert figures["slope_floor"] == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("deep_first", [True, False])
def test_slope_floor_in_both_orders(deep_first):
    figures = slope_figures(*integrate(two_dips(deep_first, -0.35, 0.35)))
    assert figures["slope_floor"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["slope_floor_vc"] == pytest.approx(-0.345 if deep_first else 0.355, abs=1e-9)
    assert figures["min_slope"] == figures["slope_floor"]


def test_slope_floor_ignores_the_steps_that_leave_the_window():
    # a fall between -0.41 and -0.40 V and between +0.40 and +0.41 V lies outside the window
    figures = slope_figures(*integrate(lambda v: -50.0 if abs(abs(v) - 0.405) < 1e-6 else 40.0))
    assert figures["min_slope"] == pytest.approx(-50.0, abs=1e-6)
    assert figures["slope_floor"] == pytest.approx(40.0, abs=1e-6)


def test_slope_mid_fits_only_its_own_range():
    figures = slope_figures(*integrate(lambda v: 40.0 if -0.20 < v < 0.30 else 10.0))
    assert figures["slope_mid"] == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("shift", [0.005, -0.005])
def test_slopes_fail_off_the_grid_points(shift):
    vc, gain = integrate(known_slopes)
    with pytest.raises(MeasureError, match="no point at vc"):
        slope_figures([v + shift for v in vc], gain)


def test_slopes_fail_without_the_window_ends():
    vc, gain = integrate(known_slopes)
    kept = [(v, g) for v, g in zip(vc, gain) if abs(abs(v) - 0.40) > 1e-6]
    with pytest.raises(MeasureError, match="0.40 V"):
        slope_figures([v for v, _ in kept], [g for _, g in kept])


def test_slopes_fail_on_a_repeated_control_value():
    vc, gain = integrate(known_slopes)
    with pytest.raises(MeasureError, match="repeated"):
        slope_figures(vc + [0.0], gain + [1.0])


def test_reach_of_the_control_pins_at_each_supply():
    assert [post.control_reach(vdd) for vdd in (1.08, 1.2, 1.32, 1.234)] == [0.56, 0.80, 1.04, 0.86]


def write_reach(folder, slope_of, reach):
    vc, gain = integrate(slope_of, vc=joined_grid(reach))
    (folder / "sweep_raw.dat").write_text("".join(f"{v:.4f} {g:.6f}\n" for v, g in zip(vc[::-1], gain[::-1])))
    at = dict(zip(vc, gain))
    (folder / "ac_points.dat").write_text("".join(f"{v:g} {at[v]:.6f}\n" for v in (-0.4, 0.0, 0.4)))


def coarse_fall(v):
    # the fall of known_slopes moved onto the 40 mV step from +0.64 to +0.68 V
    if 0.60 < v < 0.61:
        return 25.0
    if 0.64 < v < 0.68:
        return -10.0
    return known_slopes(v)


def test_post_gain_sweep_prints_the_slopes(tmp_path, monkeypatch, capsys):
    write_reach(tmp_path, coarse_fall, 1.04)
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    assert post.main(["gain_sweep", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["min_slope_db_per_v"]) == pytest.approx(-10.0, abs=1e-3)
    assert float(printed["min_slope_vc"]) == pytest.approx(0.66, abs=1e-9)
    assert float(printed["slope_floor_db_per_v"]) == pytest.approx(12.0, abs=1e-3)
    assert float(printed["slope_floor_vc"]) == pytest.approx(-0.395, abs=1e-9)
    assert float(printed["slope_mid_db_per_v"]) == pytest.approx(40.0, abs=1e-3)


def test_post_gain_sweep_fails_short_of_the_reach(tmp_path, capsys):
    write_reach(tmp_path, known_slopes, 0.8)
    assert post.main(["gain_sweep", "--dir", str(tmp_path), "--vdd", "1.32"]) == 1
    assert "short of the pins' reach of 1.04 V" in capsys.readouterr().err


def test_post_gain_sweep_fails_without_the_supply(tmp_path, monkeypatch, capsys):
    write_reach(tmp_path, known_slopes, 0.8)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["gain_sweep", "--dir", str(tmp_path)]) == 1
    assert "no supply" in capsys.readouterr().err


def test_post_gain_sweep_fails_on_a_garbled_record(tmp_path, capsys):
    (tmp_path / "sweep_raw.dat").write_text(open(os.path.join(CASES, "garbled_sweep.dat")).read())
    assert post.main(["gain_sweep", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "sweep_raw.dat:3" in capsys.readouterr().err


def test_post_gain_sweep_fails_without_the_window_ends(tmp_path, capsys):
    vc, gain = integrate(known_slopes, vc=joined_grid(0.8))
    rows = [(v, g) for v, g in zip(vc, gain) if abs(abs(v) - 0.40) > 1e-6]
    (tmp_path / "sweep_raw.dat").write_text("".join(f"{v:.4f} {g:.6f}\n" for v, g in rows))
    (tmp_path / "ac_points.dat").write_text("0 0.0\n")
    assert post.main(["gain_sweep", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "gap from -0.410 to -0.390 V" in capsys.readouterr().err


# JOINED RECORD

def test_joined_grid_of_the_deck_at_each_supply():
    assert len(joined_grid(0.56)) == 113 and joined_grid(0.56)[-1] == 0.56
    assert len(joined_grid(0.80)) == 131 and joined_grid(0.80)[-6:] == [0.60, 0.64, 0.68, 0.72, 0.76, 0.80]
    assert len(joined_grid(1.04)) == 143 and joined_grid(1.04)[0] == -1.04


def test_post_gain_sweep_joins_the_record_upwards(tmp_path, capsys):
    vc, gain = integrate(coarse_fall, vc=joined_grid(1.04))
    (tmp_path / "sweep_raw.dat").write_text("".join(f"{v:.8e} {g:.8e}\n" for v, g in zip(vc[::-1], gain[::-1])))
    at = dict(zip(vc, gain))
    (tmp_path / "ac_points.dat").write_text("".join(f"{v:g} {at[v]:.6f}\n" for v in (-0.4, 0.0, 0.4)))
    assert post.main(["gain_sweep", "--dir", str(tmp_path), "--vdd", "1.32"]) == 0
    record = [line.split() for line in (tmp_path / "sweep.dat").read_text().splitlines()]
    assert [float(v) for v, _ in record] == vc
    # 30 dB/V below -0.40 V: -0.4 dB a 10 mV step, -1.2 dB a 40 mV step
    assert float(record[1][1]) - float(record[0][1]) == pytest.approx(1.2, abs=1e-5)
    assert float(record[12][1]) - float(record[11][1]) == pytest.approx(0.3, abs=1e-5)


def drop(vc, where):
    return [v for v in vc if abs(v - where) > 1e-9]


@pytest.mark.parametrize("vc,words", [
    (drop(joined_grid(0.8), 0.13), "gap from +0.120 to +0.140 V (10 mV steps there)"),
    (drop(joined_grid(0.8), -0.72), "gap from -0.760 to -0.680 V (40 mV steps there)"),
    (drop(joined_grid(0.8), 0.80), "short of the pins' reach of 0.80 V each way at 1.2 V"),
    ([round(-0.80 + 0.01 * k, 2) for k in range(161)], "steps 10 mV from -0.800 V, not 40 mV"),
    (sorted(joined_grid(0.8) + [0.205]), "steps 5 mV from +0.200 V, not 10 mV"),
    (drop(drop(joined_grid(0.8), 0.60), 0.59) + [0.62], "from +0.580 to +0.620 V past its point at 0.60 V"),
])
def test_post_gain_sweep_fails_on_a_gap_or_a_wrong_step(tmp_path, capsys, vc, words):
    rows = sorted((v, 45 * v + 4) for v in vc)
    (tmp_path / "sweep_raw.dat").write_text("".join(f"{v:.4f} {g:.6f}\n" for v, g in rows[::-1]))
    (tmp_path / "ac_points.dat").write_text("-0.4 -14.0\n0 4.0\n0.4 22.0\n")
    assert post.main(["gain_sweep", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "sweep.dat").exists()


def write_table(folder, vc, law=lambda v: 45 * v + 4):
    (folder / "sweep_raw.dat").write_text("".join(f"{v:.4f} {law(v):.6f}\n" for v in vc[::-1]))
    (folder / "ac_points.dat").write_text("".join(f"{v:g} {law(v):.6f}\n" for v in (-0.4, 0.0, 0.4)))


def test_post_gain_table_of_a_straight_line(tmp_path, capsys):
    write_table(tmp_path, [round(0.05 * k, 2) for k in range(-10, 11)])
    assert post.main(["gain_table", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["range_db"]) == pytest.approx(36.0, abs=1e-3)
    assert float(printed["top_db"]) == pytest.approx(22.0, abs=1e-3)
    assert len((tmp_path / "sweep.dat").read_text().splitlines()) == 21


@pytest.mark.parametrize("vc,words", [
    ([round(0.05 * k, 2) for k in range(-10, 11) if k != 3], "gap from +0.100 to +0.200 V"),
    ([round(0.05 * k, 2) for k in range(-10, 10)], "short of the table's reach of 0.50 V each way"),
    ([round(0.01 * k, 2) for k in range(-50, 51)], "steps 10 mV from -0.500 V, not 50 mV"),
])
def test_post_gain_table_fails_on_a_gap_or_a_wrong_step(tmp_path, capsys, vc, words):
    write_table(tmp_path, vc)
    assert post.main(["gain_table", "--dir", str(tmp_path)]) == 1
    assert words in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["sweep_raw.dat", "ac_points.dat"])
def test_post_gain_table_fails_on_a_missing_file(tmp_path, capsys, missing):
    write_table(tmp_path, [round(0.05 * k, 2) for k in range(-10, 11)])
    (tmp_path / missing).unlink()
    assert post.main(["gain_table", "--dir", str(tmp_path)]) == 1
    assert missing in capsys.readouterr().err


@pytest.mark.parametrize("step", [0.01, 0.04])
@pytest.mark.parametrize("fall_at_low_gain", [True, False])
def test_a_small_fall_is_flat_at_low_gain_and_caught_at_high_gain(fall_at_low_gain, step):
    # a fall of 5e-4 dB a step beyond +-0.60 V: under the resolution at -30 dB, over it at 0 dB,
    # on steps of 10 mV (-0.05 dB/V) and of 40 mV (-0.0125 dB/V) alike
    outer = [round(0.60 + step * k, 2) for k in range(1, int(round(0.20 / step)) + 1)]
    vc = [-v for v in outer[::-1]] + [round(0.01 * k, 2) for k in range(-60, 61)] + outer
    beyond = {v: k for k, v in enumerate(outer, 1)}
    if fall_at_low_gain:
        gain = [-30.0 + 5e-4 * beyond.get(-v, 0) if v < 0 else -30.0 + 40.0 * v for v in vc]
    else:
        gain = [37.5 * v if v < 0 else -5e-4 * beyond.get(v, 0) for v in vc]
    least, where = measure.least_slope(vc, gain)
    if fall_at_low_gain:
        assert least == 0.0
        assert where == pytest.approx(-0.80 + step / 2, abs=1e-9)
    else:
        assert least == pytest.approx(-5e-4 / step, rel=1e-6)
        assert 0.60 < where < 0.80


def test_resolution_follows_the_output_at_low_gain():
    # 2 mV in at 0 dB is 2 mV out: 1e-4 dB floor; at -40 dB, 20 uV out: 10 nV is 4.3e-3 dB
    assert measure.gain_resolution_db(0.0) == pytest.approx(1e-4)
    assert measure.gain_resolution_db(-40.0) == pytest.approx(20 * math.log10(1 + 1e-8 / 2e-5), rel=1e-9)
    # 20 dB less gain is ten times the resolution once the output floor rules
    assert measure.gain_resolution_db(-40.0) > 5 * measure.gain_resolution_db(-20.0)


def test_a_fall_over_the_resolution_at_the_flat_bottom_is_caught():
    # -30 dB, a fall of 1e-2 dB in one step: over the 2.7e-3 dB resolution there
    vc = [round(-0.50 + 0.01 * k, 2) for k in range(101)]
    gain = [-30.0 + (-0.01 if v >= -0.20 and v < 0 else 0.0) + (40.0 * v if v >= 0 else 0.0) for v in vc]
    least, where = measure.least_slope(vc, gain)
    assert least == pytest.approx(-1.0, rel=1e-6)
    assert where == pytest.approx(-0.205, abs=1e-9)
