"""The gain law's shape and placement, chosen with the model on each corner's own block fits."""

import argparse
import itertools
import os
import sys

import numpy

from borvga.measure import MeasureError, linear_window
from borvga.model import FIT_FILE, Model, core_gain

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
VC = numpy.round(numpy.arange(-0.40, 0.40 + 0.005, 0.01), 10)
FULL_SCALE_V = 0.40

# LIMITS OF X
# The bottom limit cuts the square term at x = -0.97; x(-0.40 V) keeps 0.04 above it. The
# output limit stops iexp at 5.5 I0, where 1 + x + x^2/2 = 2.75.
FLOOR_X = -0.93
KNEE_X = 1.121

# The samples' x-scale spread, as the ends of 20 samples: 2 sigma of the row's 2 %
SCALE_SIGMA = 0.02
SPREAD = (1 - 2 * SCALE_SIGMA, 1.0, 1 + 2 * SCALE_SIGMA)

# SEARCH GRID
GRID = {
    "s": numpy.round(numpy.arange(0.70, 1.0001, 0.025), 4),
    "b": numpy.round(numpy.arange(0.0, 0.2001, 0.025), 4),
    "c": numpy.round(numpy.arange(-0.05, 0.3001, 0.025), 4),
    "x0": numpy.round(numpy.arange(-0.05, 0.1501, 0.025), 4),
}
TOP_TARGET_DB = 24.0
RANGE_TARGET_DB = 33.0
SAMPLE_TARGET_DB = 31.0
FINE_TARGET_DB = 35.0
EXPONENT_STEPS = (1.1, 1.2)
# A degenerated pair's cubic goes as (vc/Vov)^2, and Vov runs from 0.82 to 1.28 of tt over the
# corners, so the built c can land at 0.6 to 1.5 of its design at any corner
CUBIC_DRIFT = (0.6, 1.5)
# laws whose nominal range falls under this at any corner are passed over
PRUNE_DB = 31.0


# THE SHAPED CONVERTER

def shaped_x(vc, s, b, c, x0, scale=1.0):
    """x = s k (u + b u^2 + c u^3) + x0 with u = vc / 0.40 V and k the corner's scale."""
    u = numpy.asarray(vc) / FULL_SCALE_V
    return s * scale * (u + b * u ** 2 + c * u ** 3) + x0


def gain_of_x(model, x, exponent=1.0):
    """Gain in dB through the corner's squarers and core for a converter that gives x.

    exponent scales the core's law about its gain at the largest tail, which is the core's p
    made that much higher at every tail current with the top held.
    """
    k1_iin = 2 * model.i0 * x
    k2_iin = float(model.converter["k2_over_k1"]) * k1_iin
    iexp = model.iexp_of(k1_iin, k2_iin)
    if numpy.min(iexp) <= 0:
        raise MeasureError("iexp is not positive")
    gain = core_gain(model.law, model.itail_of(iexp))
    return gain[-1] + exponent * (gain - gain[-1]) if exponent != 1.0 else gain


# WINDOW

def fast_window(vc, gain, tolerance_db, top_db=20.0):
    """measure.linear_window over points already inside the control range, in numpy.

    Returns (span_db, top_db) of the widest window within tolerance of its own line among
    those that reach top_db, or the widest overall where none does.
    """
    x = numpy.asarray(vc, dtype=float)
    y = numpy.asarray(gain, dtype=float)
    count = len(x)
    if count < 3 or len(y) != count:
        raise MeasureError("fewer than three points, or records of unequal length")

    # every window from point i to point j, as sums over its points
    def sums(values):
        running = numpy.concatenate(([0.0], numpy.cumsum(values)))
        return running[None, 1:] - running[:-1, None]
    index = numpy.arange(count)
    # windows that end before they start count as one point; they are never chosen
    n = numpy.maximum(index[None, :] - index[:, None] + 1, 1).astype(float)
    sx, sy, sxx, sxy = sums(x), sums(y), sums(x * x), sums(x * y)
    # a window of one point has no line; its slope is set to 0 and the window is never chosen
    denominator = n * sxx - sx * sx
    single = n < 2
    slope = numpy.where(single, 0.0, n * sxy - sx * sy) / numpy.where(single, 1.0, denominator)
    intercept = (sy - slope * sx) / n
    deviation = numpy.abs(y[None, None, :] - slope[:, :, None] * x[None, None, :] - intercept[:, :, None])
    inside = (index[None, None, :] >= index[:, None, None]) & (index[None, None, :] <= index[None, :, None])
    worst = numpy.max(numpy.where(inside, deviation, 0.0), axis=2)
    top = numpy.max(numpy.where(inside, y[None, None, :], -numpy.inf), axis=2)
    span = slope * (x[None, :] - x[:, None])
    good = (index[None, :] > index[:, None]) & (worst <= tolerance_db)
    if not numpy.any(good):
        raise MeasureError("no window within tolerance")
    reaching = good & (top >= top_db)
    chosen = reaching if numpy.any(reaching) else good
    best_span = numpy.max(span[chosen])
    best_top = numpy.max(top[chosen & (span == best_span)])
    return float(best_span), float(best_top)


# ONE LAW AT EVERY CORNER

def corner_scales(models):
    """Each corner's x-scale against tt's, from the fitted converters and I0."""
    scale = {name: float(model.converter["slope"]) / (2 * model.i0) for name, model in models.items()}
    return {name: value / scale["tt"] for name, value in scale.items()}


def corner_law(law, name, drift=None, offsets=None):
    """The law at one corner: c times the corner's drift factor, then the corner's own offsets
    of b and c added."""
    s, b, c, x0 = law
    even, cubic = (offsets or {}).get(name, (0.0, 0.0))
    return s, b + even, c * (drift or {}).get(name, 1.0) + cubic, x0


def built_offsets(models):
    """Each corner's fitted b and c of the built converter less tt's: {corner: (db, dc)}."""
    if "tt" not in models:
        raise MeasureError("the converter's drift is read against tt, which has no fit")
    shapes = {name: fit_shape(model) for name, model in models.items()}
    _, b_tt, c_tt, _ = shapes["tt"]
    return {name: (b - b_tt, c - c_tt) for name, (_, b, c, _) in shapes.items()}


def x_ends(law, scales, drift=None, offsets=None):
    """x at vc = -0.40 and +0.40 V at every corner and at both ends of the samples' spread."""
    ends = {}
    for name, scale in scales.items():
        s, b, cubic, x0 = corner_law(law, name, drift, offsets)
        for spread in SPREAD:
            low, high = shaped_x(numpy.array([-0.40, 0.40]), s, b, cubic, x0, scale * spread)
            ends[name, spread] = (float(low), float(high))
    return ends


def inside_limits(ends):
    return all(low >= FLOOR_X and high <= KNEE_X for low, high in ends.values())


def evaluate(law, models, scales, drift=None, exponent=1.0, spreads=SPREAD, offsets=None):
    """The ±1 dB range and top of a law at every corner and spread: {(corner, spread): (range, top)}."""
    figures = {}
    for name, model in models.items():
        s, b, cubic, x0 = corner_law(law, name, drift, offsets)
        for spread in spreads:
            gain = gain_of_x(model, shaped_x(VC, s, b, cubic, x0, scales[name] * spread), exponent)
            figures[name, spread] = fast_window(VC, gain, 1.0)
    return figures


def fine_range(law, model, scale=1.0):
    s, b, c, x0 = law
    return fast_window(VC, gain_of_x(model, shaped_x(VC, s, b, c, x0, scale)), 0.5)[0]


def search(models, drift=None, offsets=None):
    """Every law of the grid inside the limits whose nominal range keeps PRUNE_DB at every
    corner, with its worst range and top over the corners and the spread, and tt's fine range."""
    scales = corner_scales(models)
    order = sorted(models, key=lambda name: scales[name])
    results = []
    for law in itertools.product(GRID["s"], GRID["b"], GRID["c"], GRID["x0"]):
        law = tuple(float(value) for value in law)
        if not inside_limits(x_ends(law, scales, drift, offsets)):
            continue
        try:
            # the corners of the smallest scale first, which lose range first
            if any(evaluate(law, {name: models[name]}, scales, drift, spreads=(1.0,), offsets=offsets)[name, 1.0][0]
                   < PRUNE_DB for name in order):
                continue
            figures = evaluate(law, models, scales, drift, offsets=offsets)
        except MeasureError:
            continue
        worst_range = min(value[0] for value in figures.values())
        worst_top = min(value[1] for value in figures.values())
        nominal = [value for (name, spread), value in figures.items() if spread == 1.0]
        results.append({"law": law, "range_db": worst_range, "top_db": worst_top,
                        "nominal_range_db": min(value[0] for value in nominal),
                        "nominal_top_db": min(value[1] for value in nominal),
                        "fine_tt_db": fine_range(law, models["tt"]),
                        "drift": drifted(law, models, scales)})
    if not results:
        raise MeasureError("no law of the grid stays inside the limits at every corner")
    return results


def drifted(law, models, scales):
    """Worst range and top over the corners with c at each end of CUBIC_DRIFT, or None where
    the drift takes x past a limit at any corner."""
    drifts = [{name: factor for name in models} for factor in CUBIC_DRIFT]
    if not all(inside_limits(x_ends(law, scales, drift)) for drift in drifts):
        return None
    worst = []
    for drift in drifts:
        try:
            figures = evaluate(law, models, scales, drift, spreads=(1.0,))
        except MeasureError:
            return None
        worst.append((min(value[0] for value in figures.values()), min(value[1] for value in figures.values())))
    return min(value[0] for value in worst), min(value[1] for value in worst)


def choose_robust(results):
    """choose's widest worst-corner law among those whose x stays inside the limits when c
    drifts; None where no law of the grid does."""
    held = [result for result in results if result["drift"] is not None]
    topped = [result for result in held if result["top_db"] >= TOP_TARGET_DB] or held
    if not topped:
        return None
    return max(topped, key=lambda result: (result["range_db"], result["top_db"]))


def choose_built(results):
    """The law with the widest worst-corner range at nominal x-scale among those that keep
    SAMPLE_TARGET_DB at the ends of the spread, since the corners' targets are nominal and the
    samples' a dB lower; None where no law keeps it."""
    kept = [result for result in results if result["range_db"] >= SAMPLE_TARGET_DB]
    if not kept:
        return None
    return max(kept, key=lambda result: (result["nominal_range_db"], result["nominal_top_db"]))


def choose(results):
    """The law with the widest worst-corner range among those that keep the top target, and the
    law with the widest fine range at tt among those that keep the specification's 30 and 20 dB
    at every corner and over the spread."""
    topped = [result for result in results if result["top_db"] >= TOP_TARGET_DB] or results
    best = max(topped, key=lambda result: (result["range_db"], result["top_db"]))
    kept = [result for result in results if result["range_db"] >= 30.0 and result["top_db"] >= 20.0] or results
    stretch = max(kept, key=lambda result: (result["fine_tt_db"], result["range_db"]))
    return best, stretch


# RECORD

def load_models(folder):
    models = {}
    for name in CORNERS:
        models[name] = Model.load(os.path.join(folder, name, FIT_FILE))
    return models


def exact_figures(law, model, scale, exponent=1.0):
    """The range, top and window of measure.linear_window, which the gain sweep's rows use."""
    s, b, c, x0 = law
    gain = gain_of_x(model, shaped_x(VC, s, b, c, x0, scale), exponent)
    return linear_window(list(VC), list(gain), tolerance_db=1.0), linear_window(list(VC), list(gain), tolerance_db=0.5)


def law_table(title, law, models, scales, drift=None, offsets=None):
    s, b, c, x0 = law
    lines = [title, "", f"s = {s:.3f}, b = {b:.3f}, c = {c:.3f}, x0 = {x0:+.3f}.", "",
             "=========  ========  ========  ========  ========  ========  ========",
             "corner     x(-0.40)  x(+0.40)  range dB  top dB    +-0.5 dB  worst of",
             "                                                            spread dB",
             "=========  ========  ========  ========  ========  ========  ========"]
    ends = x_ends(law, scales, drift, offsets)
    for name, model in models.items():
        coarse, fine = exact_figures(corner_law(law, name, drift, offsets), model, scales[name])
        spread = min(evaluate(law, {name: model}, scales, drift, offsets=offsets).values())[0]
        low, high = ends[name, 1.0]
        lines.append(f"{name:<9}  {low:+8.3f}  {high:+8.3f}  {coarse['span_db']:8.2f}  {coarse['top_db']:8.2f}  "
                     f"{fine['span_db']:8.2f}  {spread:8.2f}")
    lines.append(lines[4])
    return lines


def fit_shape(model):
    """s, b, c and x0 of the built converter's x over the window, from the model's own fit."""
    x = model.k1_iin(VC) / (2 * model.i0)
    u = VC / FULL_SCALE_V
    basis = numpy.vstack([u, u ** 2, u ** 3, numpy.ones_like(u)]).T
    (linear, square, cube, x0), *_ = numpy.linalg.lstsq(basis, x, rcond=None)
    if linear <= 0:
        raise MeasureError("the converter's x does not rise with vc")
    return float(linear), float(square / linear), float(cube / linear), float(x0)


def built_table(models):
    lines = ["=========  ======  ======  ======  ========  ========  ========  ========  ========  ========",
             "corner     s       b       c       x0        x(-0.40)  x(+0.40)  range dB  top dB    +-0.5 dB",
             "=========  ======  ======  ======  ========  ========  ========  ========  ========  ========"]
    for name, model in models.items():
        s, b, c, x0 = fit_shape(model)
        low, high = model.k1_iin(numpy.array([-0.40, 0.40])) / (2 * model.i0)
        gain = model.gain_db(VC)
        coarse = linear_window(list(VC), list(gain), tolerance_db=1.0)
        fine = linear_window(list(VC), list(gain), tolerance_db=0.5)
        lines.append(f"{name:<9}  {s:6.3f}  {b:+6.3f}  {c:+6.3f}  {x0:+8.3f}  {low:+8.3f}  {high:+8.3f}  "
                     f"{coarse['span_db']:8.2f}  {coarse['top_db']:8.2f}  {fine['span_db']:8.2f}")
    lines.append(lines[0])
    return lines


def exponent_lines(law, models, scales):
    worst = min(models, key=lambda name: evaluate(law, {name: models[name]}, scales)[name, 1.0][0])
    lines = []
    for exponent in EXPONENT_STEPS:
        span, top = evaluate(law, {worst: models[worst]}, scales, exponent=exponent, spreads=(1.0,))[worst, 1.0]
        lines.append(f"- {worst}, p times {exponent:g}: {span:.2f} dB within ±1 dB, top {top:.2f} dB.")
    return lines


def record(models, label, drift=None):
    scales = corner_scales(models)
    results = search(models, drift)
    best, stretch = choose(results)
    lines = [".. Generated by make law (borvga/law.py) from the run named below; do not edit.", "",
             f"Run: {label}. Model fits at each corner from the generator on its schematic and vga_core extracted.", "",
             f"Laws searched: {len(results)} inside the limits, x(-0.40 V) >= {FLOOR_X} and "
             f"x(+0.40 V) <= {KNEE_X}, at every corner and at x-scales of "
             f"{SPREAD[0]:.2f} and {SPREAD[-1]:.2f} of nominal.", ""]
    lines += law_table("Widest worst-corner range", best["law"], models, scales, drift) + [""]
    lines += law_table("Widest ±0.5 dB range at tt", stretch["law"], models, scales, drift) + [""]
    robust = choose_robust(results)
    if robust is None:
        lines += ["No law of the grid stays inside the limits with c at "
                  f"{CUBIC_DRIFT[0]:g} and {CUBIC_DRIFT[1]:g} of its design.", ""]
    else:
        lines += law_table("Widest worst-corner range that keeps x inside the limits when c drifts", robust["law"], models, scales, drift)
        lines += ["", f"With c at {CUBIC_DRIFT[0]:g} or {CUBIC_DRIFT[1]:g} of its design at every corner, x stays "
                  f"inside the limits over the spread, and the worst corner keeps {robust['drift'][0]:.2f} dB "
                  f"within ±1 dB and a top of {robust['drift'][1]:.2f} dB.", ""]
    offsets = built_offsets(models)
    built = choose_built(search(models, offsets=offsets))
    drift_text = ", ".join(f"{name} {even:+.3f} and {cubic:+.3f}" for name, (even, cubic) in offsets.items()
                           if name != "tt")
    if built is None:
        lines += [f"With the converter's own drift ({drift_text} in b and c against tt), no law of the grid "
                  f"keeps {SAMPLE_TARGET_DB:g} dB at every corner over the spread.", ""]
    else:
        lines += law_table("Widest worst-corner range with the converter's own drift over the corners", built["law"],
                           models, scales, offsets=offsets)
        lines += ["", "Here each corner's b and c are the design's plus that corner's built b and c less tt's "
                  f"({drift_text}). Of the laws that keep {SAMPLE_TARGET_DB:g} dB at every corner over the "
                  "spread, this one has the widest worst-corner range at nominal scale, and it is the law to build.",
                  ""]
    lines += ["The converter as built, through the same model (its fitted shape, x at the window's ends,",
              "and the model's ranges and top):", ""]
    lines += built_table(models) + [""]
    lines += ["Core exponent raised at the worst corner, widest worst-corner law:", ""]
    lines += exponent_lines(best["law"], models, scales) + [""]
    return "\n".join(lines), best, stretch


def main(argv=None):
    parser = argparse.ArgumentParser(prog="borvga.law")
    parser.add_argument("folder", help="the model bench's run folder with one folder a corner")
    parser.add_argument("output", help="the record to write")
    parser.add_argument("--label", required=True, help="the run that made the fits")
    args = parser.parse_args(argv)
    try:
        text, _, _ = record(load_models(args.folder), args.label)
    except MeasureError as error:
        print(f"borvga.law: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
