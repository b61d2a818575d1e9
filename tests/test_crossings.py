import pytest

from borvga.crossings import cases, parse_figures, verdicts
from borvga.measure import MeasureError

PRINTED = """block_squarer ss_cold_high: itail_min_ua=0.47901, idump_top_ua=1.733, db_bottom=-6.3932
row squarer_branch, missed on the schematic: 0.268433 uA (at least 0.5) at ss_cold_high
Not a sign-off. Schematic of squarer
"""


def test_figures_are_read_from_the_bench_line():
    figures = parse_figures("block_squarer", "ss_cold_high", PRINTED)
    assert figures == {"itail_min_ua": 0.47901, "idump_top_ua": 1.733, "db_bottom": -6.3932}


def test_verdicts_are_kept_as_printed():
    assert verdicts(PRINTED) == ["row squarer_branch, missed on the schematic: 0.268433 uA (at least 0.5) at ss_cold_high"]


@pytest.mark.parametrize("text", [
    "",
    "block_squarer ff_hot_low: itail_min_ua=0.4\n",
    "block_squarer ss_cold_high: itail_min_ua=lots\n",
    "block_squarer ss_cold_high: itail_min_ua 0.4\n",
    PRINTED + PRINTED,
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(MeasureError):
        parse_figures("block_squarer", "ss_cold_high", text)


SPREAD = """block_generator tt ibg_spread=1.02: x_scale=2.3654, itail_bottom_ua=0.58258
block_generator tt: x_scale=2.4116, itail_bottom_ua=0.57987
"""


def test_figures_of_a_spread_run_are_its_own():
    assert parse_figures("block_generator", "tt", SPREAD, "ibg_spread=1.02")["x_scale"] == 2.3654
    assert parse_figures("block_generator", "tt", SPREAD)["x_scale"] == 2.4116


def test_spread_runs_only_on_the_generator():
    assert ("ibg_high", "tt", "ibg_spread=1.02") in cases("block_generator")
    assert ("ibg_low", "tt", "ibg_spread=0.98") in cases("block_generator")
    assert all(at is None for _, _, at in cases("block_vga_core"))
