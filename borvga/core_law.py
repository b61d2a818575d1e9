import bisect
import math
import os
import re
import sys
import time

from borvga.measure import MeasureError, read_wrdata
from borvga.spice import ROOT, deck_body, logical_lines, run_deck, signoff_paths, spiceinit, subckt_span

DECK = os.path.join(ROOT, "benches", "model", "core.sp")
CELLS = "core_law.cells.spice"
SUBCKT = "vga_core"
MOS_MODELS = ("sg13_lv_nmos",)
STEP = 1e-3  # differential input step between the two DC sweeps, V
AC_SWEEP = "dec 20 1e5 1e11"
NOISE_SWEEP = "dec 10 1e5 1e9"
NOISE_SPAN = (1e5, 1e9)

# Output nodes of each stage, each with the gate net of the pair side that drives it
STAGES = {
    "first": {"tail": "tail_first", "nodes": {"first_p": "inn", "first_n": "inp"}},
    "second": {"tail": "tail_second", "nodes": {"second_p": "first_n", "second_n": "first_p"}},
}
DUMP_GATE = "idump"
DUMP_SOURCE = "vss"
OUTPUTS = {
    "first": ("xcore.first_p", "xcore.first_n"),
    "second": ("xcore.second_p", "xcore.second_n"),
    "follower": ("outp", "outn"),
}
LAW_FACTORS = ("follower", "gm_first_s", "r_first_ohm", "gm_second_s", "r_second_ohm")

# TRY AT ONE CORNER
TRY_DUMP_SUM = 8.7e-6
TRY_GRID = (0.3e-6, 8.0e-6, 30)


# NETLIST

def subckt_devices(netlist, subckt):
    """MOS devices of one subcircuit as (name, drain, gate, source, bulk), in lower case."""
    lines = logical_lines(netlist)
    start, end = subckt_span(lines, subckt)
    devices = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if len(fields) < 6 or fields[0][:1].lower() != "x" or fields[5].lower() not in MOS_MODELS:
            continue
        devices.append(tuple(field.lower() for field in fields[:5]))
    return devices


def find_fingers(devices, gate, channel):
    """Names of the devices on this gate net whose channel joins the two nets, either way round."""
    wanted = sorted(net.lower() for net in channel)
    names = [name for name, drain, device_gate, source, _ in devices
             if device_gate == gate.lower() and sorted((drain, source)) == wanted]
    if not names:
        raise MeasureError(f"no device of {SUBCKT} has gate {gate} and channel {channel[0]} to {channel[1]}")
    return names


def core_fingers(netlist):
    """Fingers on each stage output node: {node: {"pair": names, "dump": names}}."""
    devices = subckt_devices(netlist, SUBCKT)
    fingers = {}
    for stage in STAGES.values():
        for node, gate in stage["nodes"].items():
            fingers[node] = {"pair": find_fingers(devices, gate, (node, stage["tail"])),
                             "dump": find_fingers(devices, DUMP_GATE, (node, DUMP_SOURCE))}
    return fingers


# DECKS

def probe(name, quantity):
    return f"@n.xcore.{name}.nsg13_lv_nmos[{quantity}]"


def dc_vectors(fingers):
    """Vectors of one DC sweep in file order: node voltages, then gm, gds and ids of every finger."""
    vectors = ["v(inp)", "v(inn)", "v(vdd)"]
    for pair in OUTPUTS.values():
        vectors += [f"v({node})" for node in pair]
    for node in sorted(fingers):
        for role in ("pair", "dump"):
            for name in fingers[node][role]:
                vectors += [probe(name, quantity) for quantity in ("gm", "gds", "ids")]
    return vectors


def grid_parameters(currents):
    """Start and step in ln(A) of the tail pin currents, which must be evenly spaced in log."""
    if len(currents) < 3:
        raise MeasureError("the current grid needs at least three points")
    if not all(math.isfinite(current) and current > 0 for current in currents):
        raise MeasureError("every tail pin current must be finite and positive")
    logs = [math.log(current) for current in currents]
    step = (logs[-1] - logs[0]) / (len(logs) - 1)
    if step <= 0:
        raise MeasureError("the tail pin currents must rise")
    if any(abs(value - (logs[0] + k * step)) > 1e-6 for k, value in enumerate(logs)):
        raise MeasureError("the tail pin currents must be evenly spaced in log")
    return logs[0], step


def log_grid(low, high, count):
    return [low * (high / low) ** (k / (count - 1)) for k in range(count)]


def deck(title, header, parameters, control):
    with open(DECK) as handle:
        text = handle.read()
    body = deck_body(text)
    lines = [title, f".include {header}", f".include {CELLS}"]
    lines += [f".param {name}={value:.12g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n" + body + control + ".end\n"


def dc_control(vectors, last):
    saves = "\n".join(f"save {vector}" for vector in vectors)
    listed = " ".join(vectors)
    half = STEP / 2
    return f"""
.control
{saves}

* A gain is the difference of two solutions, so both are converged far below the step
option reltol=1e-7 vntol=1e-10 abstol=1e-15

* PLUS
alter vsp dc={half:g}
alter vsn dc={half:g}
dc vgrid 0 {last} 1
wrdata core_plus.dat {listed}

* MINUS
alter vsp dc={-half:g}
alter vsn dc={-half:g}
dc vgrid 0 {last} 1
wrdata core_minus.dat {listed}
.endc
"""


def small_signal_control(last):
    """AC runs at the top and bottom current, then the three noise runs at the top.

    The follower's pole is read off its voltage transfer. A stage's transfer levels off at the
    Cgd feedthrough of its pair when gm is small, so the stage's pole is read off the impedance
    of its output pair, driven by the probe currents with the input at rest.
    """
    first_p, first_n = OUTPUTS["first"]
    second_p, second_n = OUTPUTS["second"]
    out_p, out_n = OUTPUTS["follower"]
    runs = []
    for tag, index in (("top", last), ("bottom", 0)):
        runs.append(f"""
* {tag.upper()} CURRENT
alter vgrid dc={index}
alter vsp acmag=0.5
alter vsn acmag=0.5
ac {AC_SWEEP}
let h_follower = mag((v({out_p})-v({out_n}))/(v({second_p})-v({second_n})))
wrdata core_ac_{tag}_follower.dat h_follower
alter vsp acmag=0
alter vsn acmag=0

alter iprobe1p acmag=1
alter iprobe1n acmag=1
ac {AC_SWEEP}
let z_first = mag(v({first_p})-v({first_n}))
wrdata core_ac_{tag}_first.dat z_first
alter iprobe1p acmag=0
alter iprobe1n acmag=0

alter iprobe2p acmag=1
alter iprobe2n acmag=1
ac {AC_SWEEP}
let z_second = mag(v({second_p})-v({second_n}))
wrdata core_ac_{tag}_second.dat z_second
alter iprobe2p acmag=0
alter iprobe2n acmag=0
""")

    # Only Vsp drives, so the differential input equals its value. A noise run ends in the
    # plot of its integrals, which follows the plot of its spectra.
    runs.append(f"""
* NOISE AT THE TOP CURRENT
alter vgrid dc={last}
alter vsp acmag=1
""")
    for name, (positive, negative) in OUTPUTS.items():
        runs.append(f"""noise v({positive},{negative}) vsp {NOISE_SWEEP}
setplot previous
wrdata core_noise_{name}.dat onoise_spectrum inoise_spectrum
""")
    return "\n.control" + "".join(runs) + ".endc\n"


# RUNS

def run_decks(folder, decks):
    """Run the decks one after another, so that the bench holds one core as signoff counts it."""
    for tag, text in decks.items():
        run_deck(folder, tag, text)


# RECORDS

def positive(value, what):
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{what} is {value:g}, not a finite positive value")
    return value


def read_sweep(path, vectors, count):
    """One DC sweep over the grid index as {vector: values}."""
    scale, columns = read_wrdata(path, len(vectors))
    if len(scale) != count or any(abs(value - k) > 1e-9 for k, value in enumerate(scale)):
        raise MeasureError(f"{path}: the sweep does not hold the {count} grid points")
    return dict(zip(vectors, columns))


def finger_sum(sweep, names, quantity):
    """Sum of one quantity over fingers at every grid point.

    Magnitudes are summed, so the sum does not depend on which end of a finger extraction
    calls its drain.
    """
    count = len(sweep["v(inp)"])
    return [sum(abs(sweep[probe(name, quantity)][k]) for name in names) for k in range(count)]


def mean_of(runs):
    return [sum(values) / len(values) for values in zip(*runs)]


def node_law(sweeps, node, fingers):
    """Per grid point, averaged over the sweeps: gm and current of the pair side on the node,
    the load resistance (drop over current) and the node resistance with both devices' gds.
    """
    gm_runs, drain_runs, load_runs, node_runs = [], [], [], []
    for sweep in sweeps:
        gm = finger_sum(sweep, fingers[node]["pair"], "gm")
        drain = finger_sum(sweep, fingers[node]["pair"], "ids")
        pair_gds = finger_sum(sweep, fingers[node]["pair"], "gds")
        dump = finger_sum(sweep, fingers[node]["dump"], "ids")
        dump_gds = finger_sum(sweep, fingers[node]["dump"], "gds")
        load = []
        for supply, level, pair_current, dump_current in zip(sweep["v(vdd)"], sweep[f"v(xcore.{node})"],
                                                             drain, dump):
            drop = positive(supply - level, f"drop across the {node} load")
            load.append(drop / positive(pair_current + dump_current, f"{node} load current"))
        gm_runs.append(gm)
        drain_runs.append(drain)
        load_runs.append(load)
        node_runs.append([1 / (1 / r + g + h) for r, g, h in zip(load, pair_gds, dump_gds)])
    return [mean_of(runs) for runs in (gm_runs, drain_runs, load_runs, node_runs)]


def differential_step(plus, minus, positive_node, negative_node):
    return [(a - b) - (c - d) for a, b, c, d in zip(plus[positive_node], plus[negative_node],
                                                    minus[positive_node], minus[negative_node])]


def ratios(numerators, denominators, what):
    return [positive(n / positive(d, what), what) for n, d in zip(numerators, denominators)]


def corner_frequency(frequencies, magnitudes):
    """First frequency where a magnitude falls 3 dB below its value at the lowest frequency."""
    if len(frequencies) != len(magnitudes) or len(frequencies) < 2:
        raise MeasureError("transfer record too short")
    level = positive(magnitudes[0], "low-frequency magnitude") / math.sqrt(2)
    for k in range(1, len(magnitudes)):
        if magnitudes[k] < level <= magnitudes[k - 1]:
            above = math.log(magnitudes[k - 1])
            below = math.log(positive(magnitudes[k], "transfer magnitude"))
            weight = (above - math.log(level)) / (above - below)
            return math.exp(math.log(frequencies[k - 1]) + weight * (
                math.log(frequencies[k]) - math.log(frequencies[k - 1])))
    raise MeasureError("the transfer never falls 3 dB inside the sweep")


def noise_split(output_densities, input_densities):
    """Noise densities of stage 1 at the core input, and of stage 2 and the follower at their own inputs.

    Both arguments hold three records of amplitude densities (V/rtHz) per frequency, from the
    runs with the output at stage 1, stage 2 and the follower. The gain to each output is its
    output over its input density, and each stage's share is its rise in input-referred power.
    Returns (s1, s2, s3) in V^2/Hz and the gain magnitudes (a1, a2) of the two stages.
    """
    if len(output_densities) != 3 or len(input_densities) != 3:
        raise MeasureError("the noise split needs three runs")
    count = len(output_densities[0])
    if count == 0 or any(len(record) != count for record in (*output_densities, *input_densities)):
        raise MeasureError("the noise records differ in length")
    s1, s2, s3, a1, a2 = [], [], [], [], []
    for out1, out2, out3, in1, in2, in3 in zip(*output_densities, *input_densities):
        gain1 = positive(out1, "stage 1 output noise") / positive(in1, "stage 1 input noise")
        gain2 = positive(out2, "stage 2 output noise") / positive(in2, "stage 2 input noise")
        positive(out3, "core output noise")
        positive(in3, "core input noise")
        s1.append(in1 ** 2)
        s2.append(positive(gain1 ** 2 * (in2 ** 2 - in1 ** 2), "stage 2 noise density"))
        s3.append(positive(gain2 ** 2 * (in3 ** 2 - in2 ** 2), "follower noise density"))
        a1.append(gain1)
        a2.append(gain2 / gain1)
    return s1, s2, s3, a1, a2


# LAW

def loglog(xs, ys, x):
    """Log-log interpolation of ys over rising xs; an x outside the grid is an error."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("interpolation record too short")
    if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
        raise MeasureError("interpolation grid does not rise")
    positive(xs[0], "grid start")
    positive(x, "interpolation point")
    if x < xs[0] * (1 - 1e-9) or x > xs[-1] * (1 + 1e-9):
        raise MeasureError(f"{x:g} lies outside the grid {xs[0]:g} to {xs[-1]:g}")
    k = min(max(bisect.bisect_left(xs, x), 1), len(xs) - 1)
    weight = (math.log(x) - math.log(xs[k - 1])) / (math.log(xs[k]) - math.log(xs[k - 1]))
    low = math.log(positive(ys[k - 1], "interpolated value"))
    high = math.log(positive(ys[k], "interpolated value"))
    return math.exp(low + weight * (high - low))


def core_gain_db(law, itail):
    """Gain of the core in dB at one tail pin current: follower x gm1 r1 x gm2 r2."""
    product = 1.0
    for factor in LAW_FACTORS:
        product *= loglog(law["itail_a"], law[factor], itail)
    return 20 * math.log10(product)


def input_noise(law, frequency):
    """Input-referred noise density of the core at maximum gain, V/rtHz."""
    frequencies = law["noise_hz"]
    s1, s2, s3, a1, a2 = (loglog(frequencies, law[key], frequency) for key in (
        "noise_first_v2hz", "noise_second_v2hz", "noise_follower_v2hz", "noise_gain_first", "noise_gain_second"))
    return math.sqrt(s1 + s2 / a1 ** 2 + s3 / (a1 * a2) ** 2)


# CHARACTERIZATION

DUMP_FLOOR = 1e-9  # A


def dump_current(dump_law, itail):
    """The squarer's dump at a tail current, from its sum law itail + idump = s0 + s1 itail + s2 itail^2.

    The squarer's dump runs dry above iconst, and in some mismatch samples it does so just
    inside the control range, so the law is held at a floor of 1 nA, as is the bench's source.
    """
    s0, s1, s2 = dump_law
    return max(s0 + (s1 - 1) * itail + s2 * itail * itail, DUMP_FLOOR)


def characterize(folder, header, netlist_text, dump_law, currents):
    """Measure the core at every tail pin current of a log grid; the keys name their units.

    dump_law gives the squarer's tail plus dump as a quadratic in the tail current, so that
    the core's load current follows the generator's.
    """
    currents = list(currents)
    if len(dump_law) != 3 or not all(math.isfinite(value) for value in dump_law):
        raise MeasureError("the dump law needs three finite coefficients")
    positive(dump_law[0], "dump sum")
    low, step = grid_parameters(currents)
    if dump_current(dump_law, currents[0]) <= DUMP_FLOOR:
        raise MeasureError(f"a tail pin current of {currents[0]:g} A leaves no dump current")
    dump_sum = dump_law[0]
    fingers = core_fingers(netlist_text)
    with open(os.path.join(folder, CELLS), "w") as handle:
        handle.write(netlist_text)
    spiceinit(folder)
    last = len(currents) - 1
    parameters = {"dump_s0": dump_law[0], "dump_s1": dump_law[1], "dump_s2": dump_law[2],
                  "grid_low": low, "grid_step": step}
    vectors = dc_vectors(fingers)
    run_decks(folder, {
        "core_dc": deck("vga_core law: DC sweeps", header, parameters, dc_control(vectors, last)),
        "core_ac": deck("vga_core law: poles and noise", header, parameters, small_signal_control(last)),
    })

    # DC LAW
    sweeps = [read_sweep(os.path.join(folder, name), vectors, len(currents))
              for name in ("core_plus.dat", "core_minus.dat")]
    law = {"itail_a": currents, "dump_sum_a": dump_sum,
           "idump_a": [dump_current(dump_law, current) for current in currents]}
    for stage, layout in STAGES.items():
        nodes = [node_law(sweeps, node, fingers) for node in layout["nodes"]]
        gm, drain, load, node = (mean_of([values[k] for values in nodes]) for k in range(4))
        law[f"gm_{stage}_s"] = [positive(value, f"{stage} stage gm") for value in gm]
        law[f"id_{stage}_a"] = [positive(value, f"{stage} stage drain current") for value in drain]
        law[f"r_load_{stage}_ohm"] = load
        law[f"r_{stage}_ohm"] = [positive(value, f"{stage} stage node resistance") for value in node]
    plus, minus = sweeps
    input_step = differential_step(plus, minus, "v(inp)", "v(inn)")
    steps = {name: differential_step(plus, minus, f"v({p})", f"v({n})") for name, (p, n) in OUTPUTS.items()}
    law["gain_first"] = ratios(steps["first"], input_step, "stage 1 gain")
    law["gain_second"] = ratios(steps["second"], steps["first"], "stage 2 gain")
    law["follower"] = ratios(steps["follower"], steps["second"], "follower gain")
    law["core_gain_db"] = [20 * math.log10(gain) for gain in ratios(steps["follower"], input_step, "core gain")]

    # POLES
    law["pole_itail_a"] = [currents[0], currents[-1]]
    for name in OUTPUTS:
        law[f"pole_{name}_hz"] = []
        for tag in ("bottom", "top"):
            frequencies, (magnitudes,) = read_wrdata(os.path.join(folder, f"core_ac_{tag}_{name}.dat"), 1)
            law[f"pole_{name}_hz"].append(corner_frequency(frequencies, magnitudes))

    # NOISE
    records = [read_wrdata(os.path.join(folder, f"core_noise_{name}.dat"), 2) for name in OUTPUTS]
    frequencies = records[0][0]
    if any(record[0] != frequencies for record in records):
        raise MeasureError("the noise runs differ in frequency")
    if not (math.isclose(frequencies[0], NOISE_SPAN[0], rel_tol=1e-6)
            and math.isclose(frequencies[-1], NOISE_SPAN[1], rel_tol=1e-6)):
        raise MeasureError("the noise runs do not span the sweep")
    split = noise_split([record[1][0] for record in records], [record[1][1] for record in records])
    law["noise_hz"] = frequencies
    for key, values in zip(("noise_first_v2hz", "noise_second_v2hz", "noise_follower_v2hz",
                            "noise_gain_first", "noise_gain_second"), split):
        law[key] = values
    return law


def main():
    try:
        folder, header, netlist_path = signoff_paths()
        with open(netlist_path) as handle:
            netlist = handle.read()
        currents = log_grid(*TRY_GRID)
        began = time.monotonic()
        law = characterize(folder, header, netlist, (TRY_DUMP_SUM, 0.0, 0.0), currents)
        elapsed = time.monotonic() - began
        figures = {
            "core_law_residual_db": max(abs(core_gain_db(law, current) - measured)
                                        for current, measured in zip(currents, law["core_gain_db"])),
            "gain_top_db": law["core_gain_db"][-1],
            "gain_bottom_db": law["core_gain_db"][0],
            "gm_id_first_top": law["gm_first_s"][-1] / law["id_first_a"][-1],
            "gm_id_second_top": law["gm_second_s"][-1] / law["id_second_a"][-1],
            "follower_top": law["follower"][-1],
        }
        for name in OUTPUTS:
            figures[f"pole_{name}_bottom_mhz"] = law[f"pole_{name}_hz"][0] / 1e6
            figures[f"pole_{name}_top_mhz"] = law[f"pole_{name}_hz"][1] / 1e6
        figures["vn_nv"] = 1e9 * input_noise(law, 10e6)
        figures["characterize_s"] = elapsed
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except (MeasureError, OSError) as error:
        print(f"borvga.core_law: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
