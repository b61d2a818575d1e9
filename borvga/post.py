import argparse
import math
import os
import sys

import numpy

from borvga.measure import (MeasureError, hd3_dbc, level_stretches, linear_window,
                            loop_settling_time, read_columns, read_wrdata, settling_time,
                            slope_figures, spread, stretch_gain_db, tone_amplitude, worst)


def run_folder(folder):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    return folder


def supply(vdd):
    vdd = vdd or os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise MeasureError("no supply: give --vdd or set SIGNOFF_VDD")
    try:
        return float(vdd)
    except ValueError:
        raise MeasureError(f"supply {vdd!r} is not a number") from None


def emit(name, value):
    print(f"{name} = {value:.6g}")


# BENCHES

AC_GAP_DB = 0.05


def ac_gap(vc, gain, points):
    """Largest gap between the swept gain and the AC gain at its check points."""
    if not points:
        raise MeasureError("no AC check points")
    gaps = []
    for where, ac_gain in points:
        nearest = min(range(len(vc)), key=lambda k: abs(vc[k] - where))
        if abs(vc[nearest] - where) > 1e-6:
            raise MeasureError(f"the sweep has no point at vc = {where:g} V")
        gaps.append(abs(gain[nearest] - ac_gain))
    return max(gaps)


CONTROL_CM = 0.80


def control_reach(vdd):
    """Largest |vc| on the 10 mV grid that the pins reach with their common mode inside the supply."""
    return math.floor(100 * 2 * (vdd - CONTROL_CM) + 1e-6) / 100


# the decks' grids: (fine step, fine edge, coarse step), in V
SWEEP_GRID = (0.01, 0.60, 0.04)
TABLE_GRID = (0.05, 0.50, 0.05)
TABLE_REACH = 0.50


def check_grid(vc, grid):
    """Fail on a record whose adjacent points are not one fine step apart inside the fine edge
    and one coarse step apart beyond it; vc runs upwards."""
    fine_step, edge, coarse_step = grid
    for low, high in zip(vc, vc[1:]):
        if low >= -edge - 1e-6 and high <= edge + 1e-6:
            step = fine_step
        elif low >= edge - 1e-6 or high <= -edge + 1e-6:
            step = coarse_step
        else:
            raise MeasureError(f"the sweep steps from {low:+.3f} to {high:+.3f} V past its point at "
                               f"{edge:.2f} V")
        if high - low > 1.5 * step:
            raise MeasureError(f"the sweep has a gap from {low:+.3f} to {high:+.3f} V "
                               f"({1000 * step:g} mV steps there)")
        if abs(high - low - step) > 1e-6:
            raise MeasureError(f"the sweep steps {1000 * (high - low):.3g} mV from {low:+.3f} V, "
                               f"not {1000 * step:g} mV")


def swept_gain(folder, grid, reach, words):
    """The deck's downward record, joined upwards into sweep.dat after its grid and reach are checked."""
    rows = sorted(read_columns(os.path.join(folder, "sweep_raw.dat"), 2))
    vc = [row[0] for row in rows]
    gain = [row[1] for row in rows]
    if vc[0] > -reach + 1e-6 or vc[-1] < reach - 1e-6:
        raise MeasureError(f"the sweep covers vc of {vc[0]:+.2f} to {vc[-1]:+.2f} V, short of {words}")
    check_grid(vc, grid)
    with open(os.path.join(folder, "sweep.dat"), "w") as handle:
        handle.writelines(f"{v:.4f} {g:.6f}\n" for v, g in rows)

    gap = ac_gap(vc, gain, read_columns(os.path.join(folder, "ac_points.dat"), 2))
    if gap > AC_GAP_DB:
        raise MeasureError(f"the swept gain is {gap:.3f} dB from the AC gain at 1 MHz")
    return vc, gain, gap


def gain_sweep(folder, vdd):
    # the local slopes need the whole reach, or a fold-back beyond the sweep goes unseen
    reach = control_reach(vdd)
    vc, gain, gap = swept_gain(folder, SWEEP_GRID, reach,
                               f"the pins' reach of {reach:.2f} V each way at {vdd:g} V")
    slopes = slope_figures(vc, gain)
    emit("ac_gap_db", gap)
    coarse = linear_window(vc, gain, tolerance_db=1.0)
    fine = linear_window(vc, gain, tolerance_db=0.5)
    emit("range_db", coarse["span_db"])
    emit("top_db", coarse["top_db"])
    emit("slope_db_per_v", coarse["slope"])
    emit("window_low_v", coarse["low"])
    emit("window_high_v", coarse["high"])
    emit("range_fine_db", fine["span_db"])
    emit("min_slope_db_per_v", slopes["min_slope"])
    emit("min_slope_vc", slopes["min_slope_vc"])
    emit("slope_floor_db_per_v", slopes["slope_floor"])
    emit("slope_floor_vc", slopes["slope_floor_vc"])
    emit("slope_mid_db_per_v", slopes["slope_mid"])


def gain_table(folder):
    vc, gain, gap = swept_gain(folder, TABLE_GRID, TABLE_REACH,
                               f"the table's reach of {TABLE_REACH:.2f} V each way")
    emit("ac_gap_db", gap)
    window = linear_window(vc, gain, tolerance_db=1.0)
    emit("range_db", window["span_db"])
    emit("top_db", window["top_db"])


def generator(folder):
    rows = read_columns(os.path.join(folder, "itail.dat"), 2)
    vc = [row[0] for row in rows]
    current = [row[1] for row in rows]
    if min(current) <= 0:
        raise MeasureError("itail.dat holds a tail current that is not positive")
    level = [20 * math.log10(value) for value in current]
    window = linear_window(vc, level, tolerance_db=0.5, top_db=-math.inf)
    emit("gen_range_db", window["span_db"])
    emit("gen_window_low_v", window["low"])
    emit("gen_window_high_v", window["high"])


def function(folder):
    time, (vout,) = read_wrdata(os.path.join(folder, "tran.dat"), 1)
    windows = read_columns(os.path.join(folder, "windows.dat"), 4)
    gains = {}
    for vc, frequency, start, stop in windows:
        amplitude = tone_amplitude(time, vout, frequency, start, stop)
        gains[round(vc, 3)] = amplitude
    if len(gains) != len(windows) or len(gains) < 2:
        raise MeasureError("windows.dat needs distinct control values")
    low = gains[min(gains)]
    high = gains[max(gains)]
    if low <= 0:
        raise MeasureError("no tone at minimum gain")
    emit("span_db", 20 * math.log10(high / low))


def hd3(folder):
    time, (vout,) = read_wrdata(os.path.join(folder, "tran.dat"), 1)
    ((frequency, start, stop),) = read_columns(os.path.join(folder, "window.dat"), 3)
    emit("hd3_dbc", hd3_dbc(time, vout, frequency, start, stop))
    emit("vout_mvpp", 2000 * tone_amplitude(time, vout, frequency, start, stop))


def step(folder):
    time, (vout,) = read_wrdata(os.path.join(folder, "tran.dat"), 1)
    steps = read_columns(os.path.join(folder, "steps.dat"), 3)
    times = []
    for frequency, step_time, end_time in steps:
        times.append(1e9 * settling_time(time, vout, frequency, step_time, end_time))
    slowest, _ = worst(times)
    for name, value in zip(("settle_up_ns", "settle_down_ns"), times):
        emit(name, value)
    emit("settle_ns", slowest)


AGC_STEP_DB = 10.0


def stretch_mean(time, values, start, stop):
    inside = [v for t, v in zip(time, values) if start <= t <= stop]
    if not inside:
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    return sum(inside) / len(inside)


def agc(folder):
    ((frequency,),) = read_columns(os.path.join(folder, "tone.dat"), 1)
    if frequency <= 0:
        raise MeasureError("tone.dat holds a frequency that is not positive")
    period = 1.0 / frequency
    time, (vout, vc, envelope) = read_wrdata(os.path.join(folder, "main.dat"), 3)
    rail_time, (rail_vout, rail_vc, rail_envelope) = read_wrdata(os.path.join(folder, "rail.dat"), 3)
    stretches = level_stretches(time, envelope)
    rail_stretches = level_stretches(rail_time, rail_envelope)
    if len(rail_stretches) != 1:
        raise MeasureError("the start from the upper rail has more than one input level")

    # starts from both rails
    _, first_stop, first_amplitude = stretches[0]
    _, rail_stop, rail_amplitude = rail_stretches[0]
    if abs(rail_amplitude - first_amplitude) > 1e-6 * first_amplitude:
        raise MeasureError("the two starts have different input levels")
    if abs(rail_stop - first_stop) > period / 100:
        raise MeasureError("the two starts run for different times")
    from_low = stretch_gain_db(time, vout, frequency, first_stop, first_amplitude)
    from_high = stretch_gain_db(rail_time, rail_vout, frequency, rail_stop, rail_amplitude)
    emit("gain_low_start_db", from_low)
    emit("gain_high_start_db", from_high)
    emit("vc_high_start_v", stretch_mean(rail_time, rail_vc, rail_stop - 5 * period, rail_stop))
    emit("rail_gap_db", abs(from_low - from_high))

    # operating points
    gains = [stretch_gain_db(time, vout, frequency, stop, amplitude)
             for _, stop, amplitude in stretches]
    controls = [stretch_mean(time, vc, stop - 5 * period, stop) for _, stop, _ in stretches]
    emit("gain_lowest_db", min(gains))
    emit("gain_highest_db", max(gains))
    emit("vc_lowest_v", min(controls))
    emit("vc_highest_v", max(controls))

    # steps of 10 dB
    times = []
    directions = set()
    for before, after in zip(stretches, stretches[1:]):
        step_db = 20 * math.log10(after[2] / before[2])
        if abs(abs(step_db) - AGC_STEP_DB) > 0.01:
            continue
        directions.add(step_db > 0)
        times.append(1e6 * loop_settling_time(time, vout, frequency, after[0], after[1]))
    if directions != {True, False}:
        raise MeasureError("the record needs 10 dB steps both up and down")
    for number, value in enumerate(times, 1):
        emit(f"settle_step{number}_us", value)
    emit("settle_us", worst(times)[0])
    emit("settle_shortest_us", min(times))
    emit("settle_spread", spread(times))


# CONVERTER SHAPE

SHAPE_B = 0.10
SHAPE_C = 0.07  # the law chosen in doc/law.rst has c = 0.075, on a grid of 0.025
CONTROL_SCALE_V = 0.40


def converter_shape(vc, current):
    """Fit A*(u + b*u^2 + c*u^3) + offset to the K1 sweep, u = vc / 0.40 V, and measure its departures.

    b and c are taken relative to A, so they do not depend on the sign in which the current is
    read. They are those of the generator's x as long as u rises with vc.
    """
    u = numpy.asarray(vc, dtype=float) / CONTROL_SCALE_V
    y = numpy.asarray(current, dtype=float)
    if len(u) != len(y):
        raise MeasureError("the K1 sweep has unequal control and current columns")
    if len(u) == 0 or u.min() > -0.99 or u.max() < 0.99:
        raise MeasureError("the K1 sweep must span vc of -0.40 to +0.40 V")
    if len(numpy.unique(u)) < 8:
        raise MeasureError("the K1 sweep needs at least eight distinct control values")

    # free shape
    basis = numpy.column_stack([numpy.ones_like(u), u, u ** 2, u ** 3])
    offset, scale, even, odd = numpy.linalg.lstsq(basis, y, rcond=None)[0]
    if abs(scale) <= 1e-9 * numpy.max(numpy.abs(y)):
        raise MeasureError("the K1 sweep has no slope")

    # designed shape, scale and offset free
    designed = u + SHAPE_B * u ** 2 + SHAPE_C * u ** 3
    basis = numpy.column_stack([numpy.ones_like(u), designed])
    shape_offset, shape_scale = numpy.linalg.lstsq(basis, y, rcond=None)[0]
    shape_err = numpy.max(numpy.abs(y - shape_offset - shape_scale * designed))

    # straight line
    basis = numpy.column_stack([numpy.ones_like(u), u])
    line_offset, line_scale = numpy.linalg.lstsq(basis, y, rcond=None)[0]
    line_err = numpy.max(numpy.abs(y - line_offset - line_scale * u))

    return {"scale": scale, "offset": offset, "b": even / scale, "c": odd / scale,
            "shape_err_pct": 100 * shape_err / abs(shape_scale),
            "lin_err_pct": 100 * line_err / abs(line_scale)}


def vi_conv(folder):
    rows = read_columns(os.path.join(folder, "k1_sweep.dat"), 2)
    shape = converter_shape([row[0] for row in rows], [row[1] for row in rows])
    emit("shape_b", shape["b"])
    emit("shape_c", shape["c"])
    emit("shape_scale_ua", 1e6 * shape["scale"])
    emit("shape_offset_ua", 1e6 * shape["offset"])
    emit("shape_err_pct", shape["shape_err_pct"])
    emit("lin_err_pct", shape["lin_err_pct"])


BENCHES = {"gain_sweep": gain_sweep, "gain_table": gain_table, "generator": generator,
           "function": function, "hd3": hd3, "step": step, "agc": agc, "vi_conv": vi_conv}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="borvga.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="supply of the run, for gain_sweep (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args.dir)
        if args.bench == "gain_sweep":
            gain_sweep(folder, supply(args.vdd))
        else:
            BENCHES[args.bench](folder)
    except MeasureError as error:
        print(f"borvga.post {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
