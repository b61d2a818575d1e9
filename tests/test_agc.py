import math

import pytest

from borvga import post
from borvga.measure import MeasureError, level_stretches, loop_settling_time, spread

FREQUENCY = 10e6
STEP = 2.5e-9
RAMP = 5e-9
SETPOINT = 0.015


def loop_record(levels, taus, stretch=2e-6, output_error_db=0.0):
    """Time, output, control and envelope of a first-order loop held at SETPOINT.

    levels are the input amplitudes of equal stretches. At each step the output jumps by
    the step in dB and the error decays with the stretch's tau.
    """
    count = int(round(len(levels) * stretch / STEP))
    time, output, control, envelope = [], [], [], []
    for k in range(count + 1):
        t = k * STEP
        index = min(int(t / stretch + 1e-9), len(levels) - 1)
        start = index * stretch
        level = levels[index]
        if index > 0 and t - start < RAMP:
            level = levels[index - 1] + (level - levels[index - 1]) * (t - start) / RAMP
        error = output_error_db
        if index > 0:
            step_db = 20 * math.log10(levels[index] / levels[index - 1])
            error += step_db * math.exp(-(t - start) / taus[index])
        time.append(t)
        output.append(SETPOINT * 10 ** (error / 20) * math.sin(2 * math.pi * FREQUENCY * t))
        control.append(0.1 * index)
        envelope.append(level)
    return time, output, control, envelope


def write_record(path, record):
    time, *vectors = record
    path.write_text("".join(" ".join(f"{t:.9e} {v[k]:.9e}" for v in vectors) + "\n"
                            for k, t in enumerate(time)))


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# LEVEL STRETCHES

def test_stretches_start_where_each_ramp_begins():
    time, _, _, envelope = loop_record([1e-3, 2e-3, 1e-3], [0, 1e-7, 1e-7])
    stretches = level_stretches(time, envelope)
    assert len(stretches) == 3
    assert [s[0] for s in stretches] == pytest.approx([0, 2e-6, 4e-6], abs=1e-12)
    assert [s[1] for s in stretches] == pytest.approx([2e-6, 4e-6, 6e-6], abs=1e-12)
    assert [s[2] for s in stretches] == pytest.approx([1e-3, 2e-3, 1e-3])


def test_amplitude_that_is_not_positive_fails():
    with pytest.raises(MeasureError):
        level_stretches([0, 1e-9, 2e-9], [1e-3, 0.0, 1e-3])


# SETTLING OF THE LOOP

@pytest.mark.parametrize("levels", [[1e-3, 10 ** 0.5 * 1e-3], [1e-3, 10 ** -0.5 * 1e-3]])
def test_first_order_settling_is_tau_ln10_for_10_db(levels):
    tau = 300e-9
    time, output, _, _ = loop_record(levels, [0, tau], stretch=4e-6)
    measured = loop_settling_time(time, output, FREQUENCY, 4e-6, 8e-6)
    assert measured == pytest.approx(tau * math.log(10), rel=0.03)


def test_settling_grows_with_the_time_constant():
    levels = [1e-3, 10 ** 0.5 * 1e-3]
    fast = loop_settling_time(*loop_record(levels, [0, 150e-9], stretch=4e-6)[:2],
                              FREQUENCY, 4e-6, 8e-6)
    slow = loop_settling_time(*loop_record(levels, [0, 300e-9], stretch=4e-6)[:2],
                              FREQUENCY, 4e-6, 8e-6)
    assert slow == pytest.approx(2 * fast, rel=0.03)


def test_loop_still_moving_at_the_next_step_fails():
    time, output, _, _ = loop_record([1e-3, 10 ** 0.5 * 1e-3], [0, 1e-6])
    with pytest.raises(MeasureError, match="still moving"):
        loop_settling_time(time, output, FREQUENCY, 2e-6, 4e-6)


@pytest.mark.parametrize("values,expected", [([1.0, 1.5], 1.5), ([1.5, 1.0], 1.5)])
def test_spread_is_longest_over_shortest_in_either_order(values, expected):
    assert spread(values) == pytest.approx(expected)


def test_spread_of_one_figure_fails():
    with pytest.raises(MeasureError):
        spread([1.0])


# POST SCRIPT

LEVELS = [1e-3, 10 ** 0.5 * 1e-3, 1e-3, 10 ** 0.25 * 1e-3, 10 ** 0.75 * 1e-3]


def write_bench(folder, taus, rail_error_db=0.0, rail_level=LEVELS[0]):
    write_record(folder / "main.dat", loop_record(LEVELS, taus))
    write_record(folder / "rail.dat", loop_record([rail_level], [0], output_error_db=rail_error_db))
    (folder / "tone.dat").write_text("1E+07\n")


@pytest.mark.parametrize("taus,slowest", [([0, 150e-9, 300e-9, 150e-9, 150e-9], 2),
                                          ([0, 300e-9, 150e-9, 150e-9, 150e-9], 1)])
def test_post_reports_the_slowest_10_db_step(tmp_path, capsys, taus, slowest):
    write_bench(tmp_path, taus)
    assert post.main(["agc", "--dir", str(tmp_path)]) == 0
    figures = printed(capsys)
    # the 5 dB step between the pairs is not judged
    assert "settle_step4_us" not in figures
    assert figures[f"settle_step{slowest}_us"] == pytest.approx(0.3 * math.log(10), rel=0.03)
    assert figures["settle_us"] == figures[f"settle_step{slowest}_us"]
    assert figures["settle_shortest_us"] == pytest.approx(0.15 * math.log(10), rel=0.03)
    assert figures["settle_spread"] == pytest.approx(2.0, rel=0.05)
    assert figures["gain_highest_db"] == pytest.approx(20 * math.log10(SETPOINT / 1e-3), abs=0.05)
    assert figures["gain_lowest_db"] == pytest.approx(20 * math.log10(SETPOINT / 1e-3) - 15, abs=0.05)


@pytest.mark.parametrize("rail_error_db", [3.0, -3.0])
def test_post_gives_the_gap_between_the_rail_starts(tmp_path, capsys, rail_error_db):
    write_bench(tmp_path, [0, 150e-9, 150e-9, 150e-9, 150e-9], rail_error_db=rail_error_db)
    assert post.main(["agc", "--dir", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["rail_gap_db"] == pytest.approx(3.0, abs=0.01)
    assert figures["gain_high_start_db"] - figures["gain_low_start_db"] == pytest.approx(
        rail_error_db, abs=0.01)


def test_post_fails_when_the_starts_differ_in_level(tmp_path, capsys):
    write_bench(tmp_path, [0, 150e-9, 150e-9, 150e-9, 150e-9], rail_level=2e-3)
    assert post.main(["agc", "--dir", str(tmp_path)]) == 1
    assert "different input levels" in capsys.readouterr().err


def test_post_fails_without_the_rail_start(tmp_path, capsys):
    write_bench(tmp_path, [0, 150e-9, 150e-9, 150e-9, 150e-9])
    (tmp_path / "rail.dat").unlink()
    assert post.main(["agc", "--dir", str(tmp_path)]) == 1
    assert "rail.dat" in capsys.readouterr().err


def test_post_fails_on_a_garbled_record(tmp_path, capsys):
    write_bench(tmp_path, [0, 150e-9, 150e-9, 150e-9, 150e-9])
    lines = (tmp_path / "main.dat").read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    (tmp_path / "main.dat").write_text("\n".join(lines) + "\n")
    assert post.main(["agc", "--dir", str(tmp_path)]) == 1
    assert "main.dat:11" in capsys.readouterr().err
