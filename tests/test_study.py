# ------------------------------------------------------------------------------
# test_study.py    Study constraints at their limits and the verify verdicts
# ------------------------------------------------------------------------------

import copy
import dataclasses

import pytest

from jalstimsizer.designs import stim_driver as design
from jalstimsizer.kit import read_sizes

BLOCK = "blocks/stim_driver"

# Relative step past a limit, and the absolute step of the cascode margin
STEP = 1e-3
VOLTS = 1e-3


@pytest.fixture(scope="module")
def conditions(root):
    return design.read_conditions(root / BLOCK)


@pytest.fixture(scope="module")
def limits(root):
    return design.study_limits(root / BLOCK)


@pytest.fixture(scope="module")
def measured(root, tables, conditions, limits):
    """The committed sizes judged at every corner of the tables."""
    sizes = read_sizes(root / BLOCK / "sizes.toml")
    result = design.measure(sizes, tables, conditions, limits, design.floorplan(root / BLOCK))
    assert result.raw["worst_pair"] is not None, "the committed sizes stop before the last stage"
    return sizes, result


def corners(raw, name):
    return [values[name] for values in raw["corners"].values() if name in values]


# ---- Each constraint just past and just inside its limit --------------------
# Each case moves the limit so that the committed figures sit a thousandth
# past it or inside it (a millivolt for the cascode margin), and the
# constraint must change its sign there.
def moved(name, raw, conditions, limits, past, monkeypatch):
    sign = 1 if past else -1
    conditions, limits = copy.copy(conditions), dict(limits)
    if name == "floor":
        sigma = max(corners(raw, "sigma"))
        at_zero = min(corners(raw, "delivered")) - 3 * sigma
        conditions = dataclasses.replace(conditions, floor=at_zero * (1 + sign * STEP))
    elif name == "spread":
        limits["spread"] = max(corners(raw, "sigma")) * 1e6 / design.SPREAD_SHARE * (1 - sign * STEP)
    elif name == "settling":
        limits["settling"] = max(corners(raw, "t90")) * 1e6 / design.SETTLING_SHARE * (1 - sign * STEP)
    elif name == "iref":
        limits["iref"] = min(corners(raw, "pin")) * (1 + sign * STEP) - design.IREF_MARGIN
    elif name == "cascode":
        monkeypatch.setattr(design, "CASCODE_MARGIN", min(corners(raw, "saturation")) + sign * VOLTS)
    elif name == "latch":
        monkeypatch.setitem(design.RATINGS[design.PMOS], "gate", max(corners(raw, "latch_gate")) * (1 - sign * STEP))
    elif name == "flip":
        monkeypatch.setattr(design, "FLIP_SHARE",
                            max(corners(raw, "flip_time")) / (limits["settling"] * 1e-6) * (1 - sign * STEP))
    elif name == "ripple":
        resistance = conditions.ripple_pp / max(corners(raw, "sag"))
        monkeypatch.setattr(design, "GATE_LAG",
                            resistance * conditions.ripple_limit / conditions.ripple_pp * (1 + sign * STEP))
    else:
        raise AssertionError(name)
    return conditions, limits


@pytest.mark.parametrize("name", ["floor", "spread", "settling", "iref", "cascode", "latch", "ripple", "flip"])
@pytest.mark.parametrize("past", [True, False])
def test_constraint_just_past_its_limit(measured, conditions, limits, name, past, monkeypatch):
    _, result = measured
    assert result.constraints[name] <= 0
    conditions, limits = moved(name, result.raw, conditions, limits, past, monkeypatch)
    value = design.constraints(result.raw, conditions, limits)[name]
    assert (value > 0) == past, value


def test_constraint_takes_the_worst_corner(measured, conditions, limits):
    """The spread at one corner raised above every other, then lowered below
    them, in both orders of the corners: the constraint follows the largest."""
    _, result = measured
    raw = copy.deepcopy(result.raw)
    names = list(raw["corners"])
    for order in (names, names[::-1]):
        for rank, corner in enumerate(order):
            raw["corners"][corner]["sigma"] = 0.1e-6 * (rank + 1)
        expected = 0.1 * len(order) - design.SPREAD_SHARE * limits["spread"]
        assert design.constraints(raw, conditions, limits)["spread"] == pytest.approx(expected)


def test_flip_takes_the_slowest_corner(measured, conditions, limits):
    """The flip time at one cold corner raised above every other, in both
    orders of the corners: the constraint follows the slowest."""
    _, result = measured
    raw = copy.deepcopy(result.raw)
    cold = [corner for corner, values in raw["corners"].items() if "flip_time" in values]
    assert len(cold) == len(design.COLD_CORNERS)
    allowed = design.FLIP_SHARE * limits["settling"] * 1e-6
    for order in (cold, cold[::-1]):
        for rank, corner in enumerate(order):
            raw["corners"][corner]["flip_time"] = allowed * 0.3 * (rank + 1)
        expected = 0.3 * len(order) - 1.0
        assert design.constraints(raw, conditions, limits)["flip"] == pytest.approx(expected)


def test_constraint_not_judged_reads_zero(measured, conditions, limits):
    """With tt alone, the middle and the flip are not judged yet, nor the pairs."""
    _, result = measured
    raw = {"corners": {"tt": result.raw["corners"]["tt"]}, "worst_pair": None}
    found = design.constraints(raw, conditions, limits)
    assert found["middle"] == found["flip"] == found["pairs"] == 0.0
    assert set(found) == set(design.CONSTRAINTS)


# ---- The window can fail --------------------------------------------------------
@pytest.fixture(scope="module")
def sag(root, tables, conditions):
    sizes = read_sizes(root / BLOCK / "sizes.toml")
    g = design.groups(sizes, tables)
    window = design.current_window(g, conditions, "tt", sizes["ladder"]["protect_tap"])
    return g, sizes["ladder"]["protect_tap"], window


@pytest.mark.parametrize("share, holds", [(1.01, True), (0.99, False), (0.05e-6 / 0.178e-6, False)])
def test_window_just_past_the_sag(sag, conditions, share, holds):
    """The ripple limit set just above and just below the sag at the
    delivered current, and at 0.05 uA: the window's top must fall below the
    delivered current where the sag there is over the limit."""
    g, protect, window = sag
    tight = dataclasses.replace(conditions, ripple_limit=window["sag"] * share)
    moved_window = design.current_window(g, tight, "tt", protect)
    assert (moved_window["delivered"] <= moved_window["upper"]) == holds, moved_window


def test_window_top_below_output_row(measured, conditions, limits):
    """The output row's maximum less three sigmas caps the window's top."""
    _, result = measured
    most = max(corners(result.raw, "delivered"))
    sigma = max(corners(result.raw, "sigma"))
    for share, holds in ((1.001, True), (0.999, False)):
        low = dataclasses.replace(conditions, ceiling=(most + 3 * sigma) * share)
        value = design.constraints(result.raw, low, limits)["window"]
        assert (value <= 0) == holds, value


# ---- Mirror ratios -----------------------------------------------------------
def test_ratios_follow_the_conditions(root, conditions):
    start = design.start_sizes(root / BLOCK)
    names = design.mirror_ratios(start, conditions)
    assert names[0] == "4x16"
    allowed = 3 * design.SPREAD_SHARE * conditions.spread_limit
    for name in names[1:]:
        copies, units = design.ratio_of(name)
        current = conditions.iref * copies * units / start["output"]["diode_m"]
        assert conditions.floor + allowed <= current <= conditions.floor + allowed + 2 * conditions.ripple_limit
    lower = dataclasses.replace(conditions, iref=1.6e-6)
    assert design.mirror_ratios(start, lower) != names


# ---- Verify verdicts ---------------------------------------------------------
@pytest.fixture(scope="module")
def rows(root):
    return design.verify_limits(root / BLOCK)


def passing():
    """Bench figures inside every row of the verify step at three corners."""
    corner = {"load.iout_ua": [31.0] * 8, "load.ro_kohm": [2.0] * 8, "load.iref_headroom_v": [0.45],
              "ripple.iout_pp_ua": [0.3] * 16, "supply.idle_ua": [3.0] * 9, "supply.overhead": [0.3] * 9,
              "supply.off_current_ua": [0.001] * 9, "idle.electrode_mv": [0.01] * 14}
    values = {name: copy.deepcopy(corner) for name in ("tt", "slow_cold", "fast_hot")}
    rated = {name: 0.95 for name in values}
    drawn = {name: [33.0 + 0.5 * ((seed % 5) - 2) for seed in range(40)] for name in values}
    return values, rated, drawn


def test_passing_figures_hold(rows):
    misses, figures = design.verdicts(rows, *passing())
    assert misses == []
    assert figures["tt"]["stress.rated_fraction"] == 0.95


@pytest.mark.parametrize("place", [0, 7])
@pytest.mark.parametrize("value, missed", [(29.99, True), (30.01, False)])
def test_current_just_past_the_floor(rows, place, value, missed):
    values, rated, drawn = passing()
    values["slow_cold"]["load.iout_ua"][place] = value
    misses, _ = design.verdicts(rows, values, rated, drawn)
    assert any(miss.startswith("slow_cold: output_current") for miss in misses) == missed, misses


@pytest.mark.parametrize("fraction, missed", [(1.001, True), (0.999, False)])
def test_rated_fraction_just_past_its_row(rows, fraction, missed):
    values, rated, drawn = passing()
    rated["fast_hot"] = fraction
    misses, _ = design.verdicts(rows, values, rated, drawn)
    assert any(miss.startswith("fast_hot: rated_voltage") for miss in misses) == missed, misses


@pytest.mark.parametrize("value, missed", [(2.001, True), (1.999, False)])
def test_ripple_just_past_its_row(rows, value, missed):
    values, rated, drawn = passing()
    values["tt"]["ripple.iout_pp_ua"][11] = value
    misses, _ = design.verdicts(rows, values, rated, drawn)
    assert any("vcc_ripple" in miss for miss in misses) == missed, misses


@pytest.mark.parametrize("value, missed", [(50.01, True), (49.99, False)])
def test_idle_electrode_just_past_its_row(rows, value, missed):
    values, rated, drawn = passing()
    values["fast_hot"]["idle.electrode_mv"][12] = value
    misses, _ = design.verdicts(rows, values, rated, drawn)
    assert any(miss.startswith("fast_hot: idle_electrode") for miss in misses) == missed, misses


def test_missing_idle_figure_fails(rows):
    values, rated, drawn = passing()
    del values["slow_cold"]["idle.electrode_mv"]
    with pytest.raises(Exception, match="idle.electrode_mv"):
        design.verdicts(rows, values, rated, drawn)


def test_supply_rows_run_at_their_temperatures(root):
    assert design.supply_temperatures(root / "signoff" / "stim_driver.toml") == [-25.0, 27.0, 125.0]


def test_candidate_extraction(root, tmp_path):
    netlist = root / BLOCK / "stim_driver.spice"
    extracted = design.extract(root / BLOCK, netlist, tmp_path)
    text = extracted.read_text()
    assert ".subckt stim_driver vcc vdd vss vst iref vro1 vro2" in text
    assert sum(1 for line in text.splitlines() if line.startswith("Cw")) > 100


def test_candidate_extraction_of_a_garbled_netlist(root, tmp_path):
    netlist = tmp_path / "stim_driver.spice"
    netlist.write_text((root / BLOCK / "stim_driver.spice").read_text().replace("XMRT iref iref nr", "XMRT iref nr"))
    with pytest.raises(design.HeadroomError, match="signoff extract of the candidate failed"):
        design.extract(root / BLOCK, netlist, tmp_path / "run")


@pytest.mark.parametrize("scale, missed", [(1.001, True), (0.999, False)])
def test_spread_just_past_its_row(rows, scale, missed):
    """Samples whose sigma sits a thousandth past or inside the row."""
    values, rated, drawn = passing()
    limit = rows[2][0]
    base = [(-1) ** seed for seed in range(40)]
    sigma = (sum(value * value for value in base) / 39) ** 0.5
    drawn["tt"] = [33.0 + value * limit / sigma * scale for value in base]
    misses, figures = design.verdicts(rows, values, rated, drawn)
    assert any(miss.startswith("tt: current_spread") for miss in misses) == missed, misses


@pytest.mark.parametrize("order", [(29.5, 29.9), (29.9, 29.5)])
def test_mismatch_sample_outside_names_the_worst(rows, order):
    values, rated, drawn = passing()
    drawn["tt"][3], drawn["tt"][30] = order
    misses, _ = design.verdicts(rows, values, rated, drawn)
    assert "tt: output_current_mismatch (29.5 uA)" in misses


def test_missing_stress_figure_fails(rows):
    values, rated, drawn = passing()
    del rated["tt"]
    with pytest.raises(design.HeadroomError, match="no stress figure"):
        design.verdicts(rows, values, rated, drawn)


def test_missing_bench_figure_fails(rows):
    values, rated, drawn = passing()
    del values["tt"]["supply.overhead"]
    with pytest.raises(Exception, match="supply.overhead"):
        design.verdicts(rows, values, rated, drawn)


def test_garbled_rated_fraction_misses(rows):
    values, rated, drawn = passing()
    rated["tt"] = float("nan")
    misses, _ = design.verdicts(rows, values, rated, drawn)
    assert any(miss.startswith("tt: rated_voltage") for miss in misses)
