import json

import numpy
import pytest

from borvga import law
from borvga.measure import MeasureError, linear_window

from tests.test_model import I0, I01, ideal_record
from borvga import model


# WINDOW

def exact(gain, tolerance):
    window = linear_window(list(law.VC), list(gain), tolerance_db=tolerance)
    return window["span_db"], window["top_db"]


def test_fast_window_of_a_line_spans_the_range():
    gain = 50 * law.VC + 5
    assert law.fast_window(law.VC, gain, 1.0) == pytest.approx((40.0, 25.0), abs=1e-9)


def test_fast_window_agrees_with_the_sweep_rows_measure():
    rng = numpy.random.default_rng(7)
    for _ in range(10):
        gain = 50 * law.VC + 3 * numpy.sin(rng.uniform(4, 14) * law.VC) + rng.uniform(-8, 8)
        for tolerance in (1.0, 0.5):
            assert law.fast_window(law.VC, gain, tolerance) == pytest.approx(exact(gain, tolerance), abs=1e-9)


def test_fast_window_prefers_windows_that_reach_the_top():
    # a bend at vc = 0: the lower half is longer in dB, the upper one reaches +20 dB
    gain = numpy.where(law.VC < 0, 60 * law.VC, 30 * law.VC) + 12
    span, top = law.fast_window(law.VC, gain, 0.2)
    assert top >= 20
    assert (span, top) == pytest.approx(exact(gain, 0.2), abs=1e-9)


def test_fast_window_needs_three_points():
    with pytest.raises(MeasureError):
        law.fast_window(law.VC[:2], law.VC[:2], 1.0)
    with pytest.raises(MeasureError):
        law.fast_window(law.VC, law.VC[:-1], 1.0)


# SHAPE

def test_shaped_x_at_the_ends():
    low, high = law.shaped_x(numpy.array([-0.40, 0.40]), 0.8, 0.1, 0.2, 0.05)
    assert high == pytest.approx(0.8 * 1.3 + 0.05)
    assert low == pytest.approx(0.8 * (-1 + 0.1 - 0.2) + 0.05)
    # the even term raises both ends, the odd ones move them apart
    flat_low, flat_high = law.shaped_x(numpy.array([-0.40, 0.40]), 0.8, 0.0, 0.2, 0.05)
    assert high - flat_high == pytest.approx(low - flat_low)
    assert high > flat_high


def test_limits_catch_either_end():
    scales = {"tt": 1.0, "ff_hot": 0.97}
    assert law.inside_limits(law.x_ends((0.85, 0.1, 0.1, 0.0), scales))
    assert not law.inside_limits(law.x_ends((1.0, 0.0, 0.0, -0.1), scales))
    assert not law.inside_limits(law.x_ends((1.0, 0.0, 0.0, 0.2), scales))
    # the spread's high end alone takes the top past the knee
    assert law.x_ends((0.90, 0.1, 0.1, 0.0), scales)[("tt", law.SPREAD[-1])][1] > law.KNEE_X
    assert not law.inside_limits(law.x_ends((0.90, 0.1, 0.1, 0.0), scales))


# CHOICE

def result(range_db, top_db, fine_db, name, drift=None):
    return {"law": name, "range_db": range_db, "top_db": top_db, "fine_tt_db": fine_db, "drift": drift}


def test_choice_in_either_order():
    one = result(33.0, 24.5, 28.0, "one")
    two = result(32.5, 25.0, 34.0, "two")
    low_top = result(35.0, 22.0, 36.0, "low top")
    short = result(29.0, 25.0, 37.0, "short")
    for results in ([one, two, low_top, short], [short, low_top, two, one]):
        best, stretch = law.choose(results)
        assert best["law"] == "one"
        assert stretch["law"] == "low top"


def test_robust_choice_in_either_order():
    wide = result(34.0, 25.0, 30.0, "wide", drift=(31.0, 24.5))
    narrow = result(33.0, 25.0, 30.0, "narrow", drift=(32.5, 24.2))
    low_top = result(35.0, 23.0, 30.0, "low top", drift=(33.0, 23.0))
    outside = result(36.0, 26.0, 30.0, "outside", drift=None)
    for results in ([wide, narrow, low_top, outside], [outside, low_top, narrow, wide]):
        assert law.choose_robust(results)["law"] == "wide"
    assert law.choose_robust([outside]) is None


def test_drift_of_the_cubic_takes_x_past_the_knee():
    scales = {"tt": 1.0}
    # at the spread's high end 0.88 * 1.04 * (1 + 0.1 + 1.5 * 0.1) = 1.144 at vc = +0.40 V,
    # past the knee only with the drift
    assert law.inside_limits(law.x_ends((0.88, 0.1, 0.1, 0.0), scales))
    assert not law.inside_limits(law.x_ends((0.88, 0.1, 0.1, 0.0), scales, {"tt": 1.5}))
    assert law.drifted((0.88, 0.1, 0.1, 0.0), {"tt": None}, scales) is None


# MODEL THROUGH A SAVED FIT

@pytest.fixture
def saved(tmp_path):
    built = model.Model(ideal_record(), {"unused": 1})
    path = tmp_path / "tt" / model.FIT_FILE
    path.parent.mkdir()
    built.save(str(path))
    return tmp_path


def test_saved_fit_gives_the_ideal_generator(saved, monkeypatch):
    monkeypatch.setattr(model.core_law, "core_gain_db", lambda law_, itail: 20 * numpy.log10(itail / 1e-6))
    loaded = model.Model.load(str(saved / "tt" / model.FIT_FILE))
    x = numpy.array([-0.5, 0.0, 1.0])
    expected = 20 * numpy.log10(I0 ** 2 / (2 * I01) * (1 + x + x ** 2 / 2) ** 2 / 1e-6)
    # the ideal record has K2/K1 = sqrt(2), so the current squarer gives 1 + x + x^2/2
    assert law.gain_of_x(loaded, x) == pytest.approx(expected, abs=1e-6)
    # twice the exponent about the top doubles each distance from it
    doubled = law.gain_of_x(loaded, x, exponent=2.0)
    assert doubled[-1] == pytest.approx(expected[-1])
    assert doubled[0] - doubled[-1] == pytest.approx(2 * (expected[0] - expected[-1]))


def test_missing_or_garbled_fit_fails(saved):
    with pytest.raises(MeasureError):
        law.load_models(str(saved))  # only tt is there
    path = saved / "tt" / model.FIT_FILE
    path.write_text("{not json")
    with pytest.raises(MeasureError):
        model.Model.load(str(path))
    path.write_text(json.dumps({"i0": 1e-6}))
    with pytest.raises(MeasureError):
        model.Model.load(str(path))


def test_fit_shape_reads_a_known_converter(saved):
    loaded = model.Model.load(str(saved / "tt" / model.FIT_FILE))
    u = law.VC / law.FULL_SCALE_V
    x = 0.9 * (u + 0.1 * u ** 2 - 0.05 * u ** 3) + 0.07
    loaded.converter["k1"] = numpy.polyfit(law.VC, 2 * I0 * x, 5)
    assert law.fit_shape(loaded) == pytest.approx((0.9, 0.1, -0.05, 0.07), abs=1e-6)
    # mirrored in vc, the even term keeps its sign and the rest turn over
    loaded.converter["k1"] = numpy.polyfit(-law.VC, 2 * I0 * x, 5)
    with pytest.raises(MeasureError):
        law.fit_shape(loaded)


# THE CONVERTER'S OWN DRIFT

def test_corner_law_scales_c_then_adds_the_offsets():
    law_ = (0.9, 0.1, 0.1, 0.02)
    assert law.corner_law(law_, "ss_cold", {"ss_cold": 1.5}, {"ss_cold": (0.02, -0.03)}) == pytest.approx(
        (0.9, 0.12, 0.12, 0.02))
    # a corner with no entry keeps the design
    assert law.corner_law(law_, "tt", {"ss_cold": 1.5}, {"ss_cold": (0.02, -0.03)}) == law_


def test_offsets_can_take_x_past_the_knee():
    scales = {"tt": 1.0, "ss_cold": 1.0}
    assert law.inside_limits(law.x_ends((0.85, 0.1, 0.05, 0.0), scales))
    # 0.85 * 1.04 * (1 + 0.1 + 0.05 + 0.12) = 1.123 at the spread's high end
    assert not law.inside_limits(law.x_ends((0.85, 0.1, 0.05, 0.0), scales, offsets={"ss_cold": (0.0, 0.12)}))


def test_built_offsets_read_each_corner_against_tt(saved):
    models = {}
    u = law.VC / law.FULL_SCALE_V
    for name, even, cubic in (("tt", 0.10, 0.05), ("ss_hot", 0.08, 0.02), ("ss_cold", 0.11, 0.08)):
        loaded = model.Model.load(str(saved / "tt" / model.FIT_FILE))
        x = 0.9 * (u + even * u ** 2 + cubic * u ** 3)
        loaded.converter["k1"] = numpy.polyfit(law.VC, 2 * I0 * x, 5)
        models[name] = loaded
    offsets = law.built_offsets(models)
    assert offsets["tt"] == pytest.approx((0.0, 0.0), abs=1e-6)
    assert offsets["ss_hot"] == pytest.approx((-0.02, -0.03), abs=1e-6)
    assert offsets["ss_cold"] == pytest.approx((0.01, 0.03), abs=1e-6)
    del models["tt"]
    with pytest.raises(MeasureError):
        law.built_offsets(models)


def built_result(nominal_db, spread_db, name):
    return {"law": name, "range_db": spread_db, "top_db": 24.0, "fine_tt_db": 28.0,
            "nominal_range_db": nominal_db, "nominal_top_db": 24.0, "drift": None}


def test_built_choice_in_either_order():
    wide = built_result(33.0, 31.2, "wide")
    narrow = built_result(32.5, 32.0, "narrow")
    thin = built_result(34.0, 30.5, "thin")  # widest at nominal, under 31 dB over the spread
    for results in ([wide, narrow, thin], [thin, narrow, wide]):
        assert law.choose_built(results)["law"] == "wide"


def test_built_choice_fails_when_no_law_keeps_the_samples_target():
    assert law.choose_built([built_result(34.0, 30.5, "thin"), built_result(33.0, 29.0, "short")]) is None
    assert law.choose_built([]) is None
