"""Loop gain of the local feedback loops by Tian's double injection."""

import argparse
import cmath
import math
import os
import sys

from borvga.measure import MeasureError, read_columns
from borvga.spice import deck_body, logical_lines, run_deck, signoff_paths, spiceinit, subckt_span

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("drain", "gate", "source", "bulk")
CONTROL_POINTS = (-0.4, 0.4)


# LOOP ALGEBRA

def return_ratio(voltage_ratio, current_ratio):
    """Return ratio from the voltage and current injection ratios (Middlebrook, Tian).

    voltage_ratio is -v(driver side)/v(load side) with a series voltage source at the
    break, current_ratio is -i(driver side)/i(load side) with a shunt current source.
    """
    denominator = voltage_ratio + current_ratio + 2
    if denominator == 0:
        raise MeasureError("injection ratios give no return ratio")
    return (voltage_ratio * current_ratio - 1) / denominator


def phase_margin(frequencies, ratios):
    """Phase margin in degrees at the first fall of |T| through 1, with the crossover.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop has a
    return ratio near 0 degrees. A loop whose gain never reaches 1 has no crossover: it
    returns (180, None). A gain still above 1 at the last point is an error.
    """
    if len(frequencies) != len(ratios) or len(frequencies) < 2:
        raise MeasureError("loop record too short")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("loop record frequencies are not increasing")
    phases = []
    for ratio in ratios:
        if ratio == 0 or not cmath.isfinite(ratio):
            raise MeasureError("loop record holds a zero or non-finite return ratio")
        phase = math.degrees(cmath.phase(ratio))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    if abs(ratios[0].real) > 1 and ratios[0].real < 0:
        raise MeasureError("the loop is positive feedback at the lowest frequency")
    gains = [abs(ratio) for ratio in ratios]
    if gains[-1] >= 1:
        raise MeasureError("loop gain is still above 1 at the highest frequency")
    for k in range(len(gains) - 1):
        if gains[k] >= 1 > gains[k + 1]:
            weight = math.log(gains[k]) / (math.log(gains[k]) - math.log(gains[k + 1]))
            crossover = math.exp(math.log(frequencies[k]) + weight * (
                math.log(frequencies[k + 1]) - math.log(frequencies[k])))
            phase = phases[k] + weight * (phases[k + 1] - phases[k])
            return 180 + phase, crossover
    return 180.0, None


def least(margins):
    """The smallest phase margin of several loops and control points."""
    if not margins:
        raise MeasureError("no loop was measured")
    return min(margins)


# NETLIST

def break_loop(netlist, subckt, pattern, terminal):
    """Netlist with one MOS terminal of a subcircuit moved to loop_load, and the injection sources.

    pattern maps terminal names to the nets that pick one device, or the fingers of one device
    (devices on the same four nets). The series source
    vloop runs from the original net (the driver side) to loop_load (the load side), and the
    shunt source iloop pushes current into loop_load.
    """
    lines = logical_lines(netlist)
    start, end = subckt_span(lines, subckt)
    matches = []
    for k in range(start + 1, end):
        fields = lines[k].split()
        if len(fields) < 6 or not fields[0][:1].lower() in "xm":
            continue
        if fields[5].lower() not in MOS_MODELS:
            continue
        # A MOS is symmetric, and extraction names either end of a finger its drain
        for order in ((0, 1, 2, 3), (2, 1, 0, 3)):
            nets = {name: fields[1 + index] for name, index in zip(TERMINALS, order)}
            if all(nets[name].lower() == net.lower() for name, net in pattern.items()):
                matches.append((k, order))
                break
    if not matches:
        raise MeasureError(f"no device of {subckt} matches {pattern}")
    # An extracted layout gives one device per finger: they share all four nets, and all move
    fingers = set()
    for k, order in matches:
        fields = lines[k].split()
        fingers.add(tuple(fields[1 + index].lower() for index in order))
    if len(fingers) != 1:
        raise MeasureError(f"{len(matches)} devices of {subckt} on different nets match {pattern}")
    driver = None
    for k, order in matches:
        fields = lines[k].split()
        index = 1 + order[TERMINALS.index(terminal)]
        driver = fields[index]
        fields[index] = "loop_load"
        lines[k] = " ".join(fields)
    lines[end:end] = [f"vloop loop_load {driver} dc 0 ac 0", "iloop 0 loop_load dc 0 ac 0"]
    return "\n".join(lines) + "\n"


# LOOP DECLARATIONS

def read_loops(deck):
    """Loops declared in the deck as '*@loop NAME SUBCKT INSTANCE TERMINAL NET=... ...'."""
    loops = []
    for line in deck.splitlines():
        if not line.startswith("*@loop"):
            continue
        fields = line.split()
        if len(fields) < 6:
            raise MeasureError(f"loop line too short: {line!r}")
        name, subckt, instance, terminal = fields[1:5]
        if terminal not in TERMINALS:
            raise MeasureError(f"loop {name}: unknown terminal {terminal}")
        pattern = {}
        for item in fields[5:]:
            key, _, net = item.partition("=")
            if key not in TERMINALS or not net:
                raise MeasureError(f"loop {name}: bad pattern {item!r}")
            pattern[key] = net
        if terminal not in pattern:
            raise MeasureError(f"loop {name}: the broken terminal's net must be in the pattern")
        loops.append({"name": name, "subckt": subckt, "instance": instance,
                      "terminal": terminal, "pattern": pattern})
    if not loops:
        raise MeasureError("the deck declares no loop")
    return loops


# RUNS

CONTROL = """
.control
alter @v.{instance}.vloop[acmag] = 1
op
ac dec 20 1e3 1e11
let load = v({instance}.loop_load)
let tv = -(load - 1) / load
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata {tag}_voltage.dat tv_re tv_im
alter @v.{instance}.vloop[acmag] = 0
alter @i.{instance}.iloop[acmag] = 1
ac dec 20 1e3 1e11
let driver = -i(v.{instance}.vloop)
let ti = -driver / (driver + 1)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata {tag}_current.dat ti_re ti_im
.endc
.end
"""


def read_ratio(path):
    rows = read_columns(path, 4)
    return [row[0] for row in rows], [complex(row[1], row[3]) for row in rows]


def run_loop(loop, control, deck, header, netlist, folder):
    """Both injections of one loop at one control voltage: (tag, |T| at the lowest frequency, margin)."""
    tag = f"{loop['name']}_{'minus' if control < 0 else 'plus'}"
    broken = break_loop(netlist, loop["subckt"], loop["pattern"], loop["terminal"])
    with open(os.path.join(folder, f"{tag}.cells.spice"), "w") as handle:
        handle.write(broken)
    body = deck_body(deck)
    text = (f"borvga loop {loop['name']} at vc = {control:+.2f} V\n"
            f".include {header}\n.include {tag}.cells.spice\n.param vc={control}\n{body}"
            + CONTROL.format(instance=loop["instance"], tag=tag))
    run_deck(folder, tag, text)
    frequencies, voltage = read_ratio(os.path.join(folder, f"{tag}_voltage.dat"))
    other, current = read_ratio(os.path.join(folder, f"{tag}_current.dat"))
    if other != frequencies:
        raise MeasureError(f"{tag}: the two injections differ in frequency")
    ratios = [return_ratio(v, i) for v, i in zip(voltage, current)]
    return tag, abs(ratios[0]), phase_margin(frequencies, ratios)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="borvga.loops")
    parser.add_argument("deck")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist_path = signoff_paths()
        with open(args.deck) as handle:
            deck = handle.read()
        with open(netlist_path) as handle:
            netlist = handle.read()
        spiceinit(folder, os.getcwd())
        margins = []
        for loop in read_loops(deck):
            for control in CONTROL_POINTS:
                tag, dc_gain, (margin, crossover) = run_loop(loop, control, deck, header, netlist, folder)
                print(f"{tag}_dc_gain = {dc_gain:.6g}")
                print(f"{tag}_pm_deg = {margin:.6g}")
                print(f"{tag}_crossover_mhz = {(crossover or 0) / 1e6:.6g}")
                margins.append(margin)
        print(f"phase_margin_deg = {least(margins):.6g}")
    except (MeasureError, OSError) as error:
        print(f"borvga.loops: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
