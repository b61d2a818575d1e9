import bisect
import math


class MeasureError(ValueError):
    """A record that cannot give a figure."""


# RECORDS

def read_columns(path, columns):
    """Read a whitespace table of numbers with exactly `columns` columns per row."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def read_wrdata(path, vectors):
    """Read an ngspice wrdata file of `vectors` vectors: time, then one value each."""
    rows = read_columns(path, 2 * vectors)
    for number, row in enumerate(rows, 1):
        if any(row[2 * k] != row[0] for k in range(1, vectors)):
            raise MeasureError(f"{path}: row {number} has unequal scales")
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time is not increasing")
    return time, [[row[2 * k + 1] for row in rows] for k in range(vectors)]


# DB-LINEAR WINDOW

def between(values, low, high):
    """Mask of the numpy values from low to high, both ends in, with room for rounding."""
    return (values >= low - 1e-9) & (values <= high + 1e-9)


def fit_line(xs, ys):
    """Least-squares line through the points: (slope, intercept)."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise MeasureError("line fit over a single control value")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return slope, mean_y - slope * mean_x


def linear_window(vc, gain_db, tolerance_db, top_db=20.0, vc_min=-0.40, vc_max=0.40):
    """Widest window of contiguous points within tolerance of its own best straight line.

    Only points with vc_min <= vc <= vc_max count. Among the windows whose highest gain
    reaches top_db the widest wins; where none reaches it, the widest overall. The span is
    the fitted line's rise from the lowest to the highest vc of the window, so a gain that
    falls with vc gives a negative span. Returns a dict with span_db, top_db, slope, intercept, low, high.
    """
    if len(vc) != len(gain_db):
        raise MeasureError("control and gain records differ in length")
    points = sorted((v, g) for v, g in zip(vc, gain_db) if vc_min - 1e-9 <= v <= vc_max + 1e-9)
    if len(points) < 3:
        raise MeasureError("fewer than three sweep points inside the control range")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise MeasureError("repeated control value in the sweep")
    xs = [p[0] for p in points]
    ys = [p[1] for p in points]

    best_reaching = None
    best_any = None
    for first in range(len(xs) - 1):
        for last in range(first + 1, len(xs)):
            wx = xs[first:last + 1]
            wy = ys[first:last + 1]
            slope, intercept = fit_line(wx, wy)
            if any(abs(y - (slope * x + intercept)) > tolerance_db for x, y in zip(wx, wy)):
                continue
            window = {
                "span_db": slope * (wx[-1] - wx[0]),
                "top_db": max(wy),
                "slope": slope,
                "intercept": intercept,
                "low": wx[0],
                "high": wx[-1],
            }
            key = (window["span_db"], window["top_db"])
            if best_any is None or key > (best_any["span_db"], best_any["top_db"]):
                best_any = window
            if window["top_db"] >= top_db and (
                    best_reaching is None or key > (best_reaching["span_db"], best_reaching["top_db"])):
                best_reaching = window
    return best_reaching if best_reaching is not None else best_any


# LOCAL SLOPE

WINDOW_ENDS = (-0.40, 0.40)
MID_RANGE = (-0.20, 0.30)


def sorted_sweep(vc, gain_db):
    """The sweep's points in increasing vc, with no control value repeated."""
    if len(vc) != len(gain_db):
        raise MeasureError("control and gain records differ in length")
    points = sorted(zip(vc, gain_db))
    if len(points) < 2:
        raise MeasureError("fewer than two sweep points")
    if any(b[0] - a[0] < 1e-9 for a, b in zip(points, points[1:])):
        raise MeasureError("repeated control value in the sweep")
    return [p[0] for p in points], [p[1] for p in points]


def require_points(xs, wanted):
    for where in wanted:
        if not any(abs(x - where) <= 1e-6 for x in xs):
            raise MeasureError(f"the sweep has no point at vc = {where:+.2f} V")


# A change of gain between adjacent points smaller than the sweep can resolve reads as flat.
# The sweep's reltol of 1e-6 resolves about 1e-5 dB where the gain is high, and the clamped
# ends of the law move by that much from point to point, so the floor is 1e-4 dB (0.01 dB/V on
# the 10 mV grid). Where the gain is low the solver's absolute error takes over: the gain is the
# difference of two DC sweeps 2 mV apart at the input, and at the flat bottom of the law
# (-28.5 dB, 75 uV of output difference) it moved by +-1.7 nV, +-2e-4 dB, from point to point.
# 10 nV of output difference is the second floor.
GAIN_RESOLUTION_DB = 1e-4
OUTPUT_RESOLUTION_V = 1e-8
SWEEP_INPUT_V = 2e-3


def gain_resolution_db(gain_db):
    """Smallest change of gain in dB that the sweep resolves at gain_db."""
    output = SWEEP_INPUT_V * 10 ** (gain_db / 20)
    return max(GAIN_RESOLUTION_DB, 20 * math.log10(1 + OUTPUT_RESOLUTION_V / output))


def least_slope(xs, ys, vc_min=-math.inf, vc_max=math.inf):
    """Least slope between adjacent points that both lie in vc_min..vc_max: (dB/V, mid vc).

    A step smaller than the resolution at the lower of its two gains counts as a slope of 0.
    The first of equal slopes, in increasing vc, wins.
    """
    best = None
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 < vc_min - 1e-9 or x1 > vc_max + 1e-9:
            continue
        change = y1 - y0
        flat = abs(change) < gain_resolution_db(min(y0, y1))
        slope = 0.0 if flat else change / (x1 - x0)
        if best is None or slope < best[0]:
            best = (slope, (x0 + x1) / 2)
    if best is None:
        raise MeasureError(f"no two sweep points inside {vc_min:+.2f}..{vc_max:+.2f} V")
    return best


def slope_figures(vc, gain_db):
    """Least local slope over the whole sweep and inside the window's control range, with
    where each sits, and the fitted slope over the middle of the range, all in dB/V."""
    xs, ys = sorted_sweep(vc, gain_db)
    require_points(xs, WINDOW_ENDS + MID_RANGE)
    least, least_vc = least_slope(xs, ys)
    floor, floor_vc = least_slope(xs, ys, *WINDOW_ENDS)
    middle = [(x, y) for x, y in zip(xs, ys) if MID_RANGE[0] - 1e-9 <= x <= MID_RANGE[1] + 1e-9]
    mid, _ = fit_line([x for x, _ in middle], [y for _, y in middle])
    return {"min_slope": least, "min_slope_vc": least_vc, "slope_floor": floor,
            "slope_floor_vc": floor_vc, "slope_mid": mid}


# TONES

def tone_amplitude(time, values, frequency, start, stop, harmonic=1):
    """Amplitude of one harmonic over [start, stop], which must hold whole periods.

    The record is resampled linearly onto a uniform grid of 64 points per period of the
    harmonic, then correlated with sine and cosine (a single-bin DFT).
    """
    period = 1.0 / frequency
    periods = (stop - start) / period
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError("tone window does not hold whole periods")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"tone window {start:g}..{stop:g} s lies outside the record")
    samples = int(round(periods)) * 64 * harmonic
    step = (stop - start) / samples
    grid = [start + (k + 0.5) * step for k in range(samples)]
    resampled = interpolate(time, values, grid)
    omega = 2 * math.pi * frequency * harmonic
    in_phase = sum(v * math.cos(omega * t) for v, t in zip(resampled, grid)) * 2 / samples
    quadrature = sum(v * math.sin(omega * t) for v, t in zip(resampled, grid)) * 2 / samples
    return math.hypot(in_phase, quadrature)


def interpolate(time, values, grid):
    """Linear interpolation of a record at increasing grid times."""
    out = []
    index = 0
    for t in grid:
        while index < len(time) - 2 and time[index + 1] < t:
            index += 1
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        out.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return out


def hd3_dbc(time, values, frequency, start, stop):
    """Third harmonic against the fundamental, in dBc, over whole periods."""
    first = tone_amplitude(time, values, frequency, start, stop)
    third = tone_amplitude(time, values, frequency, start, stop, harmonic=3)
    if first <= 0:
        raise MeasureError("no fundamental in the record")
    return 20 * math.log10(max(third, 1e-30) / first)


# SETTLING

def period_swings(time, values, frequency, start, stop):
    """Peak-to-peak of each whole period from start, as (period start, swing) pairs."""
    period = 1.0 / frequency
    count = int(math.floor((stop - start) / period + 1e-9))
    swings = []
    index = 0
    for k in range(count):
        low_edge = start + k * period
        high_edge = low_edge + period
        while index < len(time) and time[index] < low_edge:
            index += 1
        inside = []
        probe = index
        while probe < len(time) and time[probe] <= high_edge:
            inside.append(values[probe])
            probe += 1
        if len(inside) < 8:
            raise MeasureError(f"fewer than 8 samples in the period at {low_edge:g} s")
        swings.append((low_edge, max(inside) - min(inside)))
    return swings


def settling_time(time, values, frequency, step_time, end_time, tolerance_db=0.5, final_periods=10):
    """Time after a step until every later period's swing stays within tolerance of final.

    Final is the mean swing of the last `final_periods` periods before end_time. The
    settling time is the end of the last period outside the tolerance, counted from the step.
    """
    swings = period_swings(time, values, frequency, step_time, end_time)
    if len(swings) < 2 * final_periods:
        raise MeasureError(f"only {len(swings)} periods after the step, {2 * final_periods} needed")
    final = sum(s for _, s in swings[-final_periods:]) / final_periods
    if final <= 0:
        raise MeasureError("no tone at the output after the step")
    for start, swing in swings[-final_periods:]:
        if abs(20 * math.log10(max(swing, 1e-30) / final)) > tolerance_db:
            raise MeasureError(f"gain still moving in the last periods (at {start:g} s)")
    settled = 0.0
    period = 1.0 / frequency
    for start, swing in swings:
        if abs(20 * math.log10(max(swing, 1e-30) / final)) > tolerance_db:
            settled = start + period - step_time
    return settled


def worst(values):
    """The largest figure of several runs, with its index."""
    if not values:
        raise MeasureError("nothing to take the worst of")
    index = max(range(len(values)), key=lambda k: values[k])
    return values[index], index


# GAIN-CONTROL LOOP

def level_stretches(time, envelope, tolerance=1e-6):
    """Stretches of constant input amplitude in an envelope record, as (start, stop, amplitude).

    A stretch starts where the change into it begins (the record's start for the first) and
    stops where the next change begins (the record's end for the last).
    """
    if len(time) != len(envelope) or len(time) < 2:
        raise MeasureError("the envelope record is too short")
    if min(envelope) <= 0:
        raise MeasureError("the envelope record holds an amplitude that is not positive")

    def same(a, b):
        return abs(a - b) <= tolerance * abs(b)

    stretches = []
    start, level = time[0], envelope[0]
    index = 1
    while index < len(time):
        if same(envelope[index], level):
            index += 1
            continue
        begin = time[index - 1]
        stretches.append((start, begin, level))
        while index + 1 < len(time) and not same(envelope[index + 1], envelope[index]):
            index += 1
        start, level = begin, envelope[index]
        index += 1
    stretches.append((start, time[-1], level))
    return stretches


def record_window(time, values, start, stop):
    """The part of a record from the last sample at or before start to the first at or after stop."""
    low = max(bisect.bisect_right(time, start) - 1, 0)
    high = min(bisect.bisect_left(time, stop), len(time) - 1)
    return time[low:high + 1], values[low:high + 1]


def period_amplitudes(time, values, frequency, start, stop):
    """Tone amplitude over each whole period from start, as (period centre, amplitude)."""
    period = 1.0 / frequency
    count = int(math.floor((stop - start) / period + 1e-6))
    amplitudes = []
    for k in range(count):
        low = start + k * period
        high = low + period
        part_time, part_values = record_window(time, values, low, high)
        amplitudes.append((low + period / 2,
                           tone_amplitude(part_time, part_values, frequency, low, high)))
    return amplitudes


def loop_settling_time(time, values, frequency, step_time, end_time, tolerance_db=1.0,
                       final_periods=5, steady_db=0.1):
    """Time after a step until the tone's amplitude stays within tolerance_db of final.

    Each whole period from the step gives one amplitude, placed at the period's centre.
    Final is the mean of the last final_periods of them, each of which must lie within
    steady_db of it. The settling time is where the error, interpolated between the last
    period outside the tolerance and the next, crosses the tolerance.
    """
    amplitudes = period_amplitudes(time, values, frequency, step_time, end_time)
    if len(amplitudes) < 2 * final_periods:
        raise MeasureError(f"only {len(amplitudes)} periods after the step at {step_time:g} s, "
                           f"{2 * final_periods} needed")
    final = sum(a for _, a in amplitudes[-final_periods:]) / final_periods
    if final <= 0:
        raise MeasureError(f"no tone at the output after the step at {step_time:g} s")
    errors = [(centre, abs(20 * math.log10(max(a, 1e-30) / final))) for centre, a in amplitudes]
    for centre, error in errors[-final_periods:]:
        if error > steady_db:
            raise MeasureError(f"the loop is still moving {error:.3f} dB at {centre:g} s, "
                               f"before the next step at {end_time:g} s")
    outside = [k for k, (_, error) in enumerate(errors) if error > tolerance_db]
    if not outside:
        return 0.0
    last = outside[-1]
    (centre, error), (next_centre, next_error) = errors[last], errors[last + 1]
    crossing = centre + (next_centre - centre) * (error - tolerance_db) / (error - next_error)
    return crossing - step_time


def stretch_gain_db(time, values, frequency, stop, amplitude, periods=5):
    """Gain in dB over the last whole periods before stop, for an input tone of amplitude."""
    start = stop - periods / frequency
    part_time, part_values = record_window(time, values, start, stop)
    out = tone_amplitude(part_time, part_values, frequency, start, stop)
    if out <= 0:
        raise MeasureError(f"no tone at the output before {stop:g} s")
    return 20 * math.log10(out / amplitude)


def spread(values):
    """Longest over shortest of several positive figures."""
    if len(values) < 2:
        raise MeasureError("a spread needs two figures or more")
    if min(values) <= 0:
        raise MeasureError("a spread of figures that are not all positive")
    return max(values) / min(values)
