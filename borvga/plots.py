import argparse
import io
import math
import os
import re
import sys
import textwrap

from PIL import Image

from borvga.measure import MeasureError, linear_window, read_columns, read_wrdata
from borvga.records import read_table
from borvga.report import extracted_cells, netlist_words

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
WINDOW_TOLERANCE_DB = 1.0
SAMPLES_CORNER = "ff_hot"
SAMPLES_COUNT = 20
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# RUN RECORDS

def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such run folder")
    return folder


def log_figures(path, names):
    """The named figures from a log's 'name = number' lines."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    found = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: not a number in {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def read_curve(path):
    """Two columns with a strictly increasing first one."""
    rows = read_columns(path, 2)
    xs = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
        raise MeasureError(f"{path}: first column is not increasing")
    return xs, [row[1] for row in rows]


def run_view(folders):
    return netlist_words("schematic", extracted_cells(folders))


def model_view(folders):
    runs = extracted_cells(folders)
    held = set.intersection(*runs) if runs else set()
    if not held:
        return "model, fitted to the schematic"
    return f"model, fitted to {', '.join(sorted(held))} extracted and the rest schematic"


def increasing(path, values):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise MeasureError(f"{path}: first column is not increasing")


# DATA OF EACH PLOT
# Each reader returns plain lists, so a model's curves can be drawn over the same axes.

def gain_data(run, corners):
    curves = {}
    for corner in corners:
        folder = bench_folder(run, "gain_sweep", corner)
        vc, gain = read_curve(os.path.join(folder, "sweep.dat"))
        window = linear_window(vc, gain, tolerance_db=WINDOW_TOLERANCE_DB)
        logged = log_figures(os.path.join(folder, "post.log"), ("window_low_v", "window_high_v"))
        if (abs(logged["window_low_v"] - window["low"]) > 1e-6
                or abs(logged["window_high_v"] - window["high"]) > 1e-6):
            raise MeasureError(f"{folder}: the window of sweep.dat ({window['low']:g} to "
                               f"{window['high']:g} V) is not that of post.log")
        curves[corner] = {"vc": vc, "gain": gain, "window": window, "folder": folder}
    return curves


def samples_data(run, corner=SAMPLES_CORNER, count=SAMPLES_COUNT):
    """The gain sweep at one corner and at each of its mismatch samples, with each window."""
    curves = {}
    for name in [corner] + [f"{corner}_sample_{index}" for index in range(1, count + 1)]:
        folder = bench_folder(run, "gain_sweep", name)
        vc, gain = read_curve(os.path.join(folder, "sweep.dat"))
        inside = [index for index, value in enumerate(vc) if -0.40 - 1e-9 <= value <= 0.40 + 1e-9]
        window = linear_window([vc[index] for index in inside], [gain[index] for index in inside],
                               tolerance_db=WINDOW_TOLERANCE_DB)
        curves[name] = {"vc": vc, "gain": gain, "window": window, "folder": folder}
    return curves


def ac_data(run, corners):
    curves = {}
    for corner in corners:
        folder = bench_folder(run, "ac", corner)
        curves[corner] = {
            "max_gain": read_curve(os.path.join(folder, "ac_max_gain.dat")),
            "min_gain": read_curve(os.path.join(folder, "ac_min_gain.dat")),
            "bw_mhz": log_figures(os.path.join(folder, "run.log"), ("bw_mhz",))["bw_mhz"],
            "folder": folder,
        }
    return curves


def noise_data(run, corners):
    curves = {}
    for corner in corners:
        folder = bench_folder(run, "noise", corner)
        frequency, density = read_curve(os.path.join(folder, "inoise.dat"))
        if min(density) <= 0:
            raise MeasureError(f"{folder}: inoise.dat holds a density that is not positive")
        curves[corner] = {"frequency": frequency, "density": density, "folder": folder}
    return curves


def step_data(run, corners):
    curves = {}
    for corner in corners:
        folder = bench_folder(run, "step", corner)
        time, (vout,) = read_wrdata(os.path.join(folder, "tran.dat"), 1)
        steps = read_columns(os.path.join(folder, "steps.dat"), 3)
        if len(steps) != 2:
            raise MeasureError(f"{folder}: steps.dat holds {len(steps)} steps, 2 expected")
        settle = log_figures(os.path.join(folder, "post.log"),
                             ("settle_up_ns", "settle_down_ns", "settle_ns"))
        curves[corner] = {"time": time, "vout": vout, "steps": [row[1] for row in steps],
                          "settle_ns": [settle["settle_up_ns"], settle["settle_down_ns"]],
                          "slowest_ns": settle["settle_ns"], "folder": folder}
    return curves


MODEL_NOISE_HZ = 10e6


def model_gain_data(run, corners):
    curves = {}
    for corner in corners:
        folder = bench_folder(run, "model", corner)
        path = os.path.join(folder, "model_gain.dat")
        vc, transistor, model = (list(column) for column in
                                 read_table(path, ("vc_v", "transistor_db", "model_db")))
        increasing(path, vc)
        window = linear_window(vc, transistor, tolerance_db=WINDOW_TOLERANCE_DB)
        inside = [index for index, v in enumerate(vc) if window["low"] - 1e-9 <= v <= window["high"] + 1e-9]
        largest = max(abs(model[index] - transistor[index]) for index in inside)
        error_db = log_figures(os.path.join(folder, "command.log"), ("error_db",))["error_db"]
        if abs(largest - error_db) > 1e-4:
            raise MeasureError(f"{folder}: model_gain.dat differs by up to {largest:g} dB over the "
                               f"transistors' window, command.log gives error_db = {error_db:g}")
        curves[corner] = {"vc": vc, "transistor": transistor, "model": model, "window": window,
                          "error_db": error_db, "folder": folder}
    return curves


def model_gain_errors(curve):
    """Control points of the transistors' window, with both gains less the transistors' best line."""
    window = curve["window"]
    points = [(v, t, m) for v, t, m in zip(curve["vc"], curve["transistor"], curve["model"])
              if window["low"] - 1e-9 <= v <= window["high"] + 1e-9]
    line = [window["slope"] * v + window["intercept"] for v, _, _ in points]
    return ([v for v, _, _ in points], [t - y for (_, t, _), y in zip(points, line)],
            [m - y for (_, _, m), y in zip(points, line)])


def log_interpolate(xs, ys, x):
    import numpy

    return float(numpy.exp(numpy.interp(math.log(x), numpy.log(xs), numpy.log(ys))))


def model_noise_data(run, corners):
    curves = {}
    for corner in corners:
        folder = bench_folder(run, "model", corner)
        path = os.path.join(folder, "model_noise.dat")
        frequency, density = (list(column) for column in read_table(path, ("frequency_hz", "vn_v_per_rthz")))
        increasing(path, frequency)
        if min(density) <= 0:
            raise MeasureError(f"{path}: a density that is not positive")
        if not frequency[0] <= MODEL_NOISE_HZ <= frequency[-1]:
            raise MeasureError(f"{path}: does not reach {MODEL_NOISE_HZ:g} Hz")
        vn_nv = log_figures(os.path.join(folder, "command.log"), ("vn_nv",))["vn_nv"]
        at_check = 1e9 * log_interpolate(frequency, density, MODEL_NOISE_HZ)
        if not math.isclose(at_check, vn_nv, rel_tol=1e-3):
            raise MeasureError(f"{folder}: model_noise.dat gives {at_check:g} nV/rtHz at 10 MHz, "
                               f"command.log gives vn_nv = {vn_nv:g}")
        curve = {"frequency": frequency, "density": density, "vn_nv": vn_nv, "folder": folder, "bench": None}

        # the noise bench's spectrum, for the corners that the run holds
        if os.path.isdir(os.path.join(run, "spec", "noise", corner)):
            curve["bench"] = noise_data(run, (corner,))[corner]
        curves[corner] = curve
    return curves


RECORDS_ERROR = ("vc_v", "mean_db", "sigma_db", "min_db", "max_db")
RECORDS_WINDOWS = ("sample", "range_db", "top_db", "largest_error_db")


def read_records_csv(path, names):
    """A csv of make records: its '# generated by' line, the names, then rows of numbers."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 2 or not lines[0].startswith("# generated by"):
        raise MeasureError(f"{path}: not a csv of make records")
    if lines[1].split(",") != list(names):
        raise MeasureError(f"{path}: columns {lines[1]!r} where {','.join(names)!r} were expected")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: expected {len(names)} fields, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def mismatch_data(records):
    path = os.path.join(records, "model_mismatch_error.csv")
    points = []
    for number, row in enumerate(read_records_csv(path, RECORDS_ERROR), 3):
        if not math.isfinite(row[0]):
            raise MeasureError(f"{path}:{number}: vc is not finite")

        # records writes NaN for every figure at control points outside the tt window
        figures = row[1:]
        if all(math.isnan(value) for value in figures):
            continue
        if not all(math.isfinite(value) for value in figures):
            raise MeasureError(f"{path}:{number}: a figure is not finite")
        if figures[1] < 0:
            raise MeasureError(f"{path}:{number}: sigma is negative")
        points.append(row)
    if len(points) < 3:
        raise MeasureError(f"{path}: fewer than three control points inside the window")
    vc = [row[0] for row in points]
    increasing(path, vc)
    windows_path = os.path.join(records, "model_mismatch_windows.csv")
    samples = read_records_csv(windows_path, RECORDS_WINDOWS)
    if not all(math.isfinite(value) for row in samples for value in row):
        raise MeasureError(f"{windows_path}: a figure is not finite")
    return {"vc": vc, "mean": [row[1] for row in points], "sigma": [row[2] for row in points],
            "low": [row[3] for row in points], "high": [row[4] for row in points], "samples": len(samples)}


def worst_corner(curves, key, largest):
    """The corner with the largest (or least) figure; the first listed wins a tie."""
    return sorted(curves, key=lambda corner: curves[corner][key], reverse=largest)[0]


# DRAWING

def new_figure(title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(9, 6), dpi=100)
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def finish(figure, path, label, view):
    from matplotlib import pyplot

    # a long footnote goes on two lines rather than off the edge
    footnote = "\n".join(textwrap.wrap(f"{label}; {view}", 150))
    lines = footnote.count("\n") + 1
    figure.text(0.01, 0.01, footnote, fontsize=8, color="0.3")
    figure.tight_layout(rect=(0, 0.03 * lines, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    pyplot.close(figure)

    # a 64-colour palette keeps each file near a quarter of its full-colour size
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)


def corner_colours(corners):
    palette = ["black", "tab:blue", "tab:red", "tab:green", "tab:orange"]
    return {corner: palette[index % len(palette)] for index, corner in enumerate(corners)}


def draw_gain(curves, path, label, view):
    figure, axes = new_figure("Gain against control voltage, dB-linear window and its ±1 dB band")
    colours = corner_colours(curves)
    for corner, curve in curves.items():
        window = curve["window"]
        colour = colours[corner]
        axes.plot(curve["vc"], curve["gain"], color=colour, linewidth=1.2,
                  label=f"{corner}: {window['span_db']:.1f} dB over {window['low']:+.2f} to {window['high']:+.2f} V")
        ends = [window["low"], window["high"]]
        line = [window["slope"] * v + window["intercept"] for v in ends]
        axes.plot(ends, line, color=colour, linestyle="--", linewidth=0.8)
        axes.fill_between(ends, [g - WINDOW_TOLERANCE_DB for g in line],
                          [g + WINDOW_TOLERANCE_DB for g in line], color=colour, alpha=0.08)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("gain at 1 MHz (dB)")
    axes.legend(loc="upper left", fontsize=8)
    finish(figure, path, label, view)


def draw_samples(curves, path, label, view):
    corner = next(iter(curves))
    samples = {name: curve for name, curve in curves.items() if name != corner}
    figure, axes = new_figure(f"Gain against control voltage at {corner}, nominal and {len(samples)} mismatch samples")
    for curve in samples.values():
        axes.plot(curve["vc"], curve["gain"], color="0.6", linewidth=0.7)
    worst = min(samples, key=lambda name: samples[name]["window"]["span_db"])
    axes.plot(samples[worst]["vc"], samples[worst]["gain"], color="tab:red", linewidth=1.2,
              label=f"least range, {worst}: {samples[worst]['window']['span_db']:.1f} dB within ±1 dB")
    nominal = curves[corner]
    axes.plot(nominal["vc"], nominal["gain"], color="black", linewidth=1.4,
              label=f"{corner} nominal: {nominal['window']['span_db']:.1f} dB within ±1 dB")
    axes.plot([], [], color="0.6", linewidth=0.7, label="mismatch samples")
    axes.axvspan(-0.40, 0.40, color="0.9", zorder=0)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("gain at 1 MHz (dB)")
    axes.legend(loc="upper left", fontsize=8)
    finish(figure, path, label, view)


def draw_gain_error(curves, path, label, view):
    figure, axes = new_figure("Gain minus the best line across each dB-linear window")
    colours = corner_colours(curves)
    for corner, curve in curves.items():
        window = curve["window"]
        inside = [(v, g) for v, g in zip(curve["vc"], curve["gain"])
                  if window["low"] - 1e-9 <= v <= window["high"] + 1e-9]
        axes.plot([v for v, _ in inside],
                  [g - (window["slope"] * v + window["intercept"]) for v, g in inside],
                  color=colours[corner], marker=".", markersize=4, linewidth=1.0,
                  label=f"{corner}: {window['slope']:.1f} dB/V")
    for bound in (-WINDOW_TOLERANCE_DB, WINDOW_TOLERANCE_DB):
        axes.axhline(bound, color="0.4", linestyle=":", linewidth=1.0)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("gain error (dB)")
    axes.set_ylim(-1.5, 1.5)
    axes.legend(loc="lower center", fontsize=8, ncol=3)
    finish(figure, path, label, view)


def draw_ac(curves, path, label, view):
    figure, axes = new_figure("AC response at maximum (vc = +0.4 V) and minimum (vc = -0.4 V) gain")
    colours = corner_colours(curves)
    for corner, curve in curves.items():
        colour = colours[corner]
        frequency, gain = curve["max_gain"]
        axes.semilogx(frequency, gain, color=colour, linewidth=1.2,
                      label=f"{corner}, maximum gain, -3 dB at {curve['bw_mhz']:.0f} MHz")
        frequency, gain = curve["min_gain"]
        axes.semilogx(frequency, gain, color=colour, linestyle="--", linewidth=1.2,
                      label=f"{corner}, minimum gain")
        axes.axvline(curve["bw_mhz"] * 1e6, color=colour, linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(loc="lower left", fontsize=8)
    finish(figure, path, label, view)


def draw_noise(curves, path, label, view):
    figure, axes = new_figure("Input-referred noise at maximum gain (vc = +0.4 V)")
    colours = corner_colours(curves)
    for corner, curve in curves.items():
        axes.semilogx(curve["frequency"], [1e9 * value for value in curve["density"]],
                      color=colours[corner], linewidth=1.2, label=corner)
    axes.axvline(10e6, color="0.4", linestyle=":", linewidth=1.0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/√Hz)")
    axes.set_ylim(bottom=0)
    axes.legend(loc="upper right", fontsize=8)
    finish(figure, path, label, view)


def draw_model_gain(curves, path, label, view):
    from matplotlib.lines import Line2D

    figure, axes = new_figure("Gain error, model against transistors: gain minus the transistors' best line")
    colours = corner_colours(curves)
    handles = []
    for corner, curve in curves.items():
        colour = colours[corner]
        vc, transistor, model = model_gain_errors(curve)
        axes.plot(vc, transistor, color=colour, linewidth=1.2)
        axes.plot(vc, model, color=colour, linestyle="--", linewidth=1.2)
        window = curve["window"]
        handles.append(Line2D([], [], color=colour, linewidth=1.2,
                              label=f"{corner}, window {window['low']:+.2f} to {window['high']:+.2f} V, "
                                    f"largest difference {curve['error_db']:.3f} dB"))
    handles.append(Line2D([], [], color="0.3", linewidth=1.2, label="transistors"))
    handles.append(Line2D([], [], color="0.3", linestyle="--", linewidth=1.2, label="model"))
    for bound in (-WINDOW_TOLERANCE_DB, WINDOW_TOLERANCE_DB):
        axes.axhline(bound, color="0.4", linestyle=":", linewidth=1.0)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("gain error over the transistors' dB-linear window (dB)")
    axes.set_ylim(-1.5, 1.5)
    axes.legend(handles=handles, loc="lower center", fontsize=8, ncol=2)
    finish(figure, path, label, view)


def draw_model_noise(curves, path, label, view):
    figure, axes = new_figure("Input-referred noise at maximum gain, model and noise bench")
    colours = corner_colours(curves)
    for corner, curve in curves.items():
        colour = colours[corner]
        axes.semilogx(curve["frequency"], [1e9 * value for value in curve["density"]], color=colour,
                      linestyle="--", linewidth=1.2,
                      label=f"{corner}, model, {curve['vn_nv']:.2f} nV/√Hz at 10 MHz")
        bench = curve["bench"]
        if bench:
            axes.semilogx(bench["frequency"], [1e9 * value for value in bench["density"]], color=colour,
                          linewidth=1.2, label=f"{corner}, noise bench")
    axes.axvline(MODEL_NOISE_HZ, color="0.4", linestyle=":", linewidth=1.0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/√Hz)")
    axes.set_ylim(bottom=0)
    axes.legend(loc="upper right", fontsize=8)
    finish(figure, path, label, view)


def draw_mismatch(data, path, label, view):
    figure, axes = new_figure(f"Model gain error over {data['samples']} mismatch samples at tt, "
                              "each from its own best line over the tt window")
    upper = [mean + 3 * sigma for mean, sigma in zip(data["mean"], data["sigma"])]
    lower = [mean - 3 * sigma for mean, sigma in zip(data["mean"], data["sigma"])]
    axes.fill_between(data["vc"], lower, upper, color="tab:blue", alpha=0.2, label="mean ± 3σ")
    axes.plot(data["vc"], data["mean"], color="tab:blue", linewidth=1.4, label="mean")
    axes.plot(data["vc"], data["low"], color="0.3", linestyle=":", linewidth=1.0, label="smallest and largest sample")
    axes.plot(data["vc"], data["high"], color="0.3", linestyle=":", linewidth=1.0)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("gain error (dB)")
    axes.legend(loc="best", fontsize=8)
    finish(figure, path, label, view)


STEP_BEFORE = 0.1e-6
STEP_AFTER = 0.5e-6


def draw_step(curves, path, label, view):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, panels = pyplot.subplots(1, 2, figsize=(9, 6), dpi=100, sharey=True)
    figure.suptitle("Output around the control steps, 50 MHz tone")
    colours = corner_colours(curves)
    for side, (panel, name) in enumerate(zip(panels, ("up, -0.4 to +0.4 V", "down, +0.4 to -0.4 V"))):
        for corner, curve in curves.items():
            start = curve["steps"][side]
            shown = [(1e9 * (t - start), 1e3 * v) for t, v in zip(curve["time"], curve["vout"])
                     if start - STEP_BEFORE <= t <= start + STEP_AFTER]
            panel.plot([t for t, _ in shown], [v for _, v in shown], color=colours[corner],
                       linewidth=0.6, alpha=0.8,
                       label=f"{corner}, settled in {curve['settle_ns'][side]:.0f} ns")
            panel.axvline(curve["settle_ns"][side], color=colours[corner], linestyle="--", linewidth=1.0)
        panel.set_title(f"Step {name}", fontsize=10)
        panel.set_xlabel("time from the step (ns)")
        panel.grid(True, alpha=0.3)
        panel.legend(loc="upper right", fontsize=8)
    panels[0].set_ylabel("differential output (mV)")
    finish(figure, path, label, view)


# COMMAND

PLOTS = ("gain_vs_vc", "gain_error", "gain_samples", "ac", "noise", "step", "model_gain", "model_noise")


def read_plot_data(run, name, corners):
    if name in ("gain_vs_vc", "gain_error"):
        return gain_data(run, corners)
    if name == "gain_samples":
        return samples_data(run)
    if name == "ac":
        curves = ac_data(run, corners)
        chosen = dict.fromkeys(["tt", worst_corner(curves, "bw_mhz", largest=False)])
        return {corner: curves[corner] for corner in chosen}
    if name == "noise":
        return noise_data(run, corners)
    if name == "model_gain":
        return model_gain_data(run, corners)
    if name == "model_noise":
        return model_noise_data(run, corners)
    curves = step_data(run, corners)
    chosen = dict.fromkeys(["tt", worst_corner(curves, "slowest_ns", largest=True)])
    return {corner: curves[corner] for corner in chosen}


DRAW = {"gain_vs_vc": draw_gain, "gain_error": draw_gain_error, "gain_samples": draw_samples, "ac": draw_ac, "noise": draw_noise,
        "step": draw_step, "model_gain": draw_model_gain, "model_noise": draw_model_noise}


def plot_view(name, curves):
    folders = [curve["folder"] for curve in curves.values()]
    if name == "model_gain":
        return f"{model_view(folders)}, against the transistors of the same netlist"
    if name == "model_noise":
        benches = [curve["bench"]["folder"] for curve in curves.values() if curve["bench"]]
        if benches:
            return f"dashed: {model_view(folders)}; solid: noise bench, {run_view(benches)}"
        return model_view(folders)
    return run_view(folders)


def make_plots(run, out, label, names=PLOTS, corners=CORNERS):
    """Read every plot's records first, so that a bad record leaves no plot half made."""
    if "tt" not in corners:
        raise MeasureError("the plots need the tt corner")
    data = {}
    errors = []
    for name in names:
        try:
            data[name] = read_plot_data(run, name, corners)
        except MeasureError as error:
            errors.append(f"{name}: {error}")
    if errors:
        raise MeasureError("\n".join(errors))
    os.makedirs(out, exist_ok=True)
    written = []
    for name in names:
        curves = data[name]
        path = os.path.join(out, f"{name}.png")
        DRAW[name](curves, path, label, plot_view(name, curves))
        written.append(path)
    return written


def make_records_plot(records, out, label):
    data = mismatch_data(records)
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, "mismatch.png")
    draw_mismatch(data, path, label, "model at tt with mismatch samples")
    return [path]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="borvga.plots")
    parser.add_argument("run", help="signoff's folder of the run, holding spec/BENCH/CORNER, "
                                    "or with --records the folder of make records")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--label", required=True, help="the run, as the plots name it")
    parser.add_argument("--only", nargs="+", choices=PLOTS)
    parser.add_argument("--corners", help="corners, with commas between them")
    parser.add_argument("--records", action="store_true",
                        help="draw mismatch.png from the records of make records instead of a run's plots")
    args = parser.parse_args(argv)
    if args.records and (args.only or args.corners):
        parser.error("--only and --corners go with a run's plots, not with --records")
    try:
        if args.records:
            written = make_records_plot(args.run, args.out, args.label)
        else:
            corners = tuple(args.corners.split(",")) if args.corners else CORNERS
            written = make_plots(args.run, args.out, args.label, args.only or PLOTS, corners)
    except MeasureError as error:
        print(f"borvga.plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
