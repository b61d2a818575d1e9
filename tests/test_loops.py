import cmath
import math

import pytest

from borvga.loops import break_loop, least, phase_margin, read_loops, read_ratio, return_ratio
from borvga.measure import MeasureError


def injections(gain, load, source):
    """Voltage and current injection ratios of an amplifier -gain*v_in behind `source`, into `load`."""
    voltage = gain + source / load
    current = (gain + 1) * load / source
    return voltage, current


# RETURN RATIO

@pytest.mark.parametrize("gain, load, source", [
    (40.0, 1e4, 1e3),
    (40.0, 1e3, 1e4),
    (3.0 - 2.0j, complex(2e3, -5e2), complex(5e2, 1e2)),
])
def test_double_injection_gives_the_loaded_return_ratio(gain, load, source):
    voltage, current = injections(gain, load, source)
    assert return_ratio(voltage, current) == pytest.approx(gain * load / (load + source), rel=1e-9)


def test_positive_feedback_gives_a_negative_return_ratio():
    voltage, current = injections(-5.0, 1e4, 1e3)
    assert return_ratio(voltage, current).real < 0


# PHASE MARGIN

def two_pole_loop(dc_gain, first, second, points_per_decade=50):
    frequencies = [10 ** (3 + k / points_per_decade) for k in range(8 * points_per_decade + 1)]
    ratios = [dc_gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]
    return frequencies, ratios


def exact_margin(dc_gain, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = dc_gain / abs((1 + 1j * middle / first) * (1 + 1j * middle / second))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    phase = -math.degrees(math.atan(low / first) + math.atan(low / second))
    return 180 + phase, low


@pytest.mark.parametrize("second", [2e6, 2e7, 2e8])
def test_two_pole_loop_margin_and_crossover(second):
    frequencies, ratios = two_pole_loop(1000.0, 1e4, second)
    margin, crossover = phase_margin(frequencies, ratios)
    expected, where = exact_margin(1000.0, 1e4, second)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossover == pytest.approx(where, rel=0.02)


def test_narrow_pole_spacing_gives_a_small_margin():
    frequencies, ratios = two_pole_loop(1000.0, 1e4, 1e6)
    margin, _ = phase_margin(frequencies, ratios)
    assert margin < 20


def test_loop_below_unity_has_no_crossover():
    frequencies, ratios = two_pole_loop(0.5, 1e4, 1e6)
    assert phase_margin(frequencies, ratios) == (180.0, None)


def test_gain_above_unity_at_the_last_point_fails():
    frequencies, ratios = two_pole_loop(1e9, 1e4, 1e12)
    with pytest.raises(MeasureError):
        phase_margin(frequencies, ratios)


def test_positive_feedback_fails():
    frequencies, ratios = two_pole_loop(-1000.0, 1e4, 1e6)
    with pytest.raises(MeasureError):
        phase_margin(frequencies, ratios)


def test_frequencies_out_of_order_fail():
    frequencies, ratios = two_pole_loop(1000.0, 1e4, 1e6)
    with pytest.raises(MeasureError):
        phase_margin(frequencies[::-1], ratios[::-1])


@pytest.mark.parametrize("margins", [[70.0, 23.0], [23.0, 70.0]])
def test_least_margin_in_either_order(margins):
    assert least(margins) == 23.0


def test_no_margin_fails():
    with pytest.raises(MeasureError):
        least([])


# NETLIST BREAK

NETLIST = """* cells
.subckt core a b vdd vss
XM1 a g vss vss sg13_lv_nmos w=1u l=1u
XM2 vdd a g vss sg13_lv_nmos w=1u
+ l=2u
.ends core
"""


def test_break_moves_one_gate_and_adds_both_sources():
    text = break_loop(NETLIST, "core", {"drain": "vdd", "gate": "a"}, "gate")
    assert "XM2 vdd loop_load g vss sg13_lv_nmos w=1u l=2u" in text
    assert "XM1 a g vss vss" in text
    assert "vloop loop_load a dc 0 ac 0" in text
    assert "iloop 0 loop_load dc 0 ac 0" in text
    assert text.index("vloop") < text.index(".ends")


FINGERS = """* extracted
.subckt core a b vdd vss
X0 vdd a g vss sg13_lv_nmos w=1u l=2u
X1 a g vss vss sg13_lv_nmos w=1u l=1u
X2 vdd a g vss sg13_lv_nmos w=1u l=2u
X3 g a vdd vss sg13_lv_nmos w=1u l=2u
.ends core
"""


def test_break_moves_every_finger_of_one_device():
    text = break_loop(FINGERS, "core", {"drain": "vdd", "gate": "a"}, "gate")
    assert "X0 vdd loop_load g vss" in text
    assert "X2 vdd loop_load g vss" in text
    assert "X3 g loop_load vdd vss" in text
    assert "X1 a g vss vss" in text
    assert text.count("vloop loop_load a dc 0 ac 0") == 1


def test_break_of_a_source_finds_it_at_either_end():
    text = break_loop(FINGERS, "core", {"drain": "vdd", "gate": "a", "source": "g"}, "source")
    assert "X0 vdd a loop_load vss" in text
    assert "X3 loop_load a vdd vss" in text
    assert "vloop loop_load g dc 0 ac 0" in text


@pytest.mark.parametrize("pattern", [{"gate": "nowhere"}, {"bulk": "vss"}])
def test_break_needs_one_device_or_its_fingers(pattern):
    with pytest.raises(MeasureError):
        break_loop(NETLIST, "core", pattern, "gate")


def test_break_in_a_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        break_loop(NETLIST, "nokit_core", {"gate": "a"}, "gate")


# DECLARATIONS AND RECORDS

def test_loop_declarations_are_read():
    deck = "title\n*@loop top sq x.y gate drain=top gate=iexp\n.end\n"
    (loop,) = read_loops(deck)
    assert loop["instance"] == "x.y"
    assert loop["pattern"] == {"drain": "top", "gate": "iexp"}


@pytest.mark.parametrize("line", ["*@loop top sq x.y", "*@loop top sq x.y plate drain=a gate=b",
                                  "*@loop top sq x.y gate drain=a"])
def test_garbled_declarations_fail(line):
    with pytest.raises(MeasureError):
        read_loops(f"title\n{line}\n.end\n")


def test_deck_without_loops_fails():
    with pytest.raises(MeasureError):
        read_loops("title\n.end\n")


def test_ratio_record_reads_real_and_imaginary_parts(tmp_path):
    path = tmp_path / "ratio.dat"
    path.write_text("1e3 2.0 1e3 -0.5\n1e4 1.0 1e4 -1.0\n")
    frequencies, ratios = read_ratio(str(path))
    assert frequencies == [1e3, 1e4]
    assert ratios == [complex(2.0, -0.5), complex(1.0, -1.0)]


def test_garbled_ratio_record_fails(tmp_path):
    path = tmp_path / "ratio.dat"
    path.write_text("1e3 2.0 1e3\n")
    with pytest.raises(MeasureError):
        read_ratio(str(path))
    with pytest.raises(MeasureError):
        read_ratio(str(tmp_path / "missing.dat"))


# SHARED SPICE HELPERS

def test_subckt_span_and_continuations():
    from borvga.spice import logical_lines, subckt_span
    lines = logical_lines(".subckt other a\n.ends other\n.subckt top a b\nX1 a\n+ b cell\n.ends top\n")
    assert lines[3] == "X1 a b cell"
    assert subckt_span(lines, "top") == (2, 4)
    with pytest.raises(MeasureError):
        subckt_span(lines, "missing")
    with pytest.raises(MeasureError):
        subckt_span(logical_lines(".subckt top a\nX1 a cell\n"), "top")


def test_command_bench_without_signoff_paths_fails(monkeypatch):
    from borvga.spice import signoff_paths
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/tmp/cells.spice")
    with pytest.raises(MeasureError):
        signoff_paths()


def test_deck_body_drops_the_title_and_the_end():
    from borvga.spice import deck_body
    assert deck_body("title line\nR1 a 0 1k\n.END\n") == "R1 a 0 1k\n"
    assert ".end" not in deck_body("title\n.include x\n.end\n")
    assert "title" not in deck_body("title\nV1 a 0 1\n.end\n")
