import pytest

from borvga import post
from borvga.measure import MeasureError
from borvga.post import SHAPE_B, SHAPE_C, converter_shape


def k1_sweep(scale, even, odd, offset, mirrored=False, negated=False, stop=40):
    # vc from -0.40 V in 10 mV steps, as the bench writes it
    vc = [k / 100 for k in range(-40, stop + 1)]
    current = []
    for v in vc:
        u = -v / 0.40 if mirrored else v / 0.40
        value = scale * (u + even * u ** 2 + odd * u ** 3) + offset
        current.append(-value if negated else value)
    return vc, current


def write_sweep(folder, vc, current):
    (folder / "k1_sweep.dat").write_text("".join(f"{v:.4f} {i:.9e}\n" for v, i in zip(vc, current)))


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# FIT

def test_the_designed_shape_is_the_models():
    assert SHAPE_B == 0.10
    assert SHAPE_C == 0.07


def test_a_known_cubic_is_recovered():
    shape = converter_shape(*k1_sweep(8e-6, 0.13, 0.07, 0.2e-6))
    assert shape["scale"] == pytest.approx(8e-6, rel=1e-9)
    assert shape["b"] == pytest.approx(0.13, abs=1e-9)
    assert shape["c"] == pytest.approx(0.07, abs=1e-9)
    assert shape["offset"] == pytest.approx(0.2e-6, rel=1e-9)


def test_the_designed_shape_departs_from_it_by_nothing():
    shape = converter_shape(*k1_sweep(8e-6, SHAPE_B, SHAPE_C, -0.1e-6))
    assert shape["shape_err_pct"] == pytest.approx(0, abs=1e-9)
    assert shape["lin_err_pct"] == pytest.approx(8.896, abs=0.01)


def test_a_straight_line_departs_from_the_designed_shape():
    shape = converter_shape(*k1_sweep(8e-6, 0, 0, 0))
    assert shape["lin_err_pct"] == pytest.approx(0, abs=1e-9)
    assert shape["b"] == pytest.approx(0, abs=1e-9)
    assert shape["shape_err_pct"] == pytest.approx(8.983, abs=0.01)


def test_twice_the_cubic_error_gives_about_twice_the_departure():
    # c of 0.12 and 0.17 against the designed 0.07
    once = converter_shape(*k1_sweep(8e-6, SHAPE_B, 0.12, 0))
    twice = converter_shape(*k1_sweep(8e-6, SHAPE_B, 0.17, 0))
    assert once["shape_err_pct"] == pytest.approx(1.967, abs=0.01)
    assert twice["shape_err_pct"] == pytest.approx(3.824, abs=0.01)
    assert once["c"] == pytest.approx(0.12, abs=1e-9)


def test_twice_the_even_term_is_seen():
    shape = converter_shape(*k1_sweep(8e-6, 2 * SHAPE_B, SHAPE_C, 0))
    assert shape["b"] == pytest.approx(0.20, abs=1e-9)
    assert shape["shape_err_pct"] == pytest.approx(6.818, abs=0.01)


def test_the_even_term_changes_sign_when_the_curve_is_mirrored():
    upright = converter_shape(*k1_sweep(8e-6, SHAPE_B, SHAPE_C, 0))
    mirrored = converter_shape(*k1_sweep(8e-6, SHAPE_B, SHAPE_C, 0, mirrored=True))
    assert upright["b"] == pytest.approx(0.10, abs=1e-9)
    assert mirrored["b"] == pytest.approx(-0.10, abs=1e-9)
    assert mirrored["c"] == pytest.approx(upright["c"], abs=1e-9)
    assert mirrored["shape_err_pct"] == pytest.approx(13.74, abs=0.01)


def test_the_sign_of_the_current_read_leaves_the_shape():
    # The bench's i(vk1) and the generator's x both rise with vc; a reading of the other
    # sign must still give the same b and c, so that they hold for x either way.
    upright = converter_shape(*k1_sweep(8e-6, SHAPE_B, SHAPE_C, 0.1e-6))
    negated = converter_shape(*k1_sweep(8e-6, SHAPE_B, SHAPE_C, 0.1e-6, negated=True))
    assert negated["scale"] == pytest.approx(-8e-6, rel=1e-9)
    assert negated["b"] == pytest.approx(0.10, abs=1e-9)
    assert negated["c"] == pytest.approx(0.07, abs=1e-9)
    assert negated["shape_err_pct"] == pytest.approx(upright["shape_err_pct"], abs=1e-9)


def test_twice_the_scale_is_seen_and_the_shape_is_kept():
    single = converter_shape(*k1_sweep(8e-6, 0.12, 0.05, 0))
    double = converter_shape(*k1_sweep(16e-6, 0.12, 0.05, 0))
    assert double["scale"] == pytest.approx(2 * single["scale"], rel=1e-9)
    assert double["b"] == pytest.approx(single["b"], abs=1e-9)
    assert double["shape_err_pct"] == pytest.approx(single["shape_err_pct"], rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_record_reads_the_same_in_either_order(reverse):
    vc, current = k1_sweep(8e-6, 0.15, 0.02, 0)
    forward = converter_shape(vc, current)
    if reverse:
        vc, current = vc[::-1], current[::-1]
    assert converter_shape(vc, current)["shape_err_pct"] == pytest.approx(forward["shape_err_pct"])


@pytest.mark.parametrize("point", [0, -1])
def test_a_step_at_either_end_is_the_worst_departure(point):
    vc, current = k1_sweep(8e-6, SHAPE_B, SHAPE_C, 0)
    current[point] += 0.4e-6
    shape = converter_shape(vc, current)
    assert 3 < shape["shape_err_pct"] < 5


def test_a_flat_record_has_no_shape():
    with pytest.raises(MeasureError, match="no slope"):
        converter_shape(*k1_sweep(0, 0, 0, 1e-6))


def test_a_sweep_that_stops_short_fails():
    with pytest.raises(MeasureError, match="span"):
        converter_shape(*k1_sweep(8e-6, SHAPE_B, SHAPE_C, 0, stop=20))


# POST SCRIPT

def test_post_prints_the_shape(tmp_path, capsys):
    write_sweep(tmp_path, *k1_sweep(8.2e-6, 0.10, 0.07, 0.05e-6))
    assert post.main(["vi_conv", "--dir", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    assert printed["shape_b"] == pytest.approx(0.10, abs=1e-5)
    assert printed["shape_c"] == pytest.approx(0.07, abs=1e-5)
    assert printed["shape_scale_ua"] == pytest.approx(8.2, rel=1e-5)
    assert printed["shape_offset_ua"] == pytest.approx(0.05, rel=1e-3)
    assert printed["shape_err_pct"] == pytest.approx(0, abs=1e-4)
    assert printed["lin_err_pct"] == pytest.approx(8.896, abs=0.01)


def test_post_fails_on_a_missing_record(tmp_path, capsys):
    assert post.main(["vi_conv", "--dir", str(tmp_path)]) == 1
    assert "k1_sweep.dat" in capsys.readouterr().err


def test_post_fails_on_a_garbled_record(tmp_path, capsys):
    (tmp_path / "k1_sweep.dat").write_text("-4.0e-01 -8.4e-06\n-3.9e-01 nan\n")
    assert post.main(["vi_conv", "--dir", str(tmp_path)]) == 1
    assert "k1_sweep.dat:2" in capsys.readouterr().err
    (tmp_path / "k1_sweep.dat").write_text("-4.0e-01 -8.4e-06 1\n")
    assert post.main(["vi_conv", "--dir", str(tmp_path)]) == 1
    assert "columns" in capsys.readouterr().err
    (tmp_path / "k1_sweep.dat").write_text("")
    assert post.main(["vi_conv", "--dir", str(tmp_path)]) == 1
    assert "no data" in capsys.readouterr().err


def test_post_fails_on_a_short_record(tmp_path, capsys):
    write_sweep(tmp_path, [-0.4, 0.0, 0.4], [-8e-6, 0.0, 8e-6])
    assert post.main(["vi_conv", "--dir", str(tmp_path)]) == 1
    assert "eight" in capsys.readouterr().err
    write_sweep(tmp_path, *k1_sweep(8e-6, SHAPE_B, SHAPE_C, 0, stop=0))
    assert post.main(["vi_conv", "--dir", str(tmp_path)]) == 1
    assert "span" in capsys.readouterr().err
