import math

import pytest

from borvga.core_law import (characterize, core_fingers, core_gain_db, corner_frequency, dc_vectors,
                             grid_parameters, input_noise, log_grid, loglog, node_law, noise_split, probe,
                             read_sweep, run_decks, dump_current)
from borvga.measure import MeasureError

NETLIST = """* extracted
.subckt other a b
X0 a a b b sg13_lv_nmos w=1u l=1u
.ends other
.subckt vga_core inp inn outp outn itail idump ifol vdd vss
X0 first_n inp tail_first vss sg13_lv_nmos w=5u l=0.3u
X1 tail_first inp first_n vss sg13_lv_nmos
+ w=5u l=0.3u
X2 first_p inn tail_first vss sg13_lv_nmos w=5u l=0.3u
X3 tail_first inn first_p vss sg13_lv_nmos w=5u l=0.3u
X4 second_n first_p tail_second vss sg13_lv_nmos w=4u l=0.2u
X5 tail_second first_n second_p vss sg13_lv_nmos w=4u l=0.2u
X6 vss idump first_p vss sg13_lv_nmos w=2u l=2u
X7 first_n idump vss vss sg13_lv_nmos w=2u l=2u
X8 second_p idump vss vss sg13_lv_nmos w=2u l=2u
X9 vss idump second_n vss sg13_lv_nmos w=2u l=2u
X10 vss vss vss vss sg13_lv_nmos w=4u l=0.2u
X11 first_n inn vss vss sg13_lv_nmos w=1u l=1u
X12 net_1 net_2 vss rsil l=57.25u w=0.5u
.ends vga_core
"""


# DEVICE FINDING

def test_fingers_are_found_both_ways_round():
    fingers = core_fingers(NETLIST)
    assert fingers["first_n"] == {"pair": ["x0", "x1"], "dump": ["x7"]}
    assert fingers["first_p"] == {"pair": ["x2", "x3"], "dump": ["x6"]}
    assert fingers["second_n"] == {"pair": ["x4"], "dump": ["x9"]}
    assert fingers["second_p"] == {"pair": ["x5"], "dump": ["x8"]}


def test_a_group_that_matches_nothing_fails():
    with pytest.raises(MeasureError, match="idump"):
        core_fingers(NETLIST.replace("X9 vss idump second_n", "X9 vss idump second_x"))


def test_a_netlist_without_the_core_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        core_fingers(NETLIST.replace("vga_core", "vga_kore"))


# NODE RESISTANCE

def sweep_with(pair, dump, node="first_p"):
    """One sweep point per entry: pair and dump fingers as lists of (gm, gds, ids)."""
    fingers = {node: {"pair": [f"p{k}" for k in range(len(pair))], "dump": [f"d{k}" for k in range(len(dump))]}}
    sweep = {"v(inp)": [0.75], "v(vdd)": [1.2], f"v(xcore.{node})": [0.87]}
    for role, values in (("pair", pair), ("dump", dump)):
        for name, (gm, gds, ids) in zip(fingers[node][role], values):
            sweep[probe(name, "gm")] = [gm]
            sweep[probe(name, "gds")] = [gds]
            sweep[probe(name, "ids")] = [ids]
    return fingers, sweep


def test_node_law_sums_fingers_of_either_orientation():
    fingers, sweep = sweep_with([(1e-4, 1e-6, 5e-6), (-1e-4, -1e-6, -5e-6)], [(2e-5, 1e-7, 1e-6)])
    gm, drain, load, node = node_law([sweep], "first_p", fingers)
    assert gm[0] == pytest.approx(2e-4)
    assert drain[0] == pytest.approx(1e-5)
    assert load[0] == pytest.approx(0.33 / 11e-6)
    assert node[0] == pytest.approx(1 / (11e-6 / 0.33 + 2e-6 + 1e-7))


def test_node_law_averages_the_two_sweeps():
    fingers, low = sweep_with([(1e-4, 1e-6, 5e-6)], [(2e-5, 1e-7, 1e-6)])
    _, high = sweep_with([(3e-4, 1e-6, 5e-6)], [(2e-5, 1e-7, 1e-6)])
    assert node_law([low, high], "first_p", fingers)[0][0] == pytest.approx(2e-4)
    assert node_law([high, low], "first_p", fingers)[0][0] == pytest.approx(2e-4)


def test_a_load_without_drop_fails():
    fingers, sweep = sweep_with([(1e-4, 1e-6, 5e-6)], [(2e-5, 1e-7, 1e-6)])
    sweep["v(xcore.first_p)"] = [1.2]
    with pytest.raises(MeasureError, match="drop"):
        node_law([sweep], "first_p", fingers)


# INTERPOLATION AND GAIN

def test_loglog_is_exact_on_a_power_law():
    grid = [1.0, 2.0, 4.0, 8.0]
    values = [3 * x ** 1.5 for x in grid]
    assert loglog(grid, values, 3.0) == pytest.approx(3 * 3.0 ** 1.5, rel=1e-12)
    assert loglog(grid, values, 1.0) == pytest.approx(3.0)
    assert loglog(grid, values, 8.0) == pytest.approx(3 * 8.0 ** 1.5)


@pytest.mark.parametrize("outside", [0.5, 8.5])
def test_loglog_outside_the_grid_fails(outside):
    with pytest.raises(MeasureError, match="outside"):
        loglog([1.0, 2.0, 4.0, 8.0], [1.0, 2.0, 3.0, 4.0], outside)


def test_loglog_on_a_falling_grid_fails():
    with pytest.raises(MeasureError):
        loglog([4.0, 2.0, 1.0], [1.0, 2.0, 3.0], 2.0)


def power_law(currents, scale, exponent):
    return [scale * (current / 1e-6) ** exponent for current in currents]


def test_core_gain_is_the_product_of_the_factors():
    currents = log_grid(0.3e-6, 8e-6, 30)
    law = {
        "itail_a": currents,
        "follower": [0.9] * 30,
        "gm_first_s": power_law(currents, 4e-4, 0.8),
        "r_first_ohm": power_law(currents, 3000.0, -0.1),
        "gm_second_s": power_law(currents, 3e-4, 0.7),
        "r_second_ohm": [2500.0] * 30,
    }
    itail = 2.5e-6
    expected = 0.9 * 4e-4 * 2.5 ** 0.8 * 3000 * 2.5 ** -0.1 * 3e-4 * 2.5 ** 0.7 * 2500
    assert core_gain_db(law, itail) == pytest.approx(20 * math.log10(expected), abs=1e-9)
    with pytest.raises(MeasureError, match="outside"):
        core_gain_db(law, 12e-6)


def test_a_non_positive_factor_fails():
    law = {"itail_a": [1e-6, 2e-6], "follower": [0.9, 0.9], "gm_first_s": [1e-4, -1e-4],
           "r_first_ohm": [1e3, 1e3], "gm_second_s": [1e-4, 1e-4], "r_second_ohm": [1e3, 1e3]}
    with pytest.raises(MeasureError):
        core_gain_db(law, 1.5e-6)


def test_grid_parameters_of_a_log_grid():
    low, step = grid_parameters(log_grid(1e-6, 8e-6, 4))
    assert low == pytest.approx(math.log(1e-6))
    assert step == pytest.approx(math.log(2))
    with pytest.raises(MeasureError, match="evenly"):
        grid_parameters([1e-6, 3e-6, 4e-6])
    with pytest.raises(MeasureError, match="rise"):
        grid_parameters([4e-6, 2e-6, 1e-6])


# POLES

def test_corner_frequency_of_a_single_pole():
    frequencies = [10 ** (5 + k / 40) for k in range(241)]
    magnitudes = [2.0 / math.sqrt(1 + (f / 3e8) ** 2) for f in frequencies]
    assert corner_frequency(frequencies, magnitudes) == pytest.approx(3e8, rel=0.005)


def test_a_transfer_that_levels_off_above_3_db_fails():
    frequencies = [10 ** (5 + k / 10) for k in range(61)]
    magnitudes = [0.37 - 0.03 * f / (f + 3e8) for f in frequencies]
    with pytest.raises(MeasureError, match="never falls"):
        corner_frequency(frequencies, magnitudes)


# NOISE

def noise_records(s1, s2, s3, a1, a2, follower):
    out1 = math.sqrt(s1) * a1
    out2 = math.sqrt(s1 * (a1 * a2) ** 2 + s2 * a2 ** 2)
    out3 = math.sqrt(s1 * (a1 * a2) ** 2 + s2 * a2 ** 2 + s3) * follower
    return [[out1], [out2], [out3]], [[out1 / a1], [out2 / (a1 * a2)], [out3 / (a1 * a2 * follower)]]


def test_noise_split_recovers_each_stage():
    outputs, inputs = noise_records(4e-18, 36e-18, 16e-18, 5.0, 3.0, 0.9)
    s1, s2, s3, a1, a2 = noise_split(outputs, inputs)
    assert s1[0] == pytest.approx(4e-18)
    assert s2[0] == pytest.approx(36e-18)
    assert s3[0] == pytest.approx(16e-18)
    assert a1[0] == pytest.approx(5.0)
    assert a2[0] == pytest.approx(3.0)


def test_input_noise_adds_the_stages_at_the_input():
    outputs, inputs = noise_records(4e-18, 36e-18, 16e-18, 5.0, 3.0, 0.9)
    split = noise_split([record * 2 for record in outputs], [record * 2 for record in inputs])
    law = {"noise_hz": [1e6, 1e7]}
    for key, values in zip(("noise_first_v2hz", "noise_second_v2hz", "noise_follower_v2hz",
                            "noise_gain_first", "noise_gain_second"), split):
        law[key] = values
    expected = math.sqrt(4e-18 + 36e-18 / 25 + 16e-18 / 225)
    assert input_noise(law, 3e6) == pytest.approx(expected)
    assert input_noise(law, 3e6) == pytest.approx(inputs[2][0])


def test_a_stage_that_lowers_the_input_noise_fails():
    outputs, inputs = noise_records(4e-18, 36e-18, 16e-18, 5.0, 3.0, 0.9)
    inputs[1] = [inputs[0][0] / 2]
    with pytest.raises(MeasureError, match="stage 2"):
        noise_split(outputs, inputs)


# RECORDS AND RUNS

def write_sweep(path, rows):
    path.write_text("\n".join(" ".join(f"{k} {value}" for value in row) for k, row in enumerate(rows)) + "\n")


def test_sweep_file_is_read_by_vector(tmp_path):
    path = tmp_path / "sweep.dat"
    write_sweep(path, [[0.75, 1.0], [0.76, 2.0], [0.77, 3.0]])
    sweep = read_sweep(str(path), ["v(inp)", "v(out)"], 3)
    assert sweep["v(out)"] == [1.0, 2.0, 3.0]


def test_a_sweep_short_of_the_grid_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    write_sweep(path, [[0.75, 1.0], [0.76, 2.0]])
    with pytest.raises(MeasureError, match="grid points"):
        read_sweep(str(path), ["v(inp)", "v(out)"], 3)


def test_a_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("0 0.75 0 1.0\n1 0.76 1 nan\n")
    with pytest.raises(MeasureError):
        read_sweep(str(path), ["v(inp)", "v(out)"], 2)
    path.write_text("0 0.75 0 1.0\n1 0.76 1 x2\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_sweep(str(path), ["v(inp)", "v(out)"], 2)


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_sweep(str(tmp_path / "none.dat"), ["v(inp)"], 1)


def test_dc_vectors_hold_every_finger():
    vectors = dc_vectors(core_fingers(NETLIST))
    assert probe("x1", "gm") in vectors and probe("x9", "gds") in vectors and probe("x3", "ids") in vectors
    assert probe("x10", "gm") not in vectors and probe("x11", "gm") not in vectors


def test_without_ngspice_the_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="cannot be started"):
        run_decks(str(tmp_path), {"deck": "title\n.end\n"})


def test_a_grid_that_starts_above_the_dump_sum_fails(tmp_path):
    with pytest.raises(MeasureError, match="no dump current"):
        characterize(str(tmp_path), "header.spice", NETLIST, (8.7e-6, 0.0, 0.0), log_grid(9e-6, 12e-6, 30))


def test_dump_follows_its_sum_law_down_to_its_floor():
    # a sum that rises with the tail leaves dump where a constant one would not
    assert dump_current((8.7e-6, 0.1, 0.0), 9e-6) == pytest.approx(0.6e-6)
    assert dump_current((8.7e-6, 0.0, 1e4), 9e-6) == pytest.approx(-0.3e-6 + 0.81e-6)
    assert dump_current((8.7e-6, 0.0, 0.0), 9e-6) == pytest.approx(1e-9)


def test_a_dump_law_that_is_not_three_numbers_fails(tmp_path):
    with pytest.raises(MeasureError):
        characterize(str(tmp_path), "header.spice", NETLIST, (8.7e-6, 0.0), log_grid(0.3e-6, 8e-6, 30))
    with pytest.raises(MeasureError):
        characterize(str(tmp_path), "header.spice", NETLIST, (8.7e-6, float("nan"), 0.0), log_grid(0.3e-6, 8e-6, 30))
