import math

import numpy
import pytest

from borvga import model
from borvga.measure import MeasureError

VC = numpy.round(numpy.arange(-0.5, 0.5 + 0.005, 0.01), 10)
I0 = 4.0e-6
I01 = 7.0e-6


def ideal_record(slope=20e-6, offset=-1.0e-6, ratio=math.sqrt(2), a=(1.0, 1.0, 1.0, 0.0, 0.0), g=(0.0,)):
    """Generator currents that follow the model's own laws exactly."""
    ik1 = slope * VC + offset
    ik2 = ratio * ik1
    u = ik2 / (4 * I0)
    iexp = 2 * I0 * (a[0] + a[2] * u ** 2 + a[3] * u ** 3 + a[4] * u ** 4) + a[1] * ik1
    z = numpy.log(iexp / (2 * I0))
    itail = iexp ** 2 / (8 * I01) * numpy.exp(numpy.polyval(g, z))
    ones = numpy.ones_like(VC)
    return {"vc": VC, "ik1": ik1, "ik2": ik2, "i0": I0 * ones, "iexp": iexp, "i01": I01 * ones,
            "ix0": 0.8e-6 * ones, "itail": itail, "idump": 10e-6 - itail}


def power_gain(law, itail):
    """Ideal gm cells for the tests: gain ~ itail^law."""
    return law * 20 * numpy.log10(numpy.asarray(itail) / 1e-6)


@pytest.fixture
def ideal_cells(monkeypatch):
    monkeypatch.setattr(model.core_law, "core_gain_db", power_gain)


# PROBES

NETLIST = """.subckt top a b vdd vss
Xone a b vdd vss block
Xtwo b a vdd vss block
.ends top
"""


def test_probe_puts_a_source_between_net_and_pin():
    text = model.probe_pins(NETLIST, "Xtwo", ("a",))
    assert "Xtwo b a_at_xtwo vdd vss block" in text
    assert "vprobe_xtwo_a a a_at_xtwo 0" in text
    assert "Xone a b vdd vss block" in text
    assert text.index("vprobe_xtwo_a") < text.index(".ends")


def test_probe_of_missing_instance_or_net_fails():
    with pytest.raises(MeasureError):
        model.probe_pins(NETLIST, "Xthree", ("a",))
    with pytest.raises(MeasureError):
        model.probe_pins(NETLIST, "Xone", ("c",))


def test_probe_of_net_on_two_pins_fails():
    with pytest.raises(MeasureError):
        model.probe_pins(".subckt t a\nXone a a block\n.ends t\n", "Xone", ("a",))


# BLOCK FITS

def test_converter_fit_reads_slope_ratio_and_departure():
    record = ideal_record(slope=20e-6, ratio=1.5)
    bent = record["ik1"] + 0.2e-6 * (VC / 0.4) ** 3
    fit = model.fit_converter(VC, bent, 1.5 * bent)
    assert fit["k2_over_k1"] == pytest.approx(1.5, rel=1e-6)
    assert fit["slope"] == pytest.approx(20e-6 + 0.2e-6 * 0.6 / 0.4, rel=0.05)
    assert 0.5 < fit["departure_pct"] < 5
    assert fit["residual_pct"] < 1e-6


def test_converter_that_falls_with_vc_fails():
    with pytest.raises(MeasureError):
        model.fit_converter(VC, -20e-6 * VC, -28e-6 * VC)


def test_cur_squarer_fit_recovers_its_coefficients():
    record = ideal_record(a=(1.07, 0.95, 1.09, -0.04, -0.15))
    inside = model.fit_window(VC)
    fit = model.fit_cur_squarer(record["ik1"], record["ik2"], I0, record["iexp"], inside)
    assert fit["a"] == pytest.approx([1.07, 0.95, 1.09, -0.04, -0.15], abs=1e-6)
    assert fit["residual_pct"] < 1e-6


def test_squarer_fit_recovers_its_departure():
    record = ideal_record(g=(0.03, 0.02, 0.05, -0.1))
    inside = model.fit_window(VC)
    fit = model.fit_squarer(record["iexp"], record["itail"], I0, I01, inside)
    assert fit["g"] == pytest.approx([0.03, 0.02, 0.05, -0.1], abs=1e-6)


def test_squarer_fit_of_a_dead_tail_fails():
    record = ideal_record()
    record["itail"][20] = 0
    with pytest.raises(MeasureError):
        model.fit_squarer(record["iexp"], record["itail"], I0, I01, model.fit_window(VC))


# MODEL

def test_model_follows_the_ideal_generator(ideal_cells):
    record = ideal_record()
    built = model.Model(record, 1.0)
    x = record["ik1"] / (2 * I0)
    expected = (I0 ** 2 / (2 * I01)) * (1 + x + x ** 2 / 2) ** 2
    inside = model.fit_window(VC)
    assert built.itail(VC[inside]) == pytest.approx(expected[inside], rel=1e-6)
    assert built.x_shift() == pytest.approx(-1.0e-6 / (2 * I0), rel=1e-6)
    assert built.gain_db(numpy.array([0.0]))[0] == pytest.approx(20 * math.log10(expected[50] / 1e-6), abs=1e-6)


def test_model_with_a_dead_reference_fails():
    record = ideal_record()
    record["i01"] = 0 * record["i01"]
    with pytest.raises(MeasureError):
        model.Model(record, 1.0)


def test_model_without_axis_shift_runs_and_a_reversed_shift_fails():
    record = ideal_record()
    record["ix0"] = 0 * record["ix0"]
    assert model.Model(record, 1.0).ix0 == 0
    record["ix0"] = record["ix0"] - 0.1e-6
    with pytest.raises(MeasureError, match="negative"):
        model.Model(record, 1.0)


def test_sweep_of_the_wrong_grid_fails():
    with pytest.raises(MeasureError):
        model.check_sweep(VC[:-1])
    with pytest.raises(MeasureError):
        model.check_sweep(VC + 0.005)


# ERROR SPLIT

def test_line_deviation_of_a_parabola():
    vc = numpy.linspace(-1, 1, 201)
    largest, deviation = model.line_deviation(vc, vc ** 2, -1, 1)
    # best line of x^2 over [-1, 1] is 1/3, so the largest deviation is 2/3 at the ends
    assert largest == pytest.approx(2 / 3, rel=1e-2)
    assert len(deviation) == 201


def test_line_deviation_needs_three_points():
    with pytest.raises(MeasureError):
        model.line_deviation(numpy.array([0.0, 0.1]), numpy.array([1.0, 2.0]), -1, 1)


def test_split_on_ideal_cells_has_no_gm_law_term(ideal_cells):
    built = model.Model(ideal_record(), 1.5)
    split = model.error_split(built, VC[10:91], -0.4, 0.4)
    assert split["core_exponent"] == pytest.approx(1.5, rel=1e-6)
    assert split["split_gm_law_db"] < 1e-6
    assert split["split_taylor_db"] > 0.1
    assert split["split_balance_db"] == pytest.approx(split["split_taylor_db"], rel=1e-6)
    # the ideal generator is the series itself
    assert split["taylor_series_db"] == pytest.approx(split["split_taylor_db"], rel=1e-6)


def test_split_taylor_term_follows_the_squarer_departure(ideal_cells):
    plain = model.error_split(model.Model(ideal_record(), 1.0), VC[10:91], -0.4, 0.4)
    bent = model.error_split(model.Model(ideal_record(a=(1.1, 1.0, 1.0, 0.0, -0.2)), 1.0), VC[10:91], -0.4, 0.4)
    assert bent["taylor_series_db"] == pytest.approx(plain["taylor_series_db"], rel=1e-6)
    assert abs(bent["split_taylor_db"] - plain["split_taylor_db"]) > 0.05


def test_split_taylor_term_scales_with_the_cells_exponent(ideal_cells):
    record = ideal_record()
    first = model.error_split(model.Model(record, 1.0), VC[10:91], -0.4, 0.4)
    second = model.error_split(model.Model(record, 2.0), VC[10:91], -0.4, 0.4)
    assert second["split_taylor_db"] == pytest.approx(2 * first["split_taylor_db"], rel=1e-6)


def test_split_gm_law_term_of_a_bent_law(monkeypatch):
    def bent(law, itail):
        level = 20 * numpy.log10(numpy.asarray(itail) / 1e-6)
        return 1.5 * level - 0.01 * level ** 2
    monkeypatch.setattr(model.core_law, "core_gain_db", bent)
    split = model.error_split(model.Model(ideal_record(), None), VC[10:91], -0.4, 0.4)
    assert split["split_gm_law_db"] > 0.05
    low, high = split["split_gm_law_db"], split["split_taylor_db"]
    assert split["split_balance_db"] <= low + high + 1e-9


def test_header_of_a_mismatch_sample(tmp_path):
    corner = tmp_path / "corner.spice"
    corner.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n")
    sample = tmp_path / "sample.spice"
    sample.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n")
    assert not model.is_sample(str(corner))
    assert model.is_sample(str(sample))
    with pytest.raises(OSError):
        model.is_sample(str(tmp_path / "missing.spice"))


# CORE GRID

def test_dump_law_reads_a_rising_sum():
    record = ideal_record()
    record["idump"] = 9e-6 + 0.05 * record["itail"] + 2e3 * record["itail"] ** 2 - record["itail"]
    s0, s1, s2 = model.dump_law(record)
    assert (s0, s1, s2) == pytest.approx((9e-6, 0.05, 2e3), rel=1e-6)


def test_core_grid_spans_the_tail_range_and_keeps_dump():
    record = ideal_record()
    inside = model.fit_window(VC)
    currents = model.core_currents(record, (20e-6, 0.0, 0.0))
    assert currents[0] < numpy.min(record["itail"][inside])
    assert currents[-1] == pytest.approx(model.TOP_MARGIN * numpy.max(record["itail"][inside]), rel=1e-9)
    record["itail"][40] = 0
    with pytest.raises(MeasureError):
        model.core_currents(record, (20e-6, 0.0, 0.0))
