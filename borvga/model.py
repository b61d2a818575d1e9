"""Model of the gain law and noise of borvga, fitted to block simulations at one corner."""

import argparse
import json
import math
import os
import sys

import numpy

from borvga import core_law
from borvga.measure import MeasureError, between, linear_window, read_columns
from borvga.spice import deck_body, run_deck, signoff_paths, spiceinit

SWEEP_STEP = 0.01
FIT_RANGE = (-0.405, 0.405)
CONVERTER_DEGREE = 5
SQUARER_DEGREE = 3
CORE_POINTS = 30
FIT_FILE = "model_fit.json"
TOP_MARGIN = 1.25


# SIMULATION

def probe_pins(text, instance, nets):
    """Subcircuit text with a 0 V source between each named net and one pin of an instance.

    The source vprobe_INSTANCE_NET runs from the net to the pin, so its current is the
    current that flows into the instance at that pin.
    """
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} instances named {instance}")
    fields = lines[found[0]].split()
    added = []
    for net in nets:
        places = [k for k in range(1, len(fields) - 1) if fields[k] == net and "=" not in fields[k]]
        if len(places) != 1:
            raise MeasureError(f"{instance} has {len(places)} pins on net {net}")
        pin = f"{net}_at_{instance.lower()}"
        fields[places[0]] = pin
        added.append(f"vprobe_{instance.lower()}_{net} {net} {pin} 0")
    lines[found[0]] = " ".join(fields)
    end = max((k for k, line in enumerate(lines) if line.lower().startswith(".ends")), default=None)
    if end is None or end < found[0]:
        raise MeasureError(f"no .ends after {instance}")
    lines[end:end] = added
    return "\n".join(lines) + "\n"


def read_deck(path):
    with open(path) as handle:
        return deck_body(handle.read())


# GENERATOR IN PLACE

GENERATOR_PROBES = (("circuits/expgen.spice", "Xsq1", ("ik1", "ik2", "i0", "iexp")),
                    ("circuits/expgen.spice", "Xsq2", ("i01",)),
                    ("circuits/expgen.spice", "Xconv", ("ix0",)),
                    ("circuits/borvga.spice", "Xcore", ("itail", "idump")))
GENERATOR_VECTORS = ("xdut.xgen.vprobe_xsq1_ik1", "xdut.xgen.vprobe_xsq1_ik2", "xdut.xgen.vprobe_xsq1_i0",
                     "xdut.xgen.vprobe_xsq1_iexp", "xdut.xgen.vprobe_xsq2_i01", "xdut.xgen.vprobe_xconv_ix0",
                     "xdut.vprobe_xcore_itail", "xdut.vprobe_xcore_idump")
GENERATOR_COLUMNS = ("ik1", "ik2", "i0", "iexp", "i01", "ix0", "itail", "idump")


def simulate_generator(folder, header, netlist_path):
    """The block currents of the generator at every control point, from the amplifier in place."""
    texts = {}
    for path, instance, nets in GENERATOR_PROBES:
        with open(path) as handle:
            texts.setdefault(path, handle.read())
        texts[path] = probe_pins(texts[path], instance, nets)
    for path, text in texts.items():
        with open(os.path.join(folder, "probed_" + os.path.basename(path)), "w") as handle:
            handle.write(text)
    body = read_deck("benches/model/generator.sp")
    for path in texts:
        body = body.replace(f".include {path}", f".include probed_{os.path.basename(path)}")
    vectors = " ".join(f"i(v.{name})" for name in GENERATOR_VECTORS)
    body = body.replace("PROBES", vectors)
    text = f"borvga model, generator in place\n.include {header}\n.include {netlist_path}\n{body}.end\n"
    run_deck(folder, "generator", text)
    rows = read_columns(os.path.join(folder, "generator.dat"), 2 * (len(GENERATOR_VECTORS) + 1))
    record = {"vc": numpy.array([row[1] for row in rows])}
    for k, name in enumerate(GENERATOR_COLUMNS):
        record[name] = numpy.array([row[2 * k + 3] for row in rows])
    check_sweep(record["vc"])
    return record


def check_sweep(vc):
    expected = numpy.arange(-0.5, 0.5 + SWEEP_STEP / 2, SWEEP_STEP)
    if len(vc) != len(expected) or numpy.max(numpy.abs(vc - expected)) > 1e-9:
        raise MeasureError("the control sweep is not -0.5 to +0.5 V in 10 mV steps")


# TRANSISTOR GAIN

def simulate_gain(folder, header, netlist_path):
    """The whole amplifier's gain against vc, from two DC sweeps 2 mV apart at the input."""
    body = read_deck("benches/model/sweep.sp")
    run_deck(folder, "sweep", f"borvga model, transistor gain sweep\n.include {header}\n.include {netlist_path}\n{body}.end\n")
    # the deck sweeps downwards
    rows = sorted(read_columns(os.path.join(folder, "sweep_gain.dat"), 2))
    vc = numpy.array([row[0] for row in rows])
    check_sweep(vc)
    return vc, numpy.array([row[1] for row in rows])


# BLOCK FITS

def fit_window(vc):
    return (vc >= FIT_RANGE[0]) & (vc <= FIT_RANGE[1])


def fit_converter(vc, ik1, ik2):
    """Both outputs of vi_conv as polynomials in vc; the slope, K2/K1 and the departure from a line."""
    inside = fit_window(vc)
    k1 = numpy.polyfit(vc[inside], ik1[inside], CONVERTER_DEGREE)
    k2 = numpy.polyfit(vc[inside], ik2[inside], CONVERTER_DEGREE)
    line1 = numpy.polyfit(vc[inside], ik1[inside], 1)
    line2 = numpy.polyfit(vc[inside], ik2[inside], 1)
    if line1[0] <= 0:
        raise MeasureError("the converter's K1 output does not rise with vc")
    full_scale = 0.4 * line1[0]
    departure = numpy.max(numpy.abs(ik1[inside] - numpy.polyval(line1, vc[inside]))) / full_scale
    residual = numpy.max(numpy.abs(ik1[inside] - numpy.polyval(k1, vc[inside]))) / full_scale
    return {"k1": k1, "k2": k2, "slope": line1[0], "offset": line1[1], "k2_over_k1": line2[0] / line1[0],
            "departure_pct": 100 * departure, "residual_pct": 100 * residual}


def fit_cur_squarer(ik1, ik2, i0, iexp, inside):
    """iexp = 2 I0 (a0 + a2 u^2 + a3 u^3 + a4 u^4) + a1 K1 Iin with u = K2 Iin / (4 I0).

    The ideal Bult-Wallinga squarer with its K1 sum has a0 = a1 = a2 = 1 and a3 = a4 = 0.
    The higher terms carry its compression where one loop device nears the end of its range.
    """
    u = ik2 / (4 * i0)
    x = ik1 / (2 * i0)
    basis = numpy.vstack([numpy.ones_like(u), x, u ** 2, u ** 3, u ** 4]).T
    coefficients, *_ = numpy.linalg.lstsq(basis[inside], iexp[inside] / (2 * i0), rcond=None)
    fitted = 2 * i0 * (basis @ coefficients)
    residual = numpy.max(numpy.abs(fitted[inside] / iexp[inside] - 1))
    return {"a": coefficients, "residual_pct": 100 * residual}


def fit_squarer(iexp, itail, i0, i01, inside):
    """itail = iexp^2 / (8 I01) exp(g(z)) with z = ln(iexp / 2 I0) and g a cubic.

    The ideal translinear squarer has g = 0. I01 is the divider's output at vc = 0, and
    its drift with the squarer's pin voltage lands in g.
    """
    if numpy.min(iexp) <= 0 or numpy.min(itail) <= 0:
        raise MeasureError("the generator record holds a current that is not positive")
    z = numpy.log(iexp / (2 * i0))
    departure = numpy.log(itail * 8 * i01 / iexp ** 2)
    polynomial = numpy.polyfit(z[inside], departure[inside], SQUARER_DEGREE)
    residual = numpy.max(numpy.abs(numpy.exp(departure[inside] - numpy.polyval(polynomial, z[inside])) - 1))
    return {"g": polynomial, "residual_pct": 100 * residual}


# MODEL

def core_gain(law, itail):
    """The core's measured law at each tail current, in dB."""
    return numpy.array([core_law.core_gain_db(law, float(current)) for current in numpy.atleast_1d(itail)])


def bandwidth(law):
    """-3 dB frequency of the core's three poles at the top of its grid."""
    poles = [law[name][-1] for name in ("pole_first_hz", "pole_second_hz", "pole_follower_hz")]
    frequencies = numpy.geomspace(1e6, 1e10, 4001)
    magnitude = numpy.ones_like(frequencies)
    for pole in poles:
        magnitude = magnitude / numpy.sqrt(1 + (frequencies / pole) ** 2)
    below = numpy.nonzero(magnitude < 10 ** (-3 / 20))[0]
    if len(below) == 0:
        raise MeasureError("the core's poles give no -3 dB point below 10 GHz")
    return float(frequencies[below[0]])


class Model:
    """The generator's equations with the fitted block parameters, into the core's measured law."""

    def __init__(self, record, law):
        vc = record["vc"]
        inside = fit_window(vc)
        middle = int(numpy.argmin(numpy.abs(vc)))
        self.i0 = float(record["i0"][middle])
        self.i01 = float(record["i01"][middle])
        self.ix0 = float(record["ix0"][middle])
        if min(self.i0, self.i01) <= 0 or self.ix0 < 0:
            raise MeasureError("I0 or I01 is not positive, or ix0 is negative")
        self.converter = fit_converter(vc, record["ik1"], record["ik2"])
        self.cur_squarer = fit_cur_squarer(record["ik1"], record["ik2"], self.i0, record["iexp"], inside)
        self.squarer = fit_squarer(record["iexp"], record["itail"], self.i0, self.i01, inside)
        self.law = law

    # vi_conv, with ix0 ahead of both ratios
    def k1_iin(self, vc):
        return numpy.polyval(self.converter["k1"], vc)

    def k2_iin(self, vc):
        return numpy.polyval(self.converter["k2"], vc)

    def x_shift(self):
        return self.converter["offset"] / (2 * self.i0)

    # cur_squarer
    def iexp_of(self, k1_iin, k2_iin):
        u = k2_iin / (4 * self.i0)
        a0, a1, a2, a3, a4 = self.cur_squarer["a"]
        return 2 * self.i0 * (a0 + a2 * u ** 2 + a3 * u ** 3 + a4 * u ** 4) + a1 * k1_iin

    def iexp(self, vc):
        return self.iexp_of(self.k1_iin(vc), self.k2_iin(vc))

    # squarer
    def itail_of(self, iexp):
        z = numpy.log(iexp / (2 * self.i0))
        return iexp ** 2 / (8 * self.i01) * numpy.exp(numpy.polyval(self.squarer["g"], z))

    def itail(self, vc):
        return self.itail_of(self.iexp(vc))

    # vga_core
    def gain_db(self, vc):
        return core_gain(self.law, self.itail(vc))

    # SAVED FIT
    def save(self, path):
        fit = {"i0": self.i0, "i01": self.i01, "ix0": self.ix0,
               "converter": {key: numpy.asarray(value).tolist() for key, value in self.converter.items()},
               "cur_squarer": {key: numpy.asarray(value).tolist() for key, value in self.cur_squarer.items()},
               "squarer": {key: numpy.asarray(value).tolist() for key, value in self.squarer.items()},
               "law": self.law}
        with open(path, "w") as handle:
            json.dump(fit, handle)

    @classmethod
    def load(cls, path):
        """A model from the fit that a model run saved, without its simulations."""
        try:
            with open(path) as handle:
                fit = json.load(handle)
        except OSError as error:
            raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
        except ValueError as error:
            raise MeasureError(f"{path}: not a saved fit ({error})") from None
        model = cls.__new__(cls)
        try:
            model.i0, model.i01, model.ix0 = (float(fit[key]) for key in ("i0", "i01", "ix0"))
            model.converter = {key: numpy.asarray(value) for key, value in fit["converter"].items()}
            model.cur_squarer = {"a": numpy.asarray(fit["cur_squarer"]["a"], dtype=float)}
            model.squarer = {"g": numpy.asarray(fit["squarer"]["g"], dtype=float)}
            model.law = fit["law"]
            float(model.converter["slope"]), float(model.converter["k2_over_k1"])
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"{path}: saved fit lacks {error}") from None
        if len(model.cur_squarer["a"]) != 5 or min(model.i0, model.i01) <= 0:
            raise MeasureError(f"{path}: saved fit is not a model's")
        return model


# ERROR SPLIT

def line_deviation(vc, level_db, low, high):
    """Largest deviation from the least-squares line over low <= vc <= high, and the deviations."""
    inside = between(vc, low, high)
    if numpy.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three points in the window")
    line = numpy.polyfit(vc[inside], level_db[inside], 1)
    deviation = level_db[inside] - numpy.polyval(line, vc[inside])
    return float(numpy.max(numpy.abs(deviation))), deviation


def power_law(law, low_current, high_current):
    """Exponent p of the best power law gain ~ itail^p between two tail currents."""
    currents = numpy.geomspace(low_current, high_current, 41)
    gains = core_gain(law, currents)
    slope, _ = numpy.polyfit(20 * numpy.log10(currents), gains, 1)
    return float(slope)


def error_split(model, vc, low, high):
    """Taylor truncation, gm-law departure and their balance over the window, in dB.

    Taylor: the generator as fitted, through ideal gm cells (gain ~ itail^p with the core's
    best exponent p), against an exponential of the same slope. gm law: the core's measured
    law on an ideal exponential across the same tail range. The balance is what is left of
    the two deviations added. The series alone, (1 + x + x^2/2)^2 on the converter's straight
    line, is reported beside them, so that the squarers' own departures can be read off.
    """
    inside = between(vc, low, high)
    window = vc[inside]
    tail = model.itail(window)
    exponent = power_law(model.law, float(numpy.min(tail)), float(numpy.max(tail)))
    taylor_db, taylor_deviation = line_deviation(window, exponent * 20 * numpy.log10(tail), low, high)

    x_line = (model.converter["slope"] * window + model.converter["offset"]) / (2 * model.i0)
    series = 1 + x_line + x_line ** 2 / 2
    if numpy.min(series) <= 0:
        raise MeasureError("the series passes through zero inside the window")
    series_db, _ = line_deviation(window, exponent * 40 * numpy.log10(series), low, high)

    ends = numpy.log(tail[[0, -1]])
    ideal_tail = numpy.exp(ends[0] + (ends[1] - ends[0]) * (window - window[0]) / (window[-1] - window[0]))
    law_db, law_deviation = line_deviation(window, core_gain(model.law, ideal_tail), low, high)

    balance_db = float(numpy.max(numpy.abs(taylor_deviation + law_deviation)))
    return {"split_taylor_db": taylor_db, "split_gm_law_db": law_db, "split_balance_db": balance_db,
            "taylor_series_db": series_db, "core_exponent": exponent}


# RECORDS

CONTROL_RANGE = (-0.40, 0.40)
CURVE_POINTS = 1001
NOISE_CHECK_HZ = 10e6


def write_table(path, header, columns):
    with open(path, "w") as handle:
        handle.write("# " + " ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.8g}" for value in row) + "\n")


def is_sample(header):
    """A mismatch sample: signoff's header then loads the kit's mismatch corners."""
    with open(header) as handle:
        return "_mismatch" in handle.read()


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def dump_law(record):
    """The squarer's tail plus dump as a quadratic in the tail current, over the control range."""
    inside = between(record["vc"], *CONTROL_RANGE)
    tail = record["itail"][inside]
    total = tail + record["idump"][inside]
    s2, s1, s0 = numpy.polyfit(tail, total, 2)
    return float(s0), float(s1), float(s2)


def core_currents(record, law):
    """Tail currents for the core's law, spanning the generator's range with a little margin.

    Near the top of the range the dump runs down to a fraction of a microampere, and dry in
    some mismatch samples, where the core's bench holds it at its floor. The top has 25 % of
    margin: the fitted generator law runs above the measured tail near the output limit (3.4 %
    in one of the 20 samples at tt), and the law's search (borvga/law.py) places the top of the
    window up to the output limit's knee, about 12 % above the tail at vc = +0.40 V at tt.
    """
    inside = between(record["vc"], *CONTROL_RANGE)
    tail = record["itail"][inside]
    if numpy.min(tail) <= 0:
        raise MeasureError("the tail current is not positive inside the control range")
    return list(numpy.geomspace(0.8 * numpy.min(tail), TOP_MARGIN * numpy.max(tail), CORE_POINTS))


def run(folder, header, netlist_path):
    spiceinit(folder, os.getcwd())
    sample = is_sample(header)
    record = simulate_generator(folder, header, netlist_path)
    inside = between(record["vc"], *CONTROL_RANGE)
    dump = dump_law(record)
    with open(netlist_path) as handle:
        netlist = handle.read()
    law = core_law.characterize(folder, header, netlist, dump, core_currents(record, dump))
    model = Model(record, law)
    model.save(os.path.join(folder, FIT_FILE))

    # PARAMETERS
    emit("i0_ua", 1e6 * model.i0)
    emit("i01_ua", 1e6 * model.i01)
    emit("ix0_ua", 1e6 * model.ix0)
    emit("converter_slope_ua_per_v", 1e6 * model.converter["slope"])
    emit("converter_departure_pct", model.converter["departure_pct"])
    emit("x_scale", model.converter["slope"] / (2 * model.i0))
    emit("x_shift", model.x_shift())
    emit("k2_over_k1", model.converter["k2_over_k1"])
    for name, value in zip(("a0", "a1", "a2", "a3", "a4"), model.cur_squarer["a"]):
        emit(f"cur_squarer_{name}", value)
    emit("converter_fit_pct", model.converter["residual_pct"])
    emit("cur_squarer_fit_pct", model.cur_squarer["residual_pct"])
    emit("squarer_fit_pct", model.squarer["residual_pct"])

    # GAIN LAW
    vc = record["vc"][inside]
    gain = model.gain_db(vc)
    window = linear_window(list(vc), list(gain), tolerance_db=1.0)
    emit("model_range_db", window["span_db"])
    emit("model_top_db", window["top_db"])
    emit("model_slope_db_per_v", window["slope"])
    linearity, _ = line_deviation(vc, gain, window["low"], window["high"])
    emit("linearity_db", linearity)
    # The window above is chosen to hold 1 dB, so its deviation hardly moves; the spread over
    # mismatch samples is read over the whole control range instead
    whole, _ = line_deviation(vc, gain, *CONTROL_RANGE)
    emit("range_error_db", whole)
    split = error_split(model, vc, window["low"], window["high"])
    for name, value in split.items():
        emit(name, value)

    # NOISE AND BANDWIDTH
    emit("vn_nv", 1e9 * core_law.input_noise(law, NOISE_CHECK_HZ))
    emit("bw_mhz", 1e-6 * bandwidth(law))

    # RECORDS
    grid = numpy.linspace(CONTROL_RANGE[0], CONTROL_RANGE[1], CURVE_POINTS)
    write_table(os.path.join(folder, "model_curve.dat"), ("vc_v", "gain_db", "itail_a", "iexp_a"),
                (grid, model.gain_db(grid), model.itail(grid), model.iexp(grid)))
    frequencies = numpy.geomspace(1e5, 1e9, 81)
    write_table(os.path.join(folder, "model_noise.dat"), ("frequency_hz", "vn_v_per_rthz"),
                (frequencies, [core_law.input_noise(law, f) for f in frequencies]))

    # AGAINST THE TRANSISTORS
    # A mismatch sample draws anew in each deck, so its blocks and its whole amplifier are
    # different samples, and the comparison is made at the corners only.
    if sample:
        print("transistor gain sweep: not run at a mismatch sample")
        return
    sweep_vc, sweep_gain = simulate_gain(folder, header, netlist_path)
    keep = between(sweep_vc, *CONTROL_RANGE)
    sweep_vc, sweep_gain = sweep_vc[keep], sweep_gain[keep]
    if numpy.max(numpy.abs(sweep_vc - vc)) > 1e-9:
        raise MeasureError("the transistor sweep and the model differ in control points")
    transistor = linear_window(list(sweep_vc), list(sweep_gain), tolerance_db=1.0)
    emit("transistor_range_db", transistor["span_db"])
    within = between(vc, transistor["low"], transistor["high"])
    difference = gain - sweep_gain
    emit("error_db", float(numpy.max(numpy.abs(difference[within]))))
    emit("error_mean_db", float(numpy.mean(difference[within])))
    write_table(os.path.join(folder, "model_gain.dat"), ("vc_v", "transistor_db", "model_db"),
                (vc, sweep_gain, gain))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="borvga.model")
    parser.parse_args(argv)
    try:
        folder, header, netlist_path = signoff_paths()
        run(folder, header, os.path.abspath(netlist_path))
    except (MeasureError, OSError, numpy.linalg.LinAlgError) as error:
        print(f"borvga.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
